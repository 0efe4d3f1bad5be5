* model fit: the transistor channel read at each block's own nodes
.include ../cells.inc
.include ../channel.inc
.option method=gear reltol=1e-4 itl1=100 klu

.control
.include ../trim_search.inc

* name the blocks' differential nodes
* VIN at the channel's pins, P at the preamp output (the filter input),
* V1 and V2 in the biquad and V3 at the output.
* Each fit point prints the real and imaginary parts of every node as
* "fit RANGE CODE HZ NODE RE IM", which benches/model.tcl reads.
set fit_nodes = ( vin p v1 v2 v3 )

* take the wide corner and the gain there at BOOST 0
destroy all
ac dec 40 100k 100meg
.include ../plot_check.inc
let fit_gain = vdb(outp,outn)
meas ac fit_low find fit_gain at=100k
let fit_level = fit_low - 3
meas ac fit_f3 when fit_gain=fit_level fall=1
echo fit_f3_hz = $&fit_f3
set compare_hz = $&fit_f3

* at BOOST 0, 4, 8, 12 and 15: the gain at that frequency and the node values
foreach code 0 4 8 12 15
  alterparam bst = $code
  reset
  alter vrg dc = 0
  destroy all
  ac lin 1 $compare_hz $compare_hz
  .include ../plot_check.inc
  let fit_at = vdb(outp,outn)
  echo transistor_gain_db_c$code = $&fit_at
  foreach hz 100e3 10e6
    destroy all
    ac lin 1 $hz $hz
    .include ../plot_check.inc
    .include fit_nodes.inc
    foreach node $fit_nodes
      let fit_re = real({$node})
      let fit_im = imag({$node})
      echo fit 0 $code $hz $node $&fit_re $&fit_im
    end
  end
end

* the narrow range at BOOST 0
alterparam bst = 0
reset
let fit_narrow = vsup
alter vrg dc = $&fit_narrow
destroy all
ac lin 1 0.5e6 0.5e6
.include ../plot_check.inc
.include fit_nodes.inc
foreach node $fit_nodes
  let fit_re = real({$node})
  let fit_im = imag({$node})
  echo fit 1 0 0.5e6 $node $&fit_re $&fit_im
end

* the preamp's compression: DC at the pins against DC at its output
alter vrg dc = 0
destroy all
dc vsigp 0 0.08 0.04
.include ../plot_check.inc
let fit_vin = v(inp) - v(inn)
let fit_p = v(xdut.vinp) - v(xdut.vinn)
let fit_point = 0
while fit_point < 3
  let fit_x = fit_vin[fit_point]
  let fit_y = fit_p[fit_point]
  echo dcfit $&fit_x $&fit_y
  let fit_point = fit_point + 1
end
.endc
.end
