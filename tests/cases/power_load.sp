* power: a stand-in load with a known mean power
* VDD drives 1 kohm, and from 1.5 us a further 1 mA. Over 1 to 2 us the
* mean power is vdd*(vdd/1k + 0.5 mA): 12.54 mW at 3.3 V. Over 0.5 to 1 us
* it is vdd^2/1k, 10.89 mW.
.param from=1u to=2u extra=1m
.csparam power_from_value={from}
.csparam power_to_value={to}
VDD AVDD 0 {vdd}
RLOAD AVDD 0 1k
ISTEP AVDD 0 pulse(0 {extra} 1.5u 1p 1p 10u 20u)

.control
let from_value = power_from_value
set power_from = $&from_value
let to_value = power_to_value
set power_to = $&to_value
tran 1n 2u 0 1n
.include ../../benches/power_measure.inc
echo power_found_mw = $&p_mw
.endc
.end
