# Mismatch runs

Written by scripts/runs.tcl (make mc) from 10 fixed seeds a bench, on the extracted core with the kit's mismatch models.

## trim at tt

| seed | result | f3db_wide_err_pct | f3db_narrow_err_pct | trim_code |
|---|---|---|---|---|
| 1 | ran | 1.768 | 2.9104 | 4 |
| 2 | ran | 2.613 | 3.6312 | 4 |
| 3 | ran | 0.987 | 2.2464 | 4 |
| 4 | ran | -0.5066 | 0.9364 | 4 |
| 5 | ran | 0.95 | 2.31 | 4 |
| 6 | ran | 2.23 | 3.1848 | 4 |
| 7 | ran | 0.691 | 1.834 | 4 |
| 8 | ran | 1.845 | 3.0796 | 4 |
| 9 | ran | 2.513 | 3.5448 | 4 |
| 10 | ran | 2.174 | 3.4 | 4 |

## boost at tt

| seed | result | peak_wide_db | peak_narrow_db | dc_shift_db | k_monotonic |
|---|---|---|---|---|---|
| 1 | ran | 9.70599 | 9.87801 | -0.1006 | 1 |
| 2 | ran | 9.49152 | 9.64621 | 0.0048 | 1 |
| 3 | ran | 9.90417 | 10.0841 | -0.2742 | 1 |
| 4 | ran | 9.3349 | 9.54382 | 0.0529 | 1 |
| 5 | ran | 9.88409 | 10.0876 | -0.0879 | 1 |
| 6 | ran | 9.62705 | 9.7738 | -0.368 | 1 |
| 7 | ran | 9.61645 | 9.79648 | 0.0272 | 1 |
| 8 | ran | 9.63521 | 9.82864 | -0.0118 | 1 |
| 9 | ran | 9.16741 | 9.31804 | 0.2339 | 1 |
| 10 | ran | 9.52814 | 9.71619 | -0.1041 | 1 |

## im3 at ff_cold

| seed | result | im3_dbc |
|---|---|---|
| 1 | ran | -38.419 |
| 2 | ran | -38.9568 |
| 3 | ran | -38.2762 |
| 4 | ran | -37.5556 |
| 5 | ran | -37.8846 |
| 6 | ran | -38.8535 |
| 7 | ran | -37.8616 |
| 8 | ran | -38.4199 |
| 9 | ran | -38.7199 |
| 10 | ran | -38.8266 |

## offset at tt

| seed | result | offset_mv | trim_code |
|---|---|---|---|
| 1 | ran | -12.9463 | 4 |
| 2 | ran | 21.07951 | 4 |
| 3 | ran | 4.041954 | 4 |
| 4 | ran | 0.01931065 | 4 |
| 5 | ran | -8.73055 | 4 |
| 6 | ran | 2.19348 | 4 |
| 7 | ran | 15.57205 | 4 |
| 8 | ran | -10.7781 | 4 |
| 9 | ran | 2.832017 | 4 |
| 10 | ran | -3.70279 | 4 |

