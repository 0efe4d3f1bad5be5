* gdelay: group delay at half the corner, 0 dB boost against full boost
.include cells.inc
.include channel.inc
.option method=gear reltol=1e-4 itl1=100 klu

.control
.include trim_search.inc

* delay at 0 dB boost, both ranges
alter vrg dc = 0
set delay_at = 5e6
destroy all
ac lin 201 4meg 6meg
.include plot_check.inc
.include delay.inc
set delay0_wide_s = $delay_s
alter vrg dc = $&vsup
set delay_at = 1.25e6
destroy all
ac lin 201 1meg 1.5meg
.include plot_check.inc
.include delay.inc
set delay0_narrow_s = $delay_s

* set BOOST to 15
* BOOST moves through its parameter and a reset, which sets all four pins
* and keeps the chosen trim code.
alterparam bst = 15
reset

* delay at full boost, both ranges
alter vrg dc = 0
set delay_at = 5e6
destroy all
ac lin 201 4meg 6meg
.include plot_check.inc
.include delay.inc
set delay_base_s = $delay0_wide_s
set delay_boost_s = $delay_s
.include delay_change.inc
let change_wide_pct = delay_change_pct
print change_wide_pct
alter vrg dc = $&vsup
set delay_at = 1.25e6
destroy all
ac lin 201 1meg 1.5meg
.include plot_check.inc
.include delay.inc
set delay_base_s = $delay0_narrow_s
set delay_boost_s = $delay_s
.include delay_change.inc
let change_narrow_pct = delay_change_pct
print change_narrow_pct

* repeat the wide change with the bridge held at +37.5 mV
alter vrg dc = 0
alter vsigp dc = 0.01875
alter vsign dc = 0.01875
set delay_at = 5e6
destroy all
ac lin 201 4meg 6meg
.include plot_check.inc
.include delay.inc
set delay15_held_s = $delay_s
alterparam bst = 0
reset
alter vsigp dc = 0.01875
alter vsign dc = 0.01875
set delay_at = 5e6
destroy all
ac lin 201 4meg 6meg
.include plot_check.inc
.include delay.inc
set delay_base_s = $delay_s
set delay_boost_s = $delay15_held_s
.include delay_change.inc
let change_wide_held_pct = delay_change_pct
print change_wide_held_pct
.endc
.end
