* startup: settling from an AVDD ramp, both ranges
.include cells.inc
.include channel.inc
.param supply_start=0 ramp=1u
.option method=gear reltol=1e-4 itl1=400

.control
.include trim_search.inc
set settle_worst = 0
set watched = ( outp outn xdut.vinp xdut.vinn xdut.xcore.v1p xdut.xcore.v1n xdut.xcore.v2p xdut.xcore.v2n xdut.vcmf xdut.vcp xdut.vcn xdut.vbp xdut.vbn xdut.xcore.ctn1 xdut.xcore.ctn2 xdut.xcore.ctn3 xdut.xcore.ctp3 xdut.xpreamp.cmo xdut.xpreamp.ret )

foreach range 0 1
  * set RANGE through its parameters, because a transient takes the
  * source's pulse levels and would ignore an alter of its dc value
  alterparam rng = $range
  alterparam rng2 = $range
  reset

  * operating point at the full supply
  op
  set plot_op = $curplot

  * ramp AVDD from zero
  * A transient's operating point takes VDD's dc value, not the ramp's start,
  * so the dc value goes to zero for the ramp and back afterwards.
  alter vdd dc = 0
  tran 20n 60u
  let settle_range = 0
  foreach node $watched
    let target = {$plot_op}.v($node)
    let error = abs(v($node) - target)
    let settle_node = 0
    meas tran settle_node when error=0.01 fall=last
    if settle_node > settle_range
      let settle_range = settle_node
    end
  end
  let settle_range_us = 1e6*settle_range
  alter vdd dc = $&vsup
  echo startup range $range settles after $&settle_range_us us
  if settle_range_us > $settle_worst
    set settle_worst = $&settle_range_us
  end
end
echo settle_us = $settle_worst
.endc
.end
