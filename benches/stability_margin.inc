* phase margin from Blackman's formula
* Reads node_p and node_n (the loop's node), plot_loop (the AC plot with
* the loop working, which holds zloop) and the current AC plot with the
* loop held. T = Zdead/Zloop - 1; leaves the last unity-gain frequency in
* ugf (Hz) and the phase margin there in pm (degrees, within +-180), and
* lowers the shell variables pm_code and pm_least to pm where it is less.
let zdead = (v($node_p) + v($node_n))/4
let ratio = zdead/{$plot_loop}.zloop - 1
let ratio_mag = mag(ratio)
let ratio_phase = 180/pi*cph(ratio)
let ugf = 0
meas ac ugf when ratio_mag=1 fall=last
if ugf = 0
  echo Error: the return ratio of the loop at $node_p never falls through 1
  quit
end
meas ac phase_at_ugf find ratio_phase at=$&ugf
let pm = 180 + phase_at_ugf
while pm > 180
  let pm = pm - 360
end

* keep the least margin
if pm < $pm_code
  set pm_code = $&pm
end
if pm < $pm_least
  set pm_least = $&pm
end
