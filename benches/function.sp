* function: 1 MHz passband gain from the bridge
.include cells.inc
.include channel.inc
.param amp1=20m f1=1meg
.option method=gear reltol=1e-4 itl1=100 klu

.control
.include trim_search.inc

* run a 1 MHz tone of 20 mVpp through the bridge
destroy all
tran 5n 5u
.include plot_check.inc
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
meas tran out_pp pp vout from=3u to=5u
meas tran in_pp pp vin from=3u to=5u
let gain_db = db(out_pp/in_pp)
print gain_db
echo trim_code = $trim_best
.endc
.end
