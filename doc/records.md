# Model records

Written by scripts/records.tcl (make records) from the Verilog-A model, `model/cumgm.va`, with the card that the model bench fitted at tt (`make model`). Every figure on this page comes from the model, not from the transistors. The model's gmcell and Gilbert input ranges are its defaults of 0.3 V, not fitted (`signoff/pending`), so the records near clipping show the model's limiting, not the circuit's.

## Pulse train through the field roll-off

A square field of 20 mV at the bridge, rolled off at 2 MHz by the sensor, with a period of 2 µs (wide) or 8 µs (narrow). The figures are of the third rising edge.

| range | BOOST | result | output step (mV) | 10-90 % rise (ns) | overshoot (%) | settling to 1 % (ns) |
|---|---|---|---|---|---|---|
| wide | 0 | ran | 77.6 | 176.2 | 0.0 | 404 |
| wide | 8 | ran | 84.7 | 158.0 | 0.0 | 401 |
| wide | 15 | ran | 85.0 | 157.5 | 0.0 | 401 |
| narrow | 0 | ran | 77.6 | 209.4 | 1.1 | 467 |
| narrow | 8 | ran | 84.7 | 80.0 | 23.3 | 697 |
| narrow | 15 | ran | 85.0 | 78.3 | 24.3 | 698 |

## Two tones against level

Tones at half and 0.55 of the corner, BOOST 0, each set to the level below at the output by the model's own gain; IM3 over ten beats after the settling (benches/im3.tcl). The output's full scale is 300 mVpp, two tones of 150 mVpp.

| range | each tone at the output (mVpp) | both at the bridge (mVpp) | result | IM3 (dBc) |
|---|---|---|---|---|
| wide | 50 | 26.0 | ran | -50.1 |
| wide | 100 | 51.9 | ran | -38.1 |
| wide | 150 | 77.9 | ran | -31.1 |
| wide | 200 | 103.8 | ran | -26.2 |
| wide | 300 | 155.7 | ran | -19.3 |
| wide | 400 | 207.7 | ran | -14.7 |
| wide | 600 | 311.5 | ran | -10.1 |
| narrow | 50 | 25.8 | ran | -50.7 |
| narrow | 100 | 51.6 | ran | -38.7 |
| narrow | 150 | 77.4 | ran | -31.7 |
| narrow | 200 | 103.2 | ran | -26.9 |
| narrow | 300 | 154.8 | ran | -20.1 |
| narrow | 400 | 206.4 | ran | -15.6 |
| narrow | 600 | 309.6 | ran | -10.6 |

## Noise against boost

Input noise at 1 MHz, referred to the bridge, and output noise from 1 kHz to 20 MHz. The model's noise is white, referred from the transistors at 1 MHz.

| range | BOOST | result | input noise at 1 MHz (nV/√Hz) | output noise (µVrms) |
|---|---|---|---|---|
| wide | 0 | ran | 9.69 | 121.0 |
| wide | 4 | ran | 21.57 | 336.1 |
| wide | 8 | ran | 30.86 | 517.8 |
| wide | 12 | ran | 31.69 | 534.7 |
| wide | 15 | ran | 31.71 | 535.2 |
| narrow | 0 | ran | 9.69 | 61.7 |
| narrow | 4 | ran | 17.98 | 179.1 |
| narrow | 8 | ran | 22.59 | 278.8 |
| narrow | 12 | ran | 22.95 | 288.1 |
| narrow | 15 | ran | 22.96 | 288.4 |

![pulse train](records_pulse.png)

![IM3 against level](records_im3.png)

![input noise](records_noise.png)

