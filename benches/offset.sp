* offset: differential output with the bridge balanced
.include cells.inc
.include channel.inc
.option method=gear reltol=1e-4 itl1=100 klu

.control
.include trim_search.inc

* read the output at rest, wide range, BOOST 0
alter vrg dc = 0
destroy all
op
.include plot_check.inc
let offset_mv = (v(outp) - v(outn))*1000
print offset_mv
echo trim_code = $trim_best
.endc
.end
