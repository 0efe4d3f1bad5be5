# Model records

Written by scripts/records.tcl (make records) from the Verilog-A model, `model/cumgm.va`, with the card that the model bench fitted at tt (`make model`). Every figure on this page comes from the model, not from the transistors. The gmcells and Gilbert cells are tanh-limited, with the input range Imax/Gm that their block decks give at the corner's trim code; a degenerated cell is flatter than a tanh near rest, so the model's IM3 is worse than the transistors' (at tt, two tones of 150 mVpp: the model against the im3 bench's -42.2 dBc), and the records near clipping show the model's limiting, not the circuit's.

## Pulse train through the field roll-off

A square field of 20 mV at the bridge, rolled off at 2 MHz by the sensor, with a period of 2 µs (wide) or 8 µs (narrow). The figures are of the third rising edge.

| range | BOOST | result | output step (mV) | 10-90 % rise (ns) | overshoot (%) | settling to 1 % (ns) |
|---|---|---|---|---|---|---|
| wide | 0 | ran | 77.2 | 175.7 | 0.0 | 404 |
| wide | 8 | ran | 80.9 | 155.6 | 0.0 | 398 |
| wide | 15 | ran | 81.0 | 155.1 | 0.0 | 398 |
| narrow | 0 | ran | 77.2 | 206.5 | 1.1 | 469 |
| narrow | 8 | ran | 80.9 | 77.4 | 24.4 | 690 |
| narrow | 15 | ran | 81.0 | 75.6 | 25.6 | 691 |

## Two tones against level

Tones at half and 0.55 of the corner, BOOST 0, each set to the level below at the output by the model's own gain; IM3 over ten beats after the settling (benches/im3.tcl). The output's full scale is 300 mVpp, two tones of 150 mVpp.

| range | each tone at the output (mVpp) | both at the bridge (mVpp) | result | IM3 (dBc) |
|---|---|---|---|---|
| wide | 50 | 26.1 | ran | -53.7 |
| wide | 100 | 52.2 | ran | -41.6 |
| wide | 150 | 78.3 | ran | -34.6 |
| wide | 200 | 104.4 | ran | -29.7 |
| wide | 300 | 156.6 | ran | -22.7 |
| wide | 400 | 208.8 | ran | -17.9 |
| wide | 600 | 313.2 | ran | -11.9 |
| narrow | 50 | 25.9 | ran | -54.2 |
| narrow | 100 | 51.9 | ran | -42.2 |
| narrow | 150 | 77.8 | ran | -35.2 |
| narrow | 200 | 103.8 | ran | -30.3 |
| narrow | 300 | 155.6 | ran | -23.5 |
| narrow | 400 | 207.5 | ran | -18.8 |
| narrow | 600 | 311.3 | ran | -12.8 |

## Noise against boost

Input noise at 1 MHz, referred to the bridge, and output noise from 1 kHz to 20 MHz. The model's noise is white, referred from the transistors at 1 MHz.

| range | BOOST | result | input noise at 1 MHz (nV/√Hz) | output noise (µVrms) |
|---|---|---|---|---|
| wide | 0 | ran | 9.69 | 120.4 |
| wide | 4 | ran | 21.57 | 329.7 |
| wide | 8 | ran | 30.86 | 502.6 |
| wide | 12 | ran | 31.69 | 518.6 |
| wide | 15 | ran | 31.71 | 519.0 |
| narrow | 0 | ran | 9.69 | 61.4 |
| narrow | 4 | ran | 17.98 | 175.8 |
| narrow | 8 | ran | 22.59 | 271.2 |
| narrow | 12 | ran | 22.95 | 279.9 |
| narrow | 15 | ran | 22.96 | 280.2 |

![pulse train](records_pulse.png)

![IM3 against level](records_im3.png)

![input noise](records_noise.png)

