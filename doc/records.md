# Model records

Written by scripts/records.tcl (make records) from the Verilog-A model, `model/cumgm.va`, with the card that the model bench fitted at tt (`make model`). Every figure on this page comes from the model, not from the transistors. The gmcells and Gilbert cells are tanh-limited, with the input range Imax/Gm that their block decks give at the corner's trim code; a degenerated cell is flatter than a tanh near rest, so the model's IM3 is worse than the transistors' (at tt, two tones of 150 mVpp: the model against the im3 bench's -42.2 dBc), and the records near clipping show the model's limiting, not the circuit's.

## Pulse train through the field roll-off

A square field of 20 mV at the bridge, rolled off at 2 MHz by the sensor, with a period of 2 µs (wide) or 8 µs (narrow). The figures are of the third rising edge.

| range | BOOST | result | output step (mV) | 10-90 % rise (ns) | overshoot (%) | settling to 1 % (ns) |
|---|---|---|---|---|---|---|
| wide | 0 | ran | 77.7 | 173.8 | 0.0 | 401 |
| wide | 8 | ran | 76.9 | 158.4 | 0.0 | 396 |
| wide | 15 | ran | 76.4 | 152.9 | 0.0 | 394 |
| narrow | 0 | ran | 77.7 | 207.0 | 0.5 | 386 |
| narrow | 8 | ran | 76.9 | 94.0 | 14.6 | 657 |
| narrow | 15 | ran | 76.4 | 72.4 | 25.5 | 667 |

## Two tones against level

Tones at half and 0.55 of the corner, BOOST 0, each set to the level below at the output by the model's own gain; IM3 over ten beats after the settling (benches/im3.tcl). The output's full scale is 300 mVpp, two tones of 150 mVpp.

| range | each tone at the output (mVpp) | both at the bridge (mVpp) | result | IM3 (dBc) |
|---|---|---|---|---|
| wide | 50 | 25.8 | ran | -49.1 |
| wide | 100 | 51.5 | ran | -37.4 |
| wide | 150 | 77.3 | ran | -30.9 |
| wide | 200 | 103.0 | ran | -26.6 |
| wide | 300 | 154.6 | failed: im3.tcl: tone at 5e+06 Hz is 237.9 mVpp, -20.69 % from 300 mVpp (at most 20 %) | |
| wide | 400 | 206.1 | failed: im3.tcl: tone at 5e+06 Hz is 279.8 mVpp, -30.04 % from 400 mVpp (at most 20 %) | |
| wide | 600 | 309.1 | failed: im3.tcl: tone at 5e+06 Hz is 329.2 mVpp, -45.13 % from 600 mVpp (at most 20 %) | |
| narrow | 50 | 25.5 | ran | -49.3 |
| narrow | 100 | 51.0 | ran | -37.6 |
| narrow | 150 | 76.5 | ran | -31.1 |
| narrow | 200 | 102.0 | ran | -26.9 |
| narrow | 300 | 152.9 | failed: im3.tcl: tone at 1.25e+06 Hz is 238.8 mVpp, -20.41 % from 300 mVpp (at most 20 %) | |
| narrow | 400 | 203.9 | failed: im3.tcl: tone at 1.25e+06 Hz is 281.2 mVpp, -29.69 % from 400 mVpp (at most 20 %) | |
| narrow | 600 | 305.9 | failed: im3.tcl: tone at 1.25e+06 Hz is 331.7 mVpp, -44.72 % from 600 mVpp (at most 20 %) | |

## Noise against boost

Input noise at 1 MHz, referred to the bridge, and output noise from 1 kHz to 20 MHz. The model's noise is white, referred from the transistors at 1 MHz.

| range | BOOST | result | input noise at 1 MHz (nV/√Hz) | output noise (µVrms) |
|---|---|---|---|---|
| wide | 0 | ran | 9.10 | 117.0 |
| wide | 4 | ran | 15.85 | 233.2 |
| wide | 8 | ran | 23.07 | 359.0 |
| wide | 12 | ran | 29.30 | 468.9 |
| wide | 15 | ran | 30.80 | 495.3 |
| narrow | 0 | ran | 9.10 | 59.5 |
| narrow | 4 | ran | 14.29 | 122.7 |
| narrow | 8 | ran | 18.67 | 192.4 |
| narrow | 12 | ran | 21.75 | 253.4 |
| narrow | 15 | ran | 22.42 | 268.1 |

![pulse train](records_pulse.png)

![IM3 against level](records_im3.png)

![input noise](records_noise.png)

