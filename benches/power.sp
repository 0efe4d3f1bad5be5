* power: supply power from a transient
.include cells.inc
.include channel.inc
.option method=gear reltol=1e-4 itl1=100 klu

.control
.include trim_search.inc

* average the supply current over 1 us after 1 us
destroy all
tran 2n 2u
.include plot_check.inc
let supply_power = -v(avdd)*i(vdd)
meas tran p_avg avg supply_power from=1u to=2u
let p_mw = 1000*p_avg
print p_mw
.endc
.end
