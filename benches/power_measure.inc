* supply power averaged over a window
* Reads the current transient plot, with the supply source VDD driving node
* AVDD, and the shell variables power_from and power_to (s); leaves the
* mean power drawn from VDD in mW in the vector p_mw. ngspice clips a window
* that runs past the record and reads 0 there, so such a window stops the
* deck.
let power_end = time[length(time) - 1]
if $power_to > power_end
  echo Error: the power window ends at $power_to s, after the end of the run
  quit
end
if $power_from >= $power_to
  echo Error: the power window from $power_from s to $power_to s is empty
  quit
end
let supply_power = -v(avdd)*i(vdd)
meas tran p_avg avg supply_power from=$power_from to=$power_to
let p_mw = 1000*p_avg
