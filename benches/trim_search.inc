* trim search by bisection
* The wide corner rises with the code, so three operating points find the
* first code at or above 10 MHz. That code and its two neighbours are then
* measured in both ranges, and the one whose worse error is least is kept
* and left applied. Only the trim bench sweeps all eight codes.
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
let trim_from = 0
let trim_to = 7
while trim_from < trim_to
  let trim_code = floor((trim_from + trim_to)/2)
  .include trim_apply.inc
  set trim_range = 0
  .include trim_corner.inc
  let trim_wide_at[$&trim_code] = $trim_found_hz
  echo trim code $&trim_code wide $trim_found_hz
  if $trim_found_hz < 10e6
    let trim_from = trim_code + 1
  else
    let trim_to = trim_code
  end
end

* judge the code and its neighbours in both ranges
* The worse of the two errors falls and then rises with the code, so the
* walk goes on outward while the best code sits at the edge of those judged.
let trim_first = trim_from - 1
if trim_first < 0
  let trim_first = 0
end
let trim_last = trim_from + 1
if trim_last > 7
  let trim_last = 7
end
let trim_code = trim_first
while trim_code <= trim_last
  .include trim_both.inc
  let trim_code = trim_code + 1
end
let trim_walking = 1
while trim_walking > 0
  let trim_walking = 0
  if $trim_best = trim_first
    if trim_first > 0
      let trim_first = trim_first - 1
      let trim_code = trim_first
      .include trim_both.inc
      let trim_walking = 1
    end
  end
  if $trim_best = trim_last
    if trim_last < 7
      let trim_last = trim_last + 1
      let trim_code = trim_last
      .include trim_both.inc
      let trim_walking = 1
    end
  end
end
.include trim_keep.inc
