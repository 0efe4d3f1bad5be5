* range toggle: CM excursion at a RANGE change
.include ../cells.inc
.include ../channel.inc
.param rng=0 rng2=1 ttoggle=10u supply_start=0 ramp=1u
.option method=gear reltol=1e-4 itl1=100 klu

.control
.include ../trim_search.inc

* save the filter nodes and the switch gates
save v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n) v(outp) v(outn) v(xdut.vcmf) v(avdd) v(range)
save v(xdut.xcore.xcap1.rangeb) v(xdut.xcore.xcap2.rangeb) v(xdut.xcore.xcap3.rangeb)

* take each node's settled CM error as the reference for settling
* The CMFB loops leave a static error of some 10 to 20 mV, so settling is
* judged against the node's own settled CM, and the excursion against VCMF.
op
let offset = (v(xdut.xcore.v1p) + v(xdut.xcore.v1n))/2 - v(xdut.vcmf)
set offset_v1 = $&offset
let offset = (v(xdut.xcore.v2p) + v(xdut.xcore.v2n))/2 - v(xdut.vcmf)
set offset_v2 = $&offset
let offset = (v(outp) + v(outn))/2 - v(xdut.vcmf)
set offset_v3 = $&offset
echo range_toggle settled CM error $offset_v1 $offset_v2 $offset_v3 V

* Cases 1 and 2 ramp AVDD from zero at t = 0 and toggle RANGE at 10 us,
* wide to narrow and back; cases 3 and 4 start from the settled operating
* point and toggle at 3 us.
set gate_most = 0
set oxide_most = 0
foreach case 1 2 3 4

  * set the direction and the start
  if $case = 1
    set case_name = wide_to_narrow
    alterparam rng = 0
    alterparam rng2 = 1
    alterparam supply_start = 0
    alterparam ttoggle = 10u
    set toggle = 10e-6
  end
  if $case = 2
    set case_name = narrow_to_wide
    alterparam rng = 1
    alterparam rng2 = 0
  end
  if $case = 3
    set case_name = wide_to_narrow_settled
    alterparam rng = 0
    alterparam rng2 = 1
    alterparam supply_start = 1
    alterparam ttoggle = 3u
    set toggle = 3e-6
  end
  if $case = 4
    set case_name = narrow_to_wide_settled
    alterparam rng = 1
    alterparam rng2 = 0
  end
  reset

  * start the ramps from an unpowered circuit
  * The operating point takes VDD's dc value, the full supply, not its value
  * at t = 0, so without this the ramp would start from a powered circuit.
  if $case < 3
    alter vdd dc = 0
  end
  let stop = $toggle + 30e-6
  set stop_time = $&stop
  tran 20n $stop_time

  * measure each node's CM against VCMF after the edge
  let cm_v1 = (v(xdut.xcore.v1p) + v(xdut.xcore.v1n))/2 - v(xdut.vcmf)
  let cm_v2 = (v(xdut.xcore.v2p) + v(xdut.xcore.v2n))/2 - v(xdut.vcmf)
  let cm_v3 = (v(outp) + v(outn))/2 - v(xdut.vcmf)
  let offset_v1 = $offset_v1
  let offset_v2 = $offset_v2
  let offset_v3 = $offset_v3
  let before = $toggle - 20e-9
  let stop = $stop_time
  let last = stop - 20e-9
  let peak_most = 0
  let settle_most = 0
  foreach node v1 v2 v3
    let error = abs(cm_{$node})
    let deviation = abs(cm_{$node} - offset_{$node})
    meas tran error_before find deviation at=$&before
    meas tran error_peak max error from=$toggle to=$&stop
    meas tran error_end find deviation at=$&last
    meas tran deviation_peak max deviation from=$toggle to=$&stop
    let settle = $toggle
    if deviation_peak > 0.01
      if error_end < 0.01
        meas tran settle when deviation=0.01 fall=last from=$toggle
      end
    end
    let peak_mv = 1000*error_peak
    let before_mv = 1000*error_before
    let end_mv = 1000*error_end
    let settle_us = 1e6*(settle - $toggle)
    if error_end > 0.01
      let settle_us = 1e6*(stop - $toggle)
      echo range_toggle $case_name $node is not back within 10 mV of its settled CM at the end
    end
    echo range_toggle $case_name $node off_settled_before_mv $&before_mv peak_from_vcmf_mv $&peak_mv off_settled_end_mv $&end_mv settle_us $&settle_us
    if peak_mv > peak_most
      let peak_most = peak_mv
    end
    if settle_us > settle_most
      let settle_most = settle_us
    end
  end
  let {$case_name}_peak_mv = peak_most
  let {$case_name}_settle_us = settle_most
  print {$case_name}_peak_mv {$case_name}_settle_us

  * track the switch gates, against ground and against the body rails
  meas tran gate_range max v(range)
  let gate_high = gate_range
  let body_drop = v(avdd) - v(range)
  meas tran oxide_direct max body_drop
  let oxide_high = gate_range
  if oxide_direct > oxide_high
    let oxide_high = oxide_direct
  end
  foreach cap xcap1 xcap2 xcap3
    meas tran gate_inverse max v(xdut.xcore.{$cap}.rangeb)
    let body_drop = v(avdd) - v(xdut.xcore.{$cap}.rangeb)
    meas tran oxide_inverse max body_drop
    if gate_inverse > gate_high
      let gate_high = gate_inverse
    end
    if oxide_inverse > oxide_high
      let oxide_high = oxide_inverse
    end
  end
  echo range_toggle $case_name gate_max_v $&gate_high oxide_max_v $&oxide_high
  if gate_high > $gate_most
    set gate_most = $&gate_high
  end
  if oxide_high > $oxide_most
    set oxide_most = $&oxide_high
  end
end

* report the switch gates over all cases
let switch_gate_max_v = $gate_most
let switch_oxide_max_v = $oxide_most
print switch_gate_max_v switch_oxide_max_v
.endc
.end
