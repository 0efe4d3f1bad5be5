* settling time of the watched nodes
* Reads watched (node names), plot_op (the plot that holds the operating
* point) and settle_from (s, the end of the supply ramp), and the current
* transient plot. Leaves in settle_s the last time any node was outside
* 10 mV of its operating point, counted from settle_from, and the same in
* microseconds in settle_us, and raises the shell variable settle_worst
* (us) to it where it is longer. A node that is still outside the band at
* the end of the run counts the whole run.
let settle_s = 0
let settle_stop = time[length(time) - 1]
foreach node $watched
  let settle_error = abs(v($node) - {$plot_op}.v($node))
  let settle_last = settle_error[length(settle_error) - 1]
  let settle_node = 0
  if settle_last > 0.01
    let settle_node = settle_stop
  else
    if vecmax(settle_error) > 0.01
      meas tran settle_node when settle_error=0.01 cross=last
    end
  end
  let settle_node = settle_node - $settle_from
  if settle_node > settle_s
    let settle_s = settle_node
  end
end

* keep the longest settling
let settle_us = 1e6*settle_s
if settle_us > $settle_worst
  set settle_worst = $&settle_us
end
