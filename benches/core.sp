* core: the drawn filter alone, peak at full boost in the wide range
.include cells.inc
.include core.inc
.option method=gear reltol=1e-4 itl1=100
* On KLU, Newton and its gmin step found no operating point of the core
* alone at tt, code 3; the sparse solver finds it.
.option sparse

.control
.include trim_search.inc

* set full boost, keeping the chosen code
alterparam bst = 15
reset
alter vrg dc = 0

* measure the peak above the DC gain
set peak_low = 100e3
set peak_from = 1e6
set peak_to = 40e6
destroy all
ac dec 40 100k 100meg
.include plot_check.inc
.include peak.inc
echo peak_wide_db = $peak_db
echo core_dc_gain_db = $peak_base_db
.endc
.end
