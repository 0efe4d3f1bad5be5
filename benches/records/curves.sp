* records: gain and group delay over the BOOST codes, field roll-off on
.include model_card.inc
.include bridge.inc
VSIGP INP BP dc 0 ac 0.5
VSIGN BN INN dc 0 ac 0.5

.control
foreach code 0 4 8 12 15
  alterparam bst = $code
  reset
  destroy all
  ac dec 50 100k 100meg
  * the sensor's field roll-off at 2 MHz multiplies the channel's response
  let response = (v(outp) - v(outn))/(1 + j(frequency/2e6))
  let gain_db = db(response)
  let gdelay_ns = -1e9*deriv(cph(response))/(2*pi)
  wrdata curve_c$code gain_db gdelay_ns
  echo record curve code $code
end
.endc
.end
