* records: a field pulse train through the sensor's roll-off, step response and settling
.include model_card.inc
.include bridge.inc
.param level=0.02 period=2u

* the field: a square wave rolled off at 2 MHz by the sensor
VFIELD F 0 pulse(0 {level} 0 1n 1n {period/2-1n} {period})
* 1 kohm and 79.58 pF: 1/(2 pi 1 kohm 79.58 pF) = 2 MHz
RROLL F FR 1k
CROLL FR 0 79.58p
BSIGP INP BP V=v(fr)/2
BSIGN BN INN V=v(fr)/2

.control
foreach code 0 8 15
  alterparam bst = $code
  reset
  destroy all
  let pulse_period = @vfield[pulse][6]
  let pulse_stop = 3*pulse_period
  let pulse_step = pulse_period/2000
  set pulse_stop = $&pulse_stop
  set pulse_step = $&pulse_step
  tran $pulse_step $pulse_stop 0 $pulse_step
  let v3 = v(outp) - v(outn)
  wrdata pulse_c$code v3 v(fr)
  * the third period's rising edge
  let t_edge = 2*pulse_period
  let t_top = 2.5*pulse_period - pulse_step
  meas tran low find v3 at=$&t_edge
  meas tran high find v3 at=$&t_top
  let step = high - low
  let l10 = low + 0.1*step
  let l90 = low + 0.9*step
  meas tran t10 when v3=$&l10 rise=1 from=$&t_edge
  meas tran t90 when v3=$&l90 rise=1 from=$&t_edge
  meas tran peak max v3 from=$&t_edge to=$&t_top
  let rise_ns = 1e9*(t90 - t10)
  let overshoot_pct = 100*(peak - high)/step
  let band = abs(v3 - high)/step
  let band_edge = 0.01
  meas tran t_settle when band=$&band_edge cross=last from=$&t_edge to=$&t_top
  let settle_ns = 1e9*(t_settle - t_edge)
  let step_mv = 1e3*step
  echo record pulse code $code step_mv $&step_mv rise_ns $&rise_ns overshoot_pct $&overshoot_pct settle_ns $&settle_ns
end
.endc
.end
