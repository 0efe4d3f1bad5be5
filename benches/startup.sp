* startup: settling from an AVDD ramp, both ranges, fast and slow ramps
.include cells.inc
.include channel.inc
.param supply_start=0 ramp=1u slow=1
.csparam slowl={slow}
.option method=gear reltol=1e-4 itl1=100 klu

.control
.include trim_search.inc
set settle_worst = 0
set watched = ( outp outn xdut.vinp xdut.vinn xdut.xcore.v1p xdut.xcore.v1n xdut.xcore.v2p xdut.xcore.v2n xdut.vcm xdut.vcp xdut.vcn xdut.vbp xdut.vbn xdut.xcore.ctn1 xdut.xcore.ctn2 xdut.xcore.ctn3 xdut.xcore.ctp1 xdut.xcore.ctp2 xdut.xcore.ctp3 xdut.xpreamp.cmo xdut.xpreamp.pg xdut.xpreamp.gd xdut.ibpre xdut.xboostctl.vbu xdut.xboostctl.vrp xdut.xboostctl.vrn xdut.xboostctl.vsteer )

* take the slow ramp too unless slow=0
set ramps = ( 1 100 )
if slowl = 0
  set ramps = ( 1 )
end
foreach ramp_us $ramps
  foreach range 0 1
    * set RANGE and the ramp through their parameters
    * A transient takes the RANGE source's pulse levels, so an alter of its
    * dc value would be ignored.
    setplot const
    let ramp_s = $ramp_us*1e-6
    alterparam rng = $range
    alterparam rng2 = $range
    alterparam ramp = $&ramp_s
    reset

    * take the operating point at the full supply
    destroy all
    op
    .include plot_check.inc
    set plot_op = $curplot

    * ramp AVDD from zero and watch for 60 us after the ramp
    * A transient's operating point takes each source's dc value, not its
    * ramp's start, so the dc values are zero for the ramp. The reset at the
    * next setting brings them back.
    alter vdd dc = 0

    * ramp IREF, the bridge excitation and the control pins with AVDD
    * Each goes from zero to its operating level over the same ramp.
    foreach source iref vex vt0 vt1 vt2 vrg vb0 vb1 vb2 vb3
      let ramp_level = @{$source}[dc]
      alter @{$source}[pwl] = [ 0 0 $&ramp_s $&ramp_level ]
      alter $source dc = 0
    end

    * run the transient
    * The largest step is 20 ns for the fast ramp and 100 ns for the slow
    * one. A 50 ns step read the fast ramp's settling as 0.9 us short.
    let stop_time = ramp_s + 60e-6
    let tran_max = 20e-9 + 80e-9*($ramp_us - 1)/99
    tran 20n $&stop_time 0 $&tran_max
    strcmp check_tran $curplot $plot_op
    if $check_tran = 0
      echo Error: the start-up transient did not run
      quit
    end
    set settle_from = $&ramp_s
    .include settle.inc
    echo startup ramp $ramp_us us range $range settles $&settle_us us after the ramp
  end
end
echo settle_us = $settle_worst
.endc
.end
