* trim sweep over all eight codes
* Measures both corners at every code at 0 dB boost and keeps the code
* whose worse error against 10 MHz and 2.5 MHz is least, then leaves it
* applied. Each code costs a parse and two operating points.
* operating points: Newton from the generic guesses, then gmin stepping,
* then a 50 us transient from rest in 100 ns steps. Source stepping fails
* on this channel, so it is off. The channel settles within 3 us of a
* 1 us supply ramp at every corner (startup bench), so 50 us leaves it at
* rest. An operating point that none of these reaches stops the deck.
optran 1 1 0 100n 50u 0
setplot const
set trim_best = 0
set trim_least = 1e9
let trim_wide_at = vector(8)*0
let trim_narrow_at = vector(8)*0
let trim_code = 0
while trim_code < 8
  .include trim_both.inc
  let trim_code = trim_code + 1
end

* report every code and the worst step
let trim_code = 0
let trim_step_worst = 0
while trim_code < 8
  let trim_wide_mhz = trim_wide_at[$&trim_code]/1e6
  let trim_narrow_mhz = trim_narrow_at[$&trim_code]/1e6
  echo f3db_wide_mhz_c$&trim_code = $&trim_wide_mhz
  echo f3db_narrow_mhz_c$&trim_code = $&trim_narrow_mhz
  if trim_code > 0
    let trim_previous = trim_code - 1
    let trim_step = 100*abs(trim_wide_at[$&trim_code]/trim_wide_at[$&trim_previous]/1.106 - 1)
    if trim_step > trim_step_worst
      let trim_step_worst = trim_step
    end
  end
  let trim_code = trim_code + 1
end
echo trim_step_err_pct = $&trim_step_worst
.include trim_keep.inc
