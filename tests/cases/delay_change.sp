* delay change: a first-order stand-in whose delay follows BOOST
* tau = 10 ns*(1 + stretch*bst/15), so the delay at 5 MHz,
* tau/(1 + (2 pi f tau)^2), is 9.10 ns at BOOST 0 and 12.28 ns at BOOST 15
* with stretch = 0.5, a change of 34.9 % (25.9 % if the ratio is swapped).
.param bst=0 stretch=0.5 at_base=5e6
.csparam at_base={at_base}
VIN IN 0 dc 0 ac 1
R1 IN OUTP 1k
C1 OUTP 0 {10p*(1 + stretch*bst/15)}
VON OUTN 0 0

.control
let at_value = at_base
set at_base = $&at_value

* delay at BOOST 0
set delay_at = $at_base
ac lin 201 4meg 6meg
.include ../../benches/delay.inc
set delay_base_s = $delay_s

* delay at BOOST 15
alterparam bst = 15
reset
set delay_at = 5e6
ac lin 201 4meg 6meg
.include ../../benches/delay.inc
set delay_boost_s = $delay_s
.include ../../benches/delay_change.inc
echo change_found_pct = $&delay_change_pct
.endc
.end
