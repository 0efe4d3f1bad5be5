# Block runs

Each leaf has a plain deck in `benches/blocks/` that runs it with its next stage as load. The decks hold the pins of neighbouring blocks at their levels with bench sources, and feed bias as the channel does: `bias.inc` places the channel's own `biasgen` (10 µA IREF through 1 kΩ), and the Gilbert, boost control and preamp decks make VBN or IBIAS from a bench current into a kit diode of the contract size. VCM is held at 1.2, 1.35 or 1.46 V where a deck has no `biasgen`. Every operating point below converged by direct Newton, with gmin stepping, source stepping and the transient fallback off.

You run one deck at one corner with

    tclsh scripts/deck.tcl benches/blocks/gmcell.sp ss_hot build/blocks/gmcell_ss_hot code=6

and `make blocks` runs every deck at tt. The figures are from the schematic, in the run folders `build/blocks/NAME_CORNER` (with `_cN` for a code other than 4).

## preamp

| figure | tt | ss_hot | ss_cold | ff_cold | target |
|---|---|---|---|---|---|
| gain from the bridge (dB) | 12.33 | 11.95 | 12.90 | 12.45 | 11.3 to 12.7 |
| bandwidth (MHz) | 75.1 | 67.8 | 70.7 | 82.1 | 100 |
| output CM error (mV) | −1.7 | −1.4 | −6.6 | −1.0 | ±30 |
| supply (mA) | 0.942 | 0.929 | 0.929 | 0.958 | 1.0 |
| input noise at 1 MHz (nV/√Hz) | 6.11 | 7.63 | 5.43 | 5.07 | 8.0 at ss_hot |
| IM3, 150 mVpp a tone at the output (dBc) | −74.8 | −72.3 | −78.6 | −74.5 | −56 |
| least Vds − Vdsat (mV) | 127 | 117 | 168 | 125 | 100 |
| CM loop phase margin (°) | 54.7 | 55.1 | 56.0 | 54.2 | 45 |

The loads are 4.7 % above four times the degeneration, so the gain sits 0.4 dB above the allocation of 12.0 dB. That covers the filter's loss at ss_hot, where the Gilbert cells' output conductance at BOOST 0 takes 0.7 dB at 1 MHz, and it puts ss_cold 0.2 dB over the preamp's own window while the channel stays within 11 to 13 dB. The bandwidth misses 100 MHz. The output pole is RL against about 550 fF of load, and RL is four times Rs + 1/gm, which the gain window fixes, so 100 MHz needs about 15 % more pair current than the 1.0 mA budget.

## gmcell and biasgen

| figure | tt | ss_hot | ss_cold | ff_cold | target |
|---|---|---|---|---|---|
| Gm at codes 0 to 7 (mS) | 0.362 to 0.733 | 0.295 to 0.597 | 0.389 to 0.786 | 0.422 to 0.856 | |
| span, worst step against 1.106 (%) | 2.041, 0.91 | 2.041, 0.87 | 2.036, 1.22 | 2.042, 0.92 | ±1 % |
| VCM, TRIM0 low and high (V) | 1.264, 1.370 | 1.329, 1.451 | 1.344, 1.450 | 1.195, 1.288 | 1.2 to 1.46 |
| gmcell supply at code 4 (µA) | 87.8 | 87.0 | 86.7 | 88.9 | 90 at tt |
| least pair and tail margin, less 100 mV (mV) | 49.8 | 53.7 | 71.8 | 41.7 | ≥ 0 |
| excess phase at 10 MHz, worst code (°) | −0.17 | −0.14 | −0.13 | −0.20 | 0.5 |
| IM3, one cell, code 0, 86 mV a tone (dBc) | −42.6 | −46.0 | −41.4 | −40.1 | −39 at ff_cold |
| biasgen supply, worst code (µA) | 70.7 | 71.0 | 68.0 | 71.2 | 120 |

The span and step row is from a rerun of the biasgen deck at the four corners after the TRIM[2] slice was widened to 0.512 and the cross slice narrowed to 0.106; the other rows are from before. The cell alone now steps 0.9 to 1.2 % long from code 3 to 4, on purpose: in the channel, an enabled slice adds its input devices' gate capacitance to the nodes, so the corner grows less than Gm, and the trim bench's f3db steps on the extracted core are within 0.86 % (`doc/design_notes.md`). The cell's 1.22 % at ss_cold is outside the ±1 % budget of the plan, which was set for the corner steps.

The deck also prints the cell's input range for the model, Imax/Gm from a DC sweep to 1.2 V apart (gm_range_v): 0.335 V at tt, code 4, from a rerun after the slice change.

## capbank

The bank alone, without the node's wiring, at the code that each corner chooses on the extracted core (3, 6, 3 and 1).

| figure | tt | ss_hot | ss_cold | ff_cold | target |
|---|---|---|---|---|---|
| wide and narrow C (pF) | 5.69, 29.02 | 6.09, 31.15 | 6.15, 31.23 | 5.25, 26.78 | |
| narrow/wide ratio of the bank alone | 5.10 | 5.11 | 5.08 | 5.10 | |
| switch R_on (Ω) | 3.25 | 6.83 | 5.20 | 1.66 | 12 |
| switch phase at 2.5 MHz (°) | −0.063 | −0.144 | −0.110 | −0.029 | 0.2 |

Since the core was drawn, the extracted wiring of 2.0 to 2.7 pF on each node takes the place of six MIM units a side, so the bank's own ratio is above 4 and the node's, with its wiring, is 3.9 to 4.0. An idle gmcell slice has its well on its common source, which is held at an output, so it loads the node with about 0.27 pF per unit of scale, and node V1 loses 1.5 % of its capacitance from code 0 to code 7.

## cmfb

The deck builds node V1 from gm1, gmQ and gm2, a wide capbank and the wire estimate, biased by the channel's `biasgen` at code 4, and steps the current into both sides by 5 µA.

| figure | tt | ss_hot | ss_cold | ff_cold | target |
|---|---|---|---|---|---|
| CM error before the step (mV) | 2.7 | −1.9 | 5.4 | 5.3 | ±30 |
| settling to 1 % of the shift (µs) | 0.28 | 0.30 | 0.46 | 0.22 | |
| supply (µA) | 35.1 | 33.9 | 34.5 | 36.7 | 40 |

## gilbert and boostctl

| figure | tt, code 4 | ss_hot, code 7 | ss_cold, code 4 | ff_cold, code 0 | target |
|---|---|---|---|---|---|
| full-steer gm (mS) | 1.787 | 1.993 | 2.015 | 1.343 | k_max Gm |
| k against 0.503 mS × 1.106^(code−4) | 3.55 | 2.93 | 4.01 | 4.00 | 3.6 |
| k monotonic over the 16 codes | yes | yes | yes | yes | yes |
| output conductance, BOOST 0 and 15 (µS) | 10.3, 0.78 | 13.2, 1.63 | 10.2, 0.76 | 8.2, 0.58 | 5 |
| Cin and Cout change, BOOST 0 against 15 (%) | 0.97, 2.15 | 0.70, 7.72 | 0.97, 0.89 | 0.98, 1.92 | 5 |
| internal pole (MHz) | 262 | 252 | 280 | 274 | 200 |
| least margin, inputs together and 0.2 V apart (mV) | 155, 98 | 154, 90 | 178, 121 | 184, 104 | 100 |
| Gilbert supply (µA) | 268.5 | 391.9 | 265.0 | 182.2 | 300 at tt |
| VC at full code (mV), VSTEER (V) | 542, 1.685 | 643, 1.797 | 596, 1.759 | 543, 1.551 | |
| boostctl supply (µA) | 38.1 | 36.7 | 38.1 | 39.9 | 50 |

The Gilbert deck also prints the cell's input range at full boost for the model (gil_range_v): 0.150 V at tt, code 4, from a rerun after the slice change.

Three figures miss. The output conductance at BOOST 0 is twice the steering devices' gds at about 0.4 V Vds, and L = 2 µm is the longest that keeps the internal pole above 200 MHz. The output capacitance changes by 7.7 % at code 7, because VC at full code grows with the TRIM0 current as I·R while the steering overdrive grows only as its square root. The least margin with the inputs 0.2 V apart is 90 to 98 mV, against 114 mV or more at the 300 mVpp full scale.

The boost DAC's bit units are kit devices with `m=` 2, 4 and 8, and copies made with `m=` share one mismatch draw, so a mismatch run does not vary the units of one bit against each other. Repeating each unit as its own instance is open.
