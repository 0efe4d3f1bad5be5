# Corner crossings

Written by scripts/runs.tcl (make corners) at commit 5162a2a. The channel benches run on the extracted filter core at corners that cross the locked ones, each with the trim code it chooses there, and start-up takes the 1 us ramp alone. A figure outside a row of the specification or of the project is marked **miss**, and one inside the row but within the margin kept at the binding corner is marked *thin*. A run that stopped is shown as failed, and a figure that a run did not print as missing. The block decks below them hold stand-in levels, a fixed VCM and a fixed code, so they show each block's own margins but not a channel miss.

## function (channel, extracted core)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| gain_db | >= 11, <= 13 | 11.65 | 11.7 | 11.55 | *11.13 thin* | *11.19 thin* | 11.8 |
| trim_code |  | 3 | 2 | 5 | 5 | 5 | 3 |

## trim (channel, extracted core)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| f3db_wide_err_pct | >= -8, <= 8 | -0.2636 | -4.821 | -3.45 | -2.072 | 2.882 | 0.474 |
| f3db_narrow_err_pct | >= -8, <= 8 | 0.7876 | -0.666 | 1.558 | -0.9924 | *7.392 thin* | -1.912 |
| trim_code |  | 3 | 2 | 5 | 5 | 5 | 3 |

## noise (channel, extracted core)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| vn_in_nv | <= 12 | 8.495 | 8.574 | *11.59 thin* | 11.3 | 11.19 | 8.152 |
| vout_uv | <= 350 | 106.9 | 106.2 | 141.4 | 134 | 135.4 | 105.6 |

## boost (channel, extracted core)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| peak_wide_db | >= 9 | 9.627 | *9.287 thin* | 9.792 | 9.927 | 9.732 | 9.675 |
| peak_narrow_db | >= 9 | 9.793 | 9.531 | 10.12 | 10.17 | 10.1 | 9.751 |
| peak_wide_held_db | >= 9 | 9.811 | 9.52 | 9.971 | 10.26 | 10.06 | 9.904 |
| dc_shift_db | >= -0.5, <= 0.5 | -0.2305 | -0.3074 | 0.0447 | 0.4374 | 0.4015 | 0.0653 |
| k_monotonic | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 |

## gdelay (channel, extracted core)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| change_wide_pct | <= 15 | 2.602 | 2.724 | 4.481 | 5.179 | 5.527 | 3.189 |
| change_narrow_pct | <= 15 | 0.08298 | 0.1663 | 1.585 | 2.272 | 2.646 | 0.8055 |
| change_wide_held_pct | <= 15 | 2.797 | 2.671 | 3.878 | 4.824 | 5.193 | 3.344 |

## im3 (channel, extracted core)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| im3_dbc | <= -36 | -40.42 | *-37.84 thin* | -44.35 | -42.83 | -43.48 | -40.05 |

## stability (channel, extracted core)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| pm_min_deg | >= 45 | 61.54 | 59.53 | 51.31 | 54.84 | 51.54 | 63.02 |

## startup (channel, extracted core)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| settle_us | <= 50 | 2.253 | 2.063 | 2.394 | 2.335 | 2.103 | 2.541 |

## preamp (block deck, schematic)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| gain_db |  | 12.03 | 11.94 | 11.82 | 12 | 11.89 | 12.39 |
| out_cm_err_mv |  | -8.327 | -7.532 | -1.713 | 0.6381 | 2.17 | -4.534 |
| pm_deg |  | 59.24 | 57.19 | 54.19 | 56.86 | 54.36 | 59.68 |
| vn_in_nv |  | 5.1 | 4.9 | 6.56 | 6.739 | 6.478 | 5.168 |
| im3_dbc |  | -59.64 | -60.21 | -63.27 | -63.21 | -62.95 | -60.73 |
| margin_min_mv |  | 260.2 | 253.8 | 116.1 | 121.4 | 113.3 | 253.6 |

## gmcell (block deck, schematic)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| gm_ms |  | 0.595 | 0.6031 | 0.4557 | 0.4717 | 0.4773 | 0.6204 |
| phase_excess_deg |  | -0.117 | -0.1466 | -0.1654 | -0.1572 | -0.1939 | -0.112 |
| gout_pct |  | 0.5341 | 0.5388 | 0.6137 | 0.6576 | 0.6616 | 0.5569 |
| margin_min_mv |  | 32.16 | 32.2 | 104.3 | 94.99 | 95.04 | 36.28 |

## gilbert (block deck, schematic)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| gm15_ms |  | 2.111 | 2.155 | 1.625 | 1.672 | 1.699 | 2.123 |
| k_ratio |  | 4.196 | 4.283 | 3.23 | 3.325 | 3.377 | 4.222 |
| k_monotonic |  | 1 | 1 | 1 | 1 | 1 | 1 |
| cin_change_pct |  | 3.568 | 3.612 | 3.495 | 3.489 | 3.516 | 3.472 |
| cout_change_pct |  | 2.621 | 2.688 | 1.365 | 1.111 | 0.6056 | 1.399 |
| margin_min_mv |  | 8.252 | -1.325 | -20.9 | -13.6 | -23.52 | 56.54 |

## cmfb (block deck, schematic)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| cm_error_mv |  | 11.17 | 11.16 | -5.121 | -6.764 | -6.77 | 8.853 |
| overshoot_pct |  | 39.9 | 44.65 | 49.26 | 46.21 | 51.2 | 37.58 |
| settle_us |  | 0.4188 | 0.2933 | 0.2005 | 0.2876 | 0.2004 | 0.5573 |

## capbank (block deck, schematic)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| ron_ohm |  | 3.65 | 3.625 | 7.522 | 4.861 | 4.838 | 1.566 |
| c_wide_pf |  | 5.671 | 5.203 | 5.218 | 5.694 | 5.226 | 6.143 |
| c_narrow_pf |  | 30.89 | 28.28 | 28.27 | 31.19 | 28.58 | 33.82 |
| switch_phase_deg |  | -0.07753 | -0.07001 | -0.1452 | -0.1039 | -0.09406 | -0.03649 |

## biasgen (block deck, schematic)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| span |  | 2.039 | 2.041 | 2.044 | 2.045 | 2.047 | 2.037 |
| step_error_pct |  | 1.095 | 0.981 | 0.719 | 0.7245 | 0.8301 | 1.157 |
| vcm_v |  | 1.292 | 1.288 | 1.385 | 1.267 | 1.263 | 1.196 |

## boostctl (block deck, schematic)

| figure | row | ss, 3.0 V, -40 C | ss, 3.0 V, -40 C, passives bcs | ss, 3.0 V, 125 C, passives bcs | ff, 3.0 V, 125 C | ff, 3.0 V, 125 C, passives bcs | ff, 3.6 V, -40 C, passives wcs |
|---|---|---|---|---|---|---|---|
| result |  | ran | ran | ran | ran | ran | ran |
| vc_full_mv |  | 314.8 | 311.9 | 435.8 | 431.4 | 426.7 | 309.6 |
| inl_lsb |  | 0.1079 | 0.1101 | 0.1322 | 0.114 | 0.1173 | 0.09448 |
| vc_monotonic |  | 1 | 1 | 1 | 1 | 1 | 1 |
| unit_margin_mv |  | 237.7 | 237.4 | 246 | 319.3 | 319 | 342.6 |

## Misses

Every channel figure above is inside its row at every crossing.
