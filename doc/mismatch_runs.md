# Mismatch runs

Written by scripts/runs.tcl (make mc) from 10 fixed seeds a bench, on the extracted core with the kit's mismatch models.

## trim at tt

| seed | result | f3db_wide_err_pct | f3db_narrow_err_pct | trim_code |
|---|---|---|---|---|
| 1 | ran | -2.0147 | 0.3728 | 3 |
| 2 | ran | -1.0916 | 1.3384 | 3 |
| 3 | ran | -2.0828 | 0.2684 | 3 |
| 4 | ran | -0.0658 | 2.2708 | 3 |
| 5 | ran | -1.9855 | 0.4804 | 3 |
| 6 | ran | -1.7824 | 0.67 | 3 |
| 7 | ran | -1.9101 | 0.5052 | 3 |
| 8 | ran | -1.6628 | 0.732 | 3 |
| 9 | ran | 0.625 | 2.9096 | 3 |
| 10 | ran | -0.2118 | 2.0228 | 3 |

## boost at tt

| seed | result | peak_wide_db | peak_narrow_db | dc_shift_db | k_monotonic |
|---|---|---|---|---|---|
| 1 | ran | 9.32966 | 9.35194 | 0.6772 | 1 |
| 2 | ran | 9.43487 | 9.46072 | 0.3517 | 1 |
| 3 | ran | 9.70185 | 9.73073 | 0.2935 | 1 |
| 4 | ran | 9.50077 | 9.52936 | 0.5163 | 1 |
| 5 | ran | 9.60202 | 9.61341 | 0.4018 | 1 |
| 6 | ran | 9.83457 | 9.87837 | 0.2953 | 1 |
| 7 | ran | 9.79044 | 9.82456 | 0.4288 | 1 |
| 8 | ran | 9.4206 | 9.4514 | 0.4942 | 1 |
| 9 | ran | 9.59552 | 9.62554 | 0.4914 | 1 |
| 10 | ran | 9.445 | 9.46676 | 0.451 | 1 |

## im3 at ff_cold

| seed | result | im3_dbc |
|---|---|---|
| 1 | ran | -39.7057 |
| 2 | ran | -39.924 |
| 3 | ran | -39.9304 |
| 4 | ran | -40.3233 |
| 5 | ran | -39.5577 |
| 6 | ran | -39.605 |
| 7 | ran | -39.5299 |
| 8 | ran | -39.8306 |
| 9 | ran | -40.4349 |
| 10 | ran | -40.57 |

## offset at tt

| seed | result | offset_mv | trim_code |
|---|---|---|---|
| 1 | ran | 10.94958 | 3 |
| 2 | ran | -19.8102 | 3 |
| 3 | ran | -0.844705 | 3 |
| 4 | ran | -2.7444 | 3 |
| 5 | ran | 0.9894357 | 3 |
| 6 | ran | -6.18365 | 3 |
| 7 | ran | -19.2235 | 3 |
| 8 | ran | -15.5967 | 3 |
| 9 | ran | 4.747485 | 3 |
| 10 | ran | -7.65547 | 3 |

