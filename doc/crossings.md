# Corner crossings

Written by scripts/runs.tcl (make corners): each block's own deck in benches/blocks, on the schematic at the deck's own trim code, at corners that cross the locked ones. A run that stopped is shown as failed, and a figure that a run did not print as missing.

## preamp

| figure | ss, 3.0 V, -40 C | ff, 3.0 V, 125 C | ss, 3.0 V, 125 C, res and cap bcs | ff, 3.6 V, -40 C, res and cap wcs |
|---|---|---|---|---|
| result | ran | ran | ran | ran |
| gain_db | 12.9 | 11.32 | 11.22 | 13.04 |
| out_cm_err_mv | -6.642 | 2.409 | 3.913 | -4.74 |
| pm_deg | 55.95 | 51.94 | 51.98 | 55.26 |
| vn_in_nv | 5.427 | 7.199 | 7.271 | 5.36 |
| im3_dbc | -78.6 | -68.55 | -70.08 | -78.26 |
| margin_min_mv | 168.3 | 67.38 | 60.11 | 183 |

## gmcell

| figure | ss, 3.0 V, -40 C | ff, 3.0 V, 125 C | ss, 3.0 V, 125 C, res and cap bcs | ff, 3.6 V, -40 C, res and cap wcs |
|---|---|---|---|---|
| result | ran | ran | ran | ran |
| gm_ms | 0.5874 | 0.4766 | 0.4552 | 0.6206 |
| phase_excess_deg | -0.08653 | -0.1934 | -0.1647 | -0.1123 |
| gout_pct | 0.5297 | 0.6652 | 0.6158 | 0.5568 |
| margin_min_mv | 71.72 | 10.86 | 5.828 | 86.45 |

## gilbert

| figure | ss, 3.0 V, -40 C | ff, 3.0 V, 125 C | ss, 3.0 V, 125 C, res and cap bcs | ff, 3.6 V, -40 C, res and cap wcs |
|---|---|---|---|---|
| result | ran | ran | ran | ran |
| gm15_ms | 2.032 | 1.509 | 1.42 | 2.113 |
| k_ratio | 4.04 | 3.001 | 2.823 | 4.201 |
| k_monotonic | 1 | 1 | 1 | 1 |
| cin_change_pct | 0.9646 | 0.7105 | 0.8849 | 1.15 |
| cout_change_pct | 0.8982 | 5.383 | 1.893 | 5.949 |
| margin_min_mv | 121.2 | 26.22 | 18 | 37.32 |

## cmfb

| figure | ss, 3.0 V, -40 C | ff, 3.0 V, 125 C | ss, 3.0 V, 125 C, res and cap bcs | ff, 3.6 V, -40 C, res and cap wcs |
|---|---|---|---|---|
| result | ran | ran | ran | ran |
| cm_error_mv | 5.403 | -1.544 | 0.2424 | 3.813 |
| overshoot_pct | 113.6 | 124.7 | 119.3 | 118.8 |
| settle_us | 0.4593 | 0.1589 | 0.1608 | 0.4631 |

## capbank

| figure | ss, 3.0 V, -40 C | ff, 3.0 V, 125 C | ss, 3.0 V, 125 C, res and cap bcs | ff, 3.6 V, -40 C, res and cap wcs |
|---|---|---|---|---|
| result | ran | ran | ran | ran |
| ron_ohm | 4.054 | 4.293 | 6.147 | 1.626 |
| c_wide_pf | 6.139 | 5.231 | 5.223 | 6.139 |
| c_narrow_pf | 31.23 | 26.73 | 26.42 | 31.52 |
| switch_phase_deg | -0.08559 | -0.07626 | -0.1084 | -0.03453 |

## biasgen

| figure | ss, 3.0 V, -40 C | ff, 3.0 V, 125 C | ss, 3.0 V, 125 C, res and cap bcs | ff, 3.6 V, -40 C, res and cap wcs |
|---|---|---|---|---|
| result | ran | ran | ran | ran |
| span | 2.036 | 2.048 | 2.046 | 2.038 |
| step_error_pct | 1.225 | 0.8878 | 0.7748 | 1.14 |
| vcm_v | 1.344 | 1.158 | 1.261 | 1.257 |

## boostctl

| figure | ss, 3.0 V, -40 C | ff, 3.0 V, 125 C | ss, 3.0 V, 125 C, res and cap bcs | ff, 3.6 V, -40 C, res and cap wcs |
|---|---|---|---|---|
| result | ran | ran | ran | ran |
| vc_full_mv | 596.3 | 464.8 | 445.5 | 662.4 |
| inl_lsb | 0.1332 | 0.103 | 0.119 | 0.1149 |
| vc_monotonic | 1 | 1 | 1 | 1 |
| unit_margin_mv | 262.4 | 361.9 | 289.2 | 305.9 |

