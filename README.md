# cumgm

cumgm is a bridge readout channel for TMR current sensors in IHP SG13G2, built from sg13_hv MOS devices on a 3.0 V to 3.6 V supply from −40 °C to 125 °C. A folded, source-degenerated PMOS preamp with 12 dB of gain drives a third-order Gm-C lowpass, Butterworth at 0 dB boost. The lowpass's biquad adds a pair of symmetric real zeros at ±ω0/√k through three Gilbert-cell transconductors, so the high-frequency boost restores the sensor's field roll-off without moving the group delay. RANGE switches the corner between 10 MHz and 2.5 MHz, BOOST[3:0] sets k, and TRIM[2:0] centres the corner at each process, supply and temperature corner.

```
                 VINP/VINN                 V1            V2            V3 = OUTP/OUTN
 INP/INN ─▶ preamp ─┬─▶ gm1 ─▶ (+) ─▶ C ──┬─▶ gm3 ─▶ C ──┬─▶ gm4 ─▶ (+) ─▶ C ──▶ 2 pF ADC
  (bridge)  12 dB   │          ▲  gmQ ◀───┤             │           ▲  gm5 ◀─┤
                    │          └── gm2 ◀──┼─────────────┘           │        │
                    │                     │                         │        │
                    └──── Gilbert ×3: k·(V2 − Vin) + k·V1 ──────────┘        │
                                                                             │
 IREF, TRIM[2:0] ─▶ biasgen ─▶ trimmed slice bias, VCM       CMFB at V1, V2, V3
 BOOST[3:0] ─────▶ boostctl ─▶ VCP, VCN (Gilbert steering)   capbank ×3 ◀── RANGE
```

## Results

The figures below come from the `signoff run signoff/cumgm.toml` and `signoff run signoff/filter.toml` that a clean-clone `.ci/run` of this revision made at the four locked corners, and are copied from the runs' value lists (`build/signoff/cumgm/spec/values.csv`, `build/signoff/filter/spec/values.csv`). CI makes the same runs and prints their tables. The last column is the worst figure of `make corners` over the six corner crossings (`doc/crossings.md`): the channel benches on the extracted core, each with the code it chooses there. The filter core is simulated from its extracted layout (reduced as described under Layout); the preamp, `biasgen` and `boostctl` are simulated from their schematics with junction areas and estimated wire loads, which is why signoff calls the rows "met on the schematic". So every figure in the table is of the channel with the extracted core, except the Gilbert capacitance rows, which are of the schematic Gilbert cell alone at TRIM 0 and 7 with each input pin driven in turn, and the `core` row, which is of the extracted filter alone.

| row | limit | tt | ss_hot | ss_cold | ff_cold | worst of six crossings |
|---|---|---|---|---|---|---|
| trim code chosen | | 4 | 6 | 4 | 2 | 2 to 5 |
| worst trim step against 1.106, wide (trim bench) | within ±1 % (budget) | 0.40 | 0.54 | 0.99 | 0.54 | |
| 1 MHz gain from the bridge (function_tt, function) | 11 to 13 dB | 11.79 | 11.63 | 11.73 | 11.85 | 11.13 (ff, 3.0 V, 125 °C) |
| input noise at 1 MHz (noise_in) | at most 12 nV/√Hz | 9.39 | 11.33 | 8.25 | 8.10 | 11.59 (ss, 3.0 V, 125 °C, bcs) |
| output noise, 1 kHz to 20 MHz (noise_out) | at most 350 µVrms | 121 | 141 | 107 | 105 | 141 (ss, 3.0 V, 125 °C, bcs) |
| IM3, 150 mVpp a tone at the output (im3) | at most −36 dBc | −40.4 | −42.7 | −39.3 | −38.2 | −37.8 (ss, 3.0 V, −40 °C, bcs) |
| −3 dB corner after trim, wide (f3db_wide) | within ±8 % | +1.2 | −3.5 | +4.2 | +1.6 | −4.8 (ss, 3.0 V, −40 °C, bcs) |
| −3 dB corner after trim, narrow (f3db_narrow) | within ±8 % | +2.3 | −5.2 | +2.9 | +5.0 | +7.4 (ff, 3.0 V, 125 °C, bcs) |
| −3 dB corner over 10 mismatch samples (f3db_wide_mc) | within ±8 % | −0.5 to +2.6 | | | | |
| peak above DC gain at BOOST 15, wide (boost_wide) | at least 9 dB | 9.71 | 9.98 | 9.73 | 9.29 | 9.29 (ss, 3.0 V, −40 °C, bcs) |
| the same, narrow (boost_narrow) | at least 9 dB | 9.89 | 10.06 | 9.77 | 9.55 | 9.53 (ss, 3.0 V, −40 °C, bcs) |
| group delay change, 0 against full boost, wide (gdelay_wide) | at most 15 % | 3.6 | 4.4 | 2.1 | 3.3 | 5.5 (ff, 3.0 V, 125 °C, bcs) |
| the same, narrow (gdelay_narrow) | at most 15 % | 0.8 | 1.3 | 0.4 | 0.5 | 2.6 (ff, 3.0 V, 125 °C, bcs) |
| power (power) | at most 10 mW | 8.19 | | | | |
| least phase margin of the loops (stability) | at least 45° | 59.4 | 56.7 | 62.6 | 60.2 | 51.3 (ss, 3.0 V, 125 °C, bcs) |
| start-up settling after the ramp (startup) | at most 50 µs | 2.36 | 3.12 | 2.77 | 1.97 | 2.54 (ff, 3.6 V, −40 °C, wcs) |
| model against transistors, gain at the wide corner at five codes (model) | at most 0.5 dB | 0.11 | 0.25 | 0.19 | 0.20 | |
| k at full boost as the model bench fits it (own row) | at least 3 | 3.31 | 3.37 | 3.24 | 3.22 | |
| peak of the drawn filter alone (core_boost_wide, filter.toml) | at least 9 dB | 9.80 | 10.03 | 9.92 | 9.41 | |
| peak with the bridge held at +37.5 mV (own row) | at least 9 dB | 9.97 | 10.12 | 9.95 | 9.60 | 9.52 (ss, 3.0 V, −40 °C, bcs) |
| delay change with the bridge held (own row) | at most 15 % | 3.3 | 3.6 | 2.5 | 3.4 | 5.2 (ff, 3.0 V, 125 °C, bcs) |
| DC gain change from BOOST 0 to 15 (own row) | within ±0.5 dB | −0.09 | +0.01 | −0.37 | −0.04 | +0.44 (ff, 3.0 V, 125 °C) |
| peak rises at every BOOST code (own row) | monotonic | yes | yes | yes | yes | yes at all six |
| Gilbert Cin change, BOOST 0 against 15, worst of TRIM 0 and 7 (own row) | at most 5 % | 4.04 | 4.05 | 4.09 | 4.08 | |
| Gilbert Cout change, BOOST 0 against 15, worst of TRIM 0 and 7 (own row) | at most 5 % | 2.47 | 1.01 | 3.86 | 2.45 | |

The drawn filter alone (`signoff/filter.toml`) is DRC clean and matches its schematic in LVS, over 0.829 mm² (`filter.area_um2`), against 0.35 mm² in the plan. The stretch rows of the specification are missed at some corners: input noise of 9 nV/√Hz at tt and ss_hot (9.39 and 11.33), and IM3 of −40 dBc at ss_cold and ff_cold (−39.28 and −38.18 dBc). Every row is met at the six corner crossings too, but not every margin that the binding corner keeps: the gain at ff, 3.0 V, 125 °C, the noise at ss, 3.0 V, 125 °C with bcs passives, and the peak, IM3 and narrow corner at two more crossings are listed in `signoff/pending` with their figures. The start-up figure is the last time any watched node was outside 10 mV of its operating point, counted from the end of a 1 µs AVDD ramp; after a 100 µs ramp every node is inside its band when the ramp ends. The three planted circuit faults are caught: the boost DAC fault clears boost_monotonic at all four corners, the Gilbert steering-gate fault moves boost_dc_shift to −5.6 to −9.9 dB at all four, and the swapped inputs of the Gilbert TRIM[1] slice take boost_k_full to 2.05 at ff_cold and below 3 at one more corner, the two whose code sets TRIM[1]; the fault planted in the drawn core fails its LVS.

A clean-clone `.ci/run` of this revision with an empty HOME, which makes both runs side by side, ended green in 44 min 18 s on 8 cores, with SIGNOFF PASS on both configurations. That is over the 30 min asked: at ff_cold every operating point of the channel now needs gmin stepping, and the stability bench alone ran for about 18 min there. `signoff/pending` holds only the project's own open items: the core's area, the margins at the corner crossings, the Gilbert stack's room at the hot 3.0 V crossings, the IM3 and noise splits against their budgets, the Gilbert internal pole, the boost control's current, the CI time, and the drawn preamp and the model from block decks, which are not built.

Only the last line of `signoff run` decides: SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failing item is on the pending list. The open items are in `signoff/pending`, which CI prints.

## Getting started

```
make sim
make test
```

`make sim CORNER=tt RANGE=wide BOOST=max BRIDGE=75` runs AC, .noise and a two-tone transient of the whole channel, with the filter core from its extracted layout and the field roll-off on, and leaves its plots in `build/sim/`. It clears that folder first, shows the trim search's steps as they run, and ends with a table of its figures headed by the corner, range, BOOST and trim code. The two tones sit at half and 0.55 of the range's corner (5 and 5.5 MHz wide, 1.25 and 1.375 MHz narrow) and share BRIDGE mVpp at the bridge; a BRIDGE over the bridge's 75 mVpp range is refused. The noise limits of the specification apply at BOOST 0. CORNER takes the corners of `signoff/cumgm.limits.toml`, which `scripts/deck.tcl` reads. `make test` builds the leaf netlists and runs the project's own tests.

| target | what it does | time on 8 cores |
|---|---|---|
| `make sim` | the whole channel at one corner, range and boost setting, with its table and plots (it draws and extracts the core first) | 3 min |
| `make test` | the project's own tests | 10 s |
| `make layout` | draws the filter core with `layout/filter.tcl` into `build/layout/filter.gds` | 20 s |
| `make extract` | extracts the core through signoff and reduces it for simulation (`build/extracted/`) | 1 min |
| `make core` | signs off the drawn core alone (`signoff/filter.toml`: DRC, LVS, extraction and the `core` bench) and redraws `doc/filter_layout.png` | 5 min |
| `make signoff` | signs off the core and then the channel | about 25 min |
| `make corners` | runs the channel's function, trim, noise, boost, gdelay, im3, stability and start-up benches on the extracted core at six corner crossings, each with the code it chooses there, and each block's deck at the same crossings, and writes `doc/crossings.md` | about 80 min |
| `make mc` | runs ten fixed-seed mismatch samples of the trim, boost, im3 (ff_cold) and offset benches on the extracted core and writes `doc/mismatch_runs.md` | about 40 min |
| `make model` | fits the model at one corner (`CORNER=tt`) and prints the table of model against transistors | 2 min |
| `make records` | fits the model at tt and runs its long records (pulse trains, two tones against level, noise against boost) into `doc/records.md` | 2 min |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last sign-off runs and the records | 5 s |
| `make blocks` | runs each leaf's own testbench at tt (results in `doc/block_runs.md`) | 2 min |
| `make levels CORNER=tt` | prints the saturation margin of every MOS device of the channel | 1 min |

The valid corners are those of `signoff/cumgm.limits.toml`: tt, ss_hot, ss_cold and ff_cold. The decks that cover the design review are described in `doc/review_runs.md`.

The project needs these tools, which must be on the PATH:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only SIGNOFF PASS on its last line is signed off |
| ngspice 45 | every bench |
| xschem | netlists the leaf cells at build |
| Magic 8.3 | draws and extracts the filter core |
| OpenVAF | compiles the Verilog-A model for ngspice |
| rsvg-convert (Debian's librsvg2-bin), ImageMagick | draw the leaf schematics' pictures for `make datasheet` only |
| KLayout | the kit's DRC deck, run by signoff; its Python module (`$PYTHON_EXE`) draws the layout picture |
| IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` | models and symbols |
| tclsh 8.6 (with its tcltest), gnuplot | scripts, tests and plots |

## Ports

| port | direction | level |
|---|---|---|
| AVDD, AVSS | supply | 3.0 V to 3.6 V |
| INP, INN | input | bridge outputs, CM 0.6 ± 0.05 V, at most 75 mVpp differential |
| OUTP, OUTN | output | CM at VCM (1.2 V to 1.45 V over corners and codes), at most 300 mVpp differential, 2 pF to AVSS each |
| IREF | input | 10 µA into the pin |
| TRIM0, TRIM1, TRIM2 | input | static, 0 or AVDD; code 0 gives the lowest corner |
| RANGE | input | 0 for 10 MHz, 1 for 2.5 MHz |
| BOOST0 to BOOST3 | input | 0 for 0 dB boost, 15 for full boost |

## Trim

Each gmcell and Gilbert cell is built of slices of one drawn slice cell. A code step scales every cell by 1.106: TRIM[0] raises every slice current by 1.23, which gives 1.106 in Gm because the degenerated gmcell's Gm goes as I^0.49, and TRIM[1] and TRIM[2] switch in slices of 0.223 and 0.512 of the base width and current, with a third slice of 0.106 behind two series switches for the cross term. The TRIM[2] and cross slices sit off the ideal 0.496 and 0.110 because an enabled slice also adds its input devices' gate capacitance to the nodes, so that with 0.496 the corner on the extracted core rose by only 0.481 of the base cell's (`doc/design_notes.md`). Code 0 gives the lowest corner.

To choose a code, measure the −3 dB corner at 0 dB boost in both ranges and keep the code whose worse error against 10 MHz and 2.5 MHz is least. The trim bench sweeps all eight codes and prints the corner at each one. Every other bench bisects on the wide corner, which rises with the code, and then walks from that code to its neighbours in both ranges while the worse error falls, which picks the same code as the sweep.

A code holds the corner only at the temperature and supply where it was chosen. At a fixed code the corner moves with both, and it falls as the die warms, so you must choose the code at the operating temperature and supply and choose it again when either changes. A code chosen once at 3.3 V and 27 °C and then held does not keep the corner within ±8 % at −40 °C and at 125 °C, and a channel used that way misses the corner rows of the specification. The datasheet's Trim section gives the spread that the sign-off trim runs show at the ss process, where no single code keeps the corner within ±8 % at both ends of the temperature range. Those runs change temperature alone, and the supply's own effect on the corner is not measured apart from it. The corner rows are met with the code that the trim search chooses at each corner.

## Datasheet

`doc/datasheet.md` is written by `scripts/datasheet.tcl` (`make datasheet`) from the last `make signoff` runs and `make records`, and says for each figure whether it comes from the transistors with the extracted core or from the model. The model's long records are in `doc/records.md`.

## Model

`model/cumgm.va` is the channel in Verilog-A, compiled with OpenVAF: the preamp as a gain with one pole, a tanh input range and its input noise, and the filter as its node equations, with every current divided by the gmcell Gm. Each node carries its time constant C/Gm, set by the range, and its stray conductance; the six gmcells and three Gilbert cells are tanh-limited transconductors, and k follows the boost law k = k_sat·u/(1 + u^n)^(1/n) with u = code/c_sat, which rises linearly with the DAC code until the steering is complete. The equations are written out at the head of the file.

The `model` bench (`benches/model.tcl`, a command bench of signoff) fits it at each corner. It runs the transistor channel after its trim search and reads each block at its own nodes (the pins, the preamp output, V1, V2 and the output) at 10 MHz and 100 kHz at BOOST 0, 4, 8, 12 and 15 in the wide range and at 0.5 MHz in the narrow range, three DC points of the preamp and the input noise at 1 MHz, and runs the gmcell and Gilbert block decks for their input ranges. The node equations then give each parameter from one complex ratio (`benches/model/fit.tcl`, tested by `tests/test_model.tcl`). The fitted model runs on the same bridge, and `gain_err_db` is the worst difference in gain from the transistors at the transistors' wide corner at the five codes. The fitted parameters are left beside the run as `model_card.inc`, with `model_table.md`. `make model CORNER=tt` runs the same thing at one corner and prints the table. The gmcells' and Gilbert cells' input ranges come from DC sweeps in their block decks (`benches/blocks/gmcell.sp` and `gilbert.sp`, Imax/Gm at the corner's trim code). A degenerated cell is flatter than a tanh near rest, so the model's IM3 in `doc/records.md` (−34.6 dBc at 150 mVpp a tone at tt) is worse than the circuit's (−42.2 dBc).

## Layout

![filter core](doc/filter_layout.png)

The filter core is drawn by one Magic script, `layout/filter.tcl`, on the kit's device generators. Every cell follows one plan. Its devices stand in a row, each MOS in its own guard ring, and under the row a channel of horizontal Metal3 tracks carries one net each. Every terminal drops straight down on Metal2 to its track, and each port leaves its track on Metal2 at the cell's left end and stops on the bottom edge, where the cell above picks it up. A cell built of cells stacks them as a staircase, so that an upper cell's pins pass left of those below. Differential pairs and the Gilbert quads are split into halves placed A B B A, and each capbank is an 8 by 10 array of 21.46 µm MIM units with the P and N sides interleaved and dummies at the edges. From the bottom, the core holds the three capbanks, the three Gilbert cells, the three CMFBs and two rows of three gmcells, over 0.83 mm².

The core is signed off on its own by `signoff/filter.toml`: the kit's KLayout DRC deck, LVS against `build/cells/filter.spice`, and the `core` bench, which drives the extracted filter as the preamp does (2.6 kΩ around VCM) with the channel's own `biasgen` and `boostctl`. The channel's benches use the same extraction. `scripts/reduce.tcl` merges the fingers that Magic extracts one by one and grounds each coupling capacitor under 10 fF at both ends, which keeps every node's total; sign-off checks that this netlist still matches the schematic and holds Magic's capacitance. The wiring puts 2.0 to 2.7 pF on each filter node, which stands in for part of the MIM (`doc/design_notes.md`).

## Files

| folder | contents |
|---|---|
| `cells/` | the leaf schematics (xschem), `filter.sp` and `cumgm.sp` |
| `layout/` | `filter.tcl`, the Magic script that draws the filter core |
| `model/` | `cumgm.va`, the Verilog-A model |
| `benches/` | the ngspice testbenches, their fixture, the IM3 script and the model bench (`model.tcl` with its decks in `benches/model/`) |
| `benches/review/` | the decks that cover the design review's findings |
| `signoff/` | the configuration, the locked limits and the pending list |
| `scripts/` | the deck runner and its include inliner, the writer of the benches' operating-point guesses, the device lister for `make levels`, the extraction reducer, the batch runner for `make mc` and `make corners`, the records and datasheet writers, and the layout picture |
| `tests/` | the measurement tests, their cases and fixtures, and the planted faults |
| `doc/` | the datasheet and the model's records with their plots, design notes, block runs, crossings, mismatch runs, the design review table and the layout picture |
