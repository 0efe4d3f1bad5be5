* delay: a first-order stand-in with a known group delay
* tau = 31.83 ns, so the delay is tau/(1 + (2 pi f tau)^2): 15.92 ns at
* 5 MHz and 29.96 ns at 1.25 MHz.
.param at_wide=5e6 at_narrow=1.25e6
VIN IN 0 dc 0 ac 1
R1 IN OUTP 1k
C1 OUTP 0 31.831p
VON OUTN 0 0
.csparam at_wide={at_wide}
.csparam at_narrow={at_narrow}

.control
let at_value = at_wide
set delay_at = $&at_value
ac lin 201 4meg 6meg
.include ../../benches/delay.inc
let delay_ns = 1e9*$delay_s
echo delay_wide_ns = $&delay_ns
let at_value = at_narrow
set delay_at = $&at_value
ac lin 201 1meg 1.5meg
.include ../../benches/delay.inc
let delay_ns = 1e9*$delay_s
echo delay_narrow_ns = $&delay_ns
.endc
.end
