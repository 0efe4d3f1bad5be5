# cumgm datasheet

Written by `scripts/datasheet.tcl` (`make datasheet`), which is committed beside it, from the last `signoff run` of `signoff/cumgm.toml` and `signoff/filter.toml` and from the model's records (`make records`). Each figure says where it comes from: **transistors, extracted core** means the channel with the filter core simulated from its extracted layout and the preamp, `biasgen` and `boostctl` from their schematics with junction areas and estimated wire loads; **model** means `model/cumgm.va` with the card fitted at tt by the model bench.

cumgm is a bridge readout channel for TMR current sensors in IHP SG13G2: a folded, degenerated PMOS preamp of 12 dB and a third-order Gm-C lowpass whose three Gilbert cells add symmetric real zeros, so that the boost restores the sensor's field roll-off while the group delay holds still. RANGE sets the corner to 10 MHz or 2.5 MHz, BOOST[3:0] the boost, TRIM[2:0] the corner's centring.

## Supply, ports and area

| item | value | from |
|---|---|---|
| supply AVDD | 3.0 to 3.6 V, -40 to 125 °C | specification |
| power at 3.3 V, 27 °C | 8.19 mW | transistors, extracted core |
| filter core area | 0.829 mm² | extracted layout (`filter.area_um2`) |
| INP, INN | bridge outputs, CM 0.6 ± 0.05 V, at most 75 mVpp differential | design |
| OUTP, OUTN | CM at VCM (1.2 to 1.45 V), at most 300 mVpp differential, 2 pF to AVSS each | design |
| IREF | 10 µA into the pin | design |
| TRIM0 to TRIM2, RANGE, BOOST0 to BOOST3 | static, 0 or AVDD | design |

## Performance

Transistors, extracted core, at the trim code that each corner chooses (tt 4, ss_hot 6, ss_cold 4, ff_cold 2). The limits are the specification's.

| figure | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| 1 MHz gain from the bridge, wide, BOOST 0 | 11.79 | 11.63 | 11.73 | 11.85 | dB |
| -3 dB corner after trim against 10 MHz, wide | +1.2 | -3.5 | +4.2 | +1.6 | % |
| -3 dB corner after trim against 2.5 MHz, narrow | +2.3 | -5.2 | +2.9 | +5.0 | % |
| peak above DC gain at BOOST 15, wide | 9.71 | 9.98 | 9.73 | 9.29 | dB |
| peak above DC gain at BOOST 15, narrow | 9.89 | 10.06 | 9.77 | 9.55 | dB |
| group delay change, BOOST 0 against 15, wide | 3.6 | 4.4 | 2.1 | 3.3 | % |
| group delay change, BOOST 0 against 15, narrow | 0.8 | 1.3 | 0.4 | 0.5 | % |
| DC gain change, BOOST 0 against 15 | -0.09 | +0.01 | -0.37 | -0.04 | dB |
| input noise at 1 MHz, BOOST 0 | 9.39 | 11.33 | 8.25 | 8.10 | nV/√Hz |
| output noise, 1 kHz to 20 MHz, BOOST 0 | 121 | 141 | 107 | 105 | µVrms |
| IM3, two tones of 150 mVpp at the output | -40.4 | -42.7 | -39.3 | -38.2 | dBc |
| least phase margin of the loops | 59.4 | 56.7 | 62.6 | 60.2 | ° |
| start-up settling after a 1 µs ramp | 2.36 | 3.12 | 2.77 | 1.97 | µs |
| model against transistors, gain at the corner | 0.11 | 0.25 | 0.19 | 0.20 | dB |

The noise figures apply at BOOST 0; the boost raises the input noise with the high-frequency gain (model, tt, wide: 9.10 nV/√Hz at 1 MHz at BOOST 0, see `doc/records.md`).

## Both ranges

![gain and group delay, wide](datasheet_gain_wide.png)

![gain and group delay, narrow](datasheet_gain_narrow.png)

Model fitted at tt. The gain includes the sensor's 2 MHz field roll-off. In the wide range BOOST 15 makes up only part of that roll-off, so the response to the field stays below its DC gain and falls before the 10 MHz corner. In the narrow range BOOST 15 more than makes it up, and the response peaks above its DC gain near the 2.5 MHz corner. Choose the BOOST code for the roll-off of the sensor in use.

## Boost law

Transistors, extracted core: the peak above the DC gain in the wide range at every BOOST code.

| BOOST | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | -0.00 | -0.00 | 0.01 | -0.01 |
| 1 | 0.69 | 0.76 | 0.75 | 0.57 |
| 2 | 1.74 | 1.86 | 1.74 | 1.52 |
| 3 | 2.82 | 2.99 | 2.77 | 2.54 |
| 4 | 3.83 | 4.04 | 3.75 | 3.49 |
| 5 | 4.82 | 5.05 | 4.69 | 4.42 |
| 6 | 5.73 | 6.00 | 5.59 | 5.29 |
| 7 | 6.58 | 6.86 | 6.42 | 6.11 |
| 8 | 7.24 | 7.50 | 7.08 | 6.77 |
| 9 | 7.93 | 8.21 | 7.79 | 7.43 |
| 10 | 8.51 | 8.80 | 8.40 | 8.01 |
| 11 | 8.97 | 9.26 | 8.89 | 8.48 |
| 12 | 9.30 | 9.57 | 9.24 | 8.82 |
| 13 | 9.52 | 9.79 | 9.49 | 9.05 |
| 14 | 9.64 | 9.91 | 9.64 | 9.20 |
| 15 | 9.71 | 9.98 | 9.73 | 9.29 |

![boost law](datasheet_boost.png)

## Trim

To choose a code, measure the -3 dB corner at BOOST 0 in both ranges at each code and keep the code whose worse error against 10 MHz and 2.5 MHz is least. Each code step scales every transconductor by 1.106.

A code holds the corner only at the temperature and supply where it was chosen. At a fixed code the corner moves with both, and it falls as the die warms, so you must choose the code at the operating temperature and supply and choose it again when either changes. A code chosen once at 3.3 V and 27 °C and then held does not keep the corner within ±8 % at -40 °C and at 125 °C, and a channel used that way misses the corner rows of the specification. The table below shows the spread at the ss process, where ss_cold and ss_hot differ only in temperature: at code 4 the wide corner is 10.42 MHz at -40 °C and 7.89 MHz at 125 °C, a ratio of 1.32, while ±8 % spans at most 1.08/0.92 = 1.17. The ratio is 1.31 to 1.34 at every code in both ranges, so no single code serves both ends of the temperature range. These runs change temperature alone, and the supply's own effect on the corner is not measured apart from it.

Transistors, extracted core: the corner in MHz, wide and narrow, at every code.

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 6.78, 1.706 | 5.27, 1.298 | 6.96, 1.713 | 8.27, 2.141 |
| 1 | 7.50, 1.888 | 5.86, 1.443 | 7.68, 1.889 | 9.16, 2.369 |
| 2 | 8.29, 2.085 | 6.44, 1.585 | 8.56, 2.099 | 10.15, 2.625 |
| 3 | 9.19, 2.313 | 7.15, 1.760 | 9.43, 2.320 | 11.23, 2.909 |
| 4 | 10.12, 2.559 | 7.89, 1.944 | 10.42, 2.573 | 12.35, 3.216 |
| 5 | 11.20, 2.834 | 8.75, 2.164 | 11.49, 2.840 | 13.67, 3.561 |
| 6 | 12.42, 3.133 | 9.65, 2.370 | 12.83, 3.168 | 15.19, 3.957 |
| 7 | 13.74, 3.471 | 10.73, 2.635 | 14.11, 3.492 | 16.77, 4.380 |

![trim](datasheet_trim.png)

## Noise and linearity

![input noise](datasheet_noise.png)

Model fitted at tt: input noise density in the wide range at BOOST 0, 9.10 nV/√Hz at 1 MHz. The model's noise is white, referred from the transistors at 1 MHz; the transistors give 9.39 nV/√Hz at 1 MHz at tt.

![IM3 spectrum](datasheet_im3.png)

Transistors, extracted core, tt: the output spectrum of two tones at 5 and 5.5 MHz of 150 mVpp each, in dBc of the larger tone, from the im3 bench's record (IM3 -40.4 dBc).

## Layout

![filter core](filter_layout.png)

The filter core as drawn by `layout/filter.tcl`: from the bottom, the three capbanks, the three Gilbert cells, the three CMFBs and two rows of three gmcells.

## Leaf schematics

The leaf cells as drawn in xschem (`cells/*.sch`); the slices `gmslice` and `gilslice` are drawn once and placed in `gmcell` and `gilbert` at their trim weights. The sizes and their reasons are written beside each device in the schematics.

### preamp

![preamp](schematic_preamp.png)

### gmcell

![gmcell](schematic_gmcell.png)

### gmslice

![gmslice](schematic_gmslice.png)

### gilbert

![gilbert](schematic_gilbert.png)

### gilslice

![gilslice](schematic_gilslice.png)

### cmfb

![cmfb](schematic_cmfb.png)

### capbank

![capbank](schematic_capbank.png)

### biasgen

![biasgen](schematic_biasgen.png)

### boostctl

![boostctl](schematic_boostctl.png)

