* boost: peak gain above DC gain at full boost, both ranges
.include cells.inc
.include channel.inc
.option method=gear reltol=1e-4 itl1=400

.control
.include trim_search.inc

* take the DC gain at 0 dB boost for the boost-law check
ac dec 40 100k 100meg
let gain = vdb(outp,outn)
meas ac dc_off_db find gain at=100k
set dc_off = $&dc_off_db

* set BOOST to 15
* BOOST moves through its parameter and a reset, so that the nodesets
* follow it; an operating point after a plain alter starts from the
* nodesets of BOOST 0 and does not converge.
alterparam bst = 15
reset

* measure the wide range
alter vrg dc = 0
set peak_low = 100e3
set peak_from = 1e6
set peak_to = 40e6
ac dec 40 100k 100meg
.include peak.inc
let peak_wide_db = $peak_db
let dc_shift_db = $peak_base_db - $dc_off
print peak_wide_db dc_shift_db

* measure the narrow range
alter vrg dc = $&vsup
set peak_from = 250e3
set peak_to = 10e6
ac dec 40 100k 100meg
.include peak.inc
let peak_narrow_db = $peak_db
print peak_narrow_db

* repeat the wide range with the bridge held at +37.5 mV
alter vrg dc = 0
alter vsigp dc = 0.01875
alter vsign dc = 0.01875
set peak_from = 1e6
set peak_to = 40e6
ac dec 40 100k 100meg
.include peak.inc
let peak_wide_held_db = $peak_db
print peak_wide_held_db
.endc
.end
