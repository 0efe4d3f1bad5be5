# Mismatch runs

Written by scripts/runs.tcl (make mc) from 10 fixed seeds a bench, on the extracted core with the kit's mismatch models.

## trim at tt

| seed | result | f3db_wide_err_pct | f3db_narrow_err_pct | trim_code |
|---|---|---|---|---|
| 1 | ran | -0.9086 | 1.3924 | 3 |
| 2 | ran | -1.7966 | 0.5912 | 3 |
| 3 | ran | -1.3644 | 0.932 | 3 |
| 4 | ran | 0.254 | 2.5292 | 3 |
| 5 | ran | -1.4003 | 0.9936 | 3 |
| 6 | ran | -1.7956 | 0.7336 | 3 |
| 7 | ran | -1.8756 | 0.5068 | 3 |
| 8 | ran | -2.326 | -0.0448 | 3 |
| 9 | ran | 0.146 | 2.4008 | 3 |
| 10 | ran | 0.028 | 2.3004 | 3 |

## boost at tt

| seed | result | peak_wide_db | peak_narrow_db | dc_shift_db | k_monotonic |
|---|---|---|---|---|---|
| 1 | ran | 9.66716 | 9.6846 | 0.3615 | 1 |
| 2 | ran | 9.49133 | 9.51069 | 0.313 | 1 |
| 3 | ran | 9.53652 | 9.55451 | 0.4574 | 1 |
| 4 | ran | 9.55628 | 9.57944 | 0.445 | 1 |
| 5 | ran | 9.75037 | 9.77443 | 0.135 | 1 |
| 6 | ran | 9.74935 | 9.78929 | 0.3687 | 1 |
| 7 | ran | 9.74727 | 9.79224 | 0.5467 | 1 |
| 8 | ran | 9.3368 | 9.35402 | 0.6251 | 1 |
| 9 | ran | 9.83883 | 9.8904 | 0.2882 | 1 |
| 10 | ran | 9.41099 | 9.45022 | 0.4279 | 1 |

## im3 at ff_cold

| seed | result | im3_dbc |
|---|---|---|
| 1 | ran | -39.8879 |
| 2 | ran | -39.5787 |
| 3 | ran | -39.9725 |
| 4 | ran | -40.4128 |
| 5 | ran | -39.7201 |
| 6 | ran | -39.5219 |
| 7 | ran | -39.4187 |
| 8 | ran | -39.8133 |
| 9 | ran | -40.4228 |
| 10 | ran | -40.2549 |

## offset at tt

| seed | result | offset_mv | trim_code |
|---|---|---|---|
| 1 | ran | 18.2096 | missing |
| 2 | ran | -20.9592 | missing |
| 3 | ran | -7.83666 | missing |
| 4 | ran | 1.656646 | missing |
| 5 | ran | 1.003981 | missing |
| 6 | ran | 1.948283 | missing |
| 7 | ran | -19.8907 | missing |
| 8 | ran | -12.3432 | missing |
| 9 | ran | 6.14202 | missing |
| 10 | ran | -16.7786 | missing |

