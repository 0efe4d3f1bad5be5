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
ac dec 40 100k 100meg
let gain = vdb(outp,outn)
meas ac dc_wide_db find gain at=100k
meas ac top_wide_db max gain from=1meg to=40meg
let peak_wide_db = top_wide_db - dc_wide_db
let dc_shift_db = dc_wide_db - $dc_off
print peak_wide_db dc_shift_db
set peak_wide = $&peak_wide_db

* measure the narrow range
alter vrg dc = $&vsup
ac dec 40 100k 100meg
let gain = vdb(outp,outn)
meas ac dc_narrow_db find gain at=100k
meas ac top_narrow_db max gain from=250k to=10meg
let peak_narrow_db = top_narrow_db - dc_narrow_db
print peak_narrow_db

* repeat the wide range with the bridge held at +37.5 mV
alter vrg dc = 0
alter vsigp dc = 0.01875
alter vsign dc = 0.01875
ac dec 40 100k 100meg
let gain = vdb(outp,outn)
meas ac dc_held_db find gain at=100k
meas ac top_held_db max gain from=1meg to=40meg
let peak_wide_held_db = top_held_db - dc_held_db
print peak_wide_held_db
.endc
.end
