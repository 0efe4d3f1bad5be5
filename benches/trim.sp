* trim: -3 dB corner after trim, both ranges
.include cells.inc
.include channel.inc
.option method=gear reltol=1e-4 itl1=100 klu

.control
.include trim_sweep.inc

* report the chosen code and its errors
echo trim_code = $trim_best
echo f3db_wide_err_pct = $trim_best_wide
echo f3db_narrow_err_pct = $trim_best_narrow
.endc
.end
