* keep the code if its worse error is the least so far
let trim_error_wide = 100*(trim_wide_at[$&trim_code]/10e6 - 1)
let trim_error_narrow = 100*(trim_narrow_at[$&trim_code]/2.5e6 - 1)
let trim_worse = abs(trim_error_wide)
if abs(trim_error_narrow) > trim_worse
  let trim_worse = abs(trim_error_narrow)
end
if trim_worse < $trim_least
  set trim_least = $&trim_worse
  set trim_best = $&trim_code
  set trim_best_wide = $&trim_error_wide
  set trim_best_narrow = $&trim_error_narrow
end
