* judge the code in trim_code in both ranges
.include trim_apply.inc
if trim_wide_at[$&trim_code] = 0
  set trim_range = 0
  .include trim_corner.inc
  let trim_wide_at[$&trim_code] = $trim_found_hz
end
set trim_range = 1
.include trim_corner.inc
let trim_narrow_at[$&trim_code] = $trim_found_hz
let trim_shown = trim_wide_at[$&trim_code]
echo trim code $&trim_code wide $&trim_shown narrow $trim_found_hz
.include trim_judge.inc
