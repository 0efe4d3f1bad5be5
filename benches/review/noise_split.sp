* noise split: input noise at 1 MHz by block
.include ../cells.inc
.include ../channel.inc
.param search=1
.csparam trim_searched={search}
.csparam trim_given={code}
.option method=gear reltol=1e-4 itl1=100
* ngspice runs noise only on its sparse solver
.option sparse
* With the default partial pivoting, sparse Newton found no operating point
* at ff_cold, code 3, where KLU found one; a larger pivot threshold finds it.
.option pivrel=1e-2

.control

* find the trim code, or take the one given with search=0
if trim_searched > 0
.include ../trim_search.inc
else
  optran 1 1 0 0 0 0
  set trim_best = $&trim_given
  echo trim given code $trim_best
end


* take the gain from the bridge's differential input at 1 MHz
destroy all
ac lin 1 1meg 1meg
.include ../plot_check.inc
let gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
let preamp_gain = mag(v(xdut.vinp) - v(xdut.vinn))/mag(v(inp) - v(inn))
set channel_gain = $&gain
set preamp_gain = $&preamp_gain

* run the noise with each device's contribution
* The spectrum plot, which holds the contributions, is the current one after
* the analysis; the integrated plot sits beside it.
noise v(outp,outn) vsigp lin 1 1meg 1meg 1
let channel_gain = $channel_gain
let preamp_gain = $preamp_gain
let split_out_nv = 1e9*onoise_spectrum
let split_vn_in_nv = split_out_nv/channel_gain
let ngspice_in_nv = 1e9*inoise_spectrum
print channel_gain preamp_gain split_out_nv split_vn_in_nv ngspice_in_nv

* dump the plot for the grouping script
print all > noise1.txt
.endc
.end
