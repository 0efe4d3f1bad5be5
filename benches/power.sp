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
set power_from = 1u
set power_to = 2u
.include power_measure.inc
print p_mw
.endc
.end
