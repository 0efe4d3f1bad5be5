* boost: peak gain above DC gain at full boost, both ranges
.include cells.inc
.include channel.inc
.option method=gear reltol=1e-4 itl1=100 klu

.control
.include trim_search.inc

* sweep the boost law in the wide range
.include boost_law.inc

* read the steer at full boost from the replica steering pair in boostctl
* The pair shares its source, so a change of tail current divides as
* gm + gmb; the steer is the on side's share less the off side's.
let share_on = @n.xdut.xboostctl.xmqp.nsg13_hv_nmos[gm] + @n.xdut.xboostctl.xmqp.nsg13_hv_nmos[gmb]
let share_off = @n.xdut.xboostctl.xmqn.nsg13_hv_nmos[gm] + @n.xdut.xboostctl.xmqn.nsg13_hv_nmos[gmb]
let steer_pct = 100*(share_on - share_off)/(share_on + share_off)
echo steer_pct = $&steer_pct

* measure the narrow range
alter vrg dc = $&vsup
set peak_from = 250e3
set peak_to = 10e6
destroy all
ac dec 40 100k 100meg
.include plot_check.inc
.include peak.inc
echo peak_narrow_db = $peak_db

* repeat the wide range with the bridge held at +37.5 mV
alter vrg dc = 0
alter vsigp dc = 0.01875
alter vsign dc = 0.01875
set peak_from = 1e6
set peak_to = 40e6
destroy all
ac dec 40 100k 100meg
.include plot_check.inc
.include peak.inc
echo peak_wide_held_db = $peak_db
.endc
.end
