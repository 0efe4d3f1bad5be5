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
| gm_ms | 0.5814 | 0.4716 | 0.4504 | 0.6142 |
| phase_excess_deg | -0.0831 | -0.1901 | -0.1612 | -0.1091 |
| gout_pct | 0.5301 | 0.6657 | 0.6162 | 0.5572 |
| margin_min_mv | 71.79 | 10.85 | 5.824 | 86.5 |

## gilbert

| figure | ss, 3.0 V, -40 C | ff, 3.0 V, 125 C | ss, 3.0 V, 125 C, res and cap bcs | ff, 3.6 V, -40 C, res and cap wcs |
|---|---|---|---|---|
| result | ran | ran | ran | ran |
| gm15_ms | 2.015 | 1.494 | 1.406 | 2.096 |
| k_ratio | 4.007 | 2.97 | 2.794 | 4.166 |
| k_monotonic | 1 | 1 | 1 | 1 |
| cin_change_pct | 0.9723 | 0.7092 | 0.883 | 1.157 |
| cout_change_pct | 0.8948 | 5.364 | 1.885 | 5.924 |
| margin_min_mv | 120.5 | 25.81 | 17.63 | 36.64 |

## cmfb

| figure | ss, 3.0 V, -40 C | ff, 3.0 V, 125 C | ss, 3.0 V, 125 C, res and cap bcs | ff, 3.6 V, -40 C, res and cap wcs |
|---|---|---|---|---|
| result | ran | ran | ran | ran |
| cm_error_mv | 5.428 | -1.46 | 0.3211 | 3.848 |
| overshoot_pct | 112.4 | 123.3 | 117.9 | 117.6 |
| settle_us | 0.4593 | 0.1593 | 0.1612 | 0.4631 |

## capbank

| figure | ss, 3.0 V, -40 C | ff, 3.0 V, 125 C | ss, 3.0 V, 125 C, res and cap bcs | ff, 3.6 V, -40 C, res and cap wcs |
|---|---|---|---|---|
| result | failed | failed | failed | ran |
| ron_ohm | missing | missing | missing | 1.626 |
| c_wide_pf | missing | missing | missing | 6.137 |
| c_narrow_pf | missing | missing | missing | 31.52 |
| switch_phase_deg | missing | missing | missing | -0.03453 |

## biasgen

| figure | ss, 3.0 V, -40 C | ff, 3.0 V, 125 C | ss, 3.0 V, 125 C, res and cap bcs | ff, 3.6 V, -40 C, res and cap wcs |
|---|---|---|---|---|
| result | ran | ran | ran | ran |
| span | 2.023 | 2.035 | 2.032 | 2.025 |
| step_error_pct | 0.4108 | 0.5357 | 0.4154 | 0.3353 |
| vcm_v | 1.344 | 1.158 | 1.261 | 1.257 |

## boostctl

| figure | ss, 3.0 V, -40 C | ff, 3.0 V, 125 C | ss, 3.0 V, 125 C, res and cap bcs | ff, 3.6 V, -40 C, res and cap wcs |
|---|---|---|---|---|
| result | ran | ran | ran | ran |
| vc_full_mv | 596.3 | 464.8 | 445.5 | 662.4 |
| inl_lsb | 0.1332 | 0.103 | 0.119 | 0.1149 |
| vc_monotonic | 1 | 1 | 1 | 1 |
| unit_margin_mv | 262.4 | 361.9 | 289.2 | 305.9 |

