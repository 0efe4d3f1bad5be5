# cumgm datasheet

Written by `scripts/datasheet.tcl` (`make datasheet`), which is committed beside it, from the last `signoff run` of `signoff/cumgm.toml` and `signoff/filter.toml` and from the model's records (`make records`). Each figure says where it comes from: **transistors, extracted core** means the channel with the filter core simulated from its extracted layout and the preamp, `biasgen` and `boostctl` from their schematics with junction areas and estimated wire loads; **model** means `model/cumgm.va` with the card fitted at tt by the model bench.

cumgm is a bridge readout channel for TMR current sensors in IHP SG13G2: a folded, degenerated PMOS preamp of 12 dB and a third-order Gm-C lowpass whose three Gilbert cells add symmetric real zeros, so that the boost restores the sensor's field roll-off while the group delay holds still. RANGE sets the corner to 10 MHz or 2.5 MHz, BOOST[3:0] the boost, TRIM[2:0] the corner's centring.

## Supply, ports and area

| item | value | from |
|---|---|---|
| supply AVDD | 3.0 to 3.6 V, -40 to 125 °C | specification |
| power at 3.3 V, 27 °C | 8.39 mW | transistors, extracted core |
| filter core area | 0.514 mm² | extracted layout (`filter.area_um2`) |
| INP, INN | bridge outputs, CM 0.6 ± 0.05 V, at most 75 mVpp differential | design |
| OUTP, OUTN | CM at VCM (1.2 to 1.45 V), at most 300 mVpp differential, 2 pF to AVSS each | design |
| IREF | 10 µA into the pin | design |
| TRIM0 to TRIM2, RANGE, BOOST0 to BOOST3 | static, 0 or AVDD | design |

## Performance

Transistors, extracted core, at the trim code that each corner chooses (tt 3, ss_hot 6, ss_cold 3, ff_cold 1). The limits are the specification's.

| figure | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| 1 MHz gain from the bridge, wide, BOOST 0 | 11.59 | 11.22 | 12.25 | 11.69 | dB |
| -3 dB corner after trim against 10 MHz, wide | -1.1 | +3.6 | +0.9 | -1.0 | % |
| -3 dB corner after trim against 2.5 MHz, narrow | +1.2 | +4.0 | +1.3 | +3.6 | % |
| peak above DC gain at BOOST 15, wide | 9.61 | 9.47 | 9.78 | 9.31 | dB |
| peak above DC gain at BOOST 15, narrow | 9.64 | 9.42 | 9.71 | 9.41 | dB |
| group delay change, BOOST 0 against 15, wide | 3.8 | 4.3 | 3.6 | 3.8 | % |
| group delay change, BOOST 0 against 15, narrow | 2.0 | 2.3 | 1.8 | 2.0 | % |
| DC gain change, BOOST 0 against 15 | +0.44 | +0.44 | +0.41 | +0.45 | dB |
| input noise at 1 MHz, BOOST 0 | 9.93 | 11.76 | 8.26 | 8.54 | nV/√Hz |
| output noise, 1 kHz to 20 MHz, BOOST 0 | 125 | 144 | 113 | 108 | µVrms |
| IM3, two tones of 150 mVpp at the output | -42.2 | -43.8 | -41.4 | -39.9 | dBc |
| least phase margin of the loops | 57.3 | 47.6 | 61.4 | 55.9 | ° |
| start-up settling after a 1 µs ramp | 1.07 | 2.37 | 1.56 | 0.90 | µs |
| model against transistors, gain at the corner | 0.07 | 0.19 | 0.07 | 0.07 | dB |

The noise figures apply at BOOST 0; the boost raises the input noise with the high-frequency gain (model, tt, wide: 9.69 nV/√Hz at 1 MHz at BOOST 0, see `doc/records.md`).

## Both ranges

![gain and group delay, wide](datasheet_gain_wide.png)

![gain and group delay, narrow](datasheet_gain_narrow.png)

Model fitted at tt. The gain includes the sensor's 2 MHz field roll-off, which the boost restores.

## Boost law

Transistors, extracted core: the peak above the DC gain in the wide range at every BOOST code.

| BOOST | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 0.07 | 0.07 | 0.11 | 0.05 |
| 1 | 1.51 | 1.06 | 1.96 | 1.70 |
| 2 | 3.23 | 2.29 | 4.02 | 3.60 |
| 3 | 4.87 | 3.54 | 5.89 | 5.36 |
| 4 | 6.27 | 4.66 | 7.42 | 6.81 |
| 5 | 7.53 | 5.75 | 8.72 | 8.06 |
| 6 | 8.54 | 6.73 | 9.45 | 8.86 |
| 7 | 9.17 | 7.59 | 9.68 | 9.18 |
| 8 | 9.41 | 8.14 | 9.72 | 9.25 |
| 9 | 9.53 | 8.70 | 9.74 | 9.28 |
| 10 | 9.56 | 9.06 | 9.75 | 9.28 |
| 11 | 9.58 | 9.27 | 9.76 | 9.29 |
| 12 | 9.59 | 9.37 | 9.76 | 9.29 |
| 13 | 9.59 | 9.42 | 9.77 | 9.30 |
| 14 | 9.60 | 9.45 | 9.77 | 9.30 |
| 15 | 9.61 | 9.47 | 9.78 | 9.31 |

![boost law](datasheet_boost.png)

## Trim

To choose a code, measure the -3 dB corner at BOOST 0 in both ranges at each code and keep the code whose worse error against 10 MHz and 2.5 MHz is least; each code step scales every transconductor by 1.106. Transistors, extracted core: the corner in MHz, wide and narrow, at every code.

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 7.31, 1.871 | 5.67, 1.425 | 7.46, 1.872 | 8.95, 2.346 |
| 1 | 8.07, 2.067 | 6.29, 1.581 | 8.22, 2.064 | 9.90, 2.590 |
| 2 | 8.94, 2.288 | 6.93, 1.739 | 9.16, 2.297 | 10.99, 2.878 |
| 3 | 9.89, 2.531 | 7.67, 1.927 | 10.09, 2.534 | 12.12, 3.182 |
| 4 | 10.92, 2.804 | 8.49, 2.135 | 11.16, 2.812 | 13.38, 3.522 |
| 5 | 12.05, 3.102 | 9.39, 2.367 | 12.28, 3.103 | 14.77, 3.894 |
| 6 | 13.35, 3.434 | 10.36, 2.599 | 13.70, 3.458 | 16.40, 4.332 |
| 7 | 14.74, 3.793 | 11.46, 2.883 | 15.03, 3.809 | 18.06, 4.784 |

![trim](datasheet_trim.png)

## Noise and linearity

![input noise](datasheet_noise.png)

Model fitted at tt: input noise density in the wide range at BOOST 0, 9.69 nV/√Hz at 1 MHz. The model's noise is white, referred from the transistors at 1 MHz; the transistors give 9.93 nV/√Hz at 1 MHz at tt.

![IM3 spectrum](datasheet_im3.png)

Transistors, extracted core, tt: the output spectrum of two tones at 5 and 5.5 MHz of 150 mVpp each, in dBc of the larger tone, from the im3 bench's record (IM3 -42.2 dBc).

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

