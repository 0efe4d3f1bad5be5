* leave the chosen code applied in the wide range
let trim_code = $trim_best
.include trim_apply.inc
alter vrg dc = 0
alterparam code = $trim_best
echo trim chosen code $trim_best
