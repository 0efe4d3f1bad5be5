* report the choice and the code left on the pins
echo trim_code = $trim_best
echo f3db_wide_err_pct = $trim_best_wide
echo f3db_narrow_err_pct = $trim_best_narrow
op
let applied = (v(t0) + 2*v(t1) + 4*v(t2))/vsup
let range_left = v(rg)/vsup
echo applied_code = $&applied
echo applied_range = $&range_left
