* model noise: the preamp's and the whole channel's input noise at 1 MHz
.include ../cells.inc
.include ../channel.inc
.option method=gear reltol=1e-4 itl1=100
* ngspice runs noise only on its sparse solver
.option sparse
* With the default partial pivoting, sparse Newton found no operating point
* at ff_cold, code 3, where KLU found one; a larger pivot threshold finds it.
.option pivrel=1e-2

.control
* the trim code comes in as the parameter code, wide range, BOOST 0
optran 1 1 0 0 0 0

* referred to the bridge: at the preamp output, then at the channel output
destroy all
noise v(xdut.vinp,xdut.vinn) vsigp lin 1 1meg 1meg
.include ../plot_check.inc
let noise_pre = inoise_spectrum
echo noise_pre_v = $&noise_pre
destroy all
noise v(outp,outn) vsigp lin 1 1meg 1meg
.include ../plot_check.inc
let noise_all = inoise_spectrum
echo noise_all_v = $&noise_all

* the preamp's gain at 1 MHz, to refer the filter's part to its input
destroy all
ac lin 1 1meg 1meg
.include ../plot_check.inc
let noise_gain = mag(v(xdut.vinp,xdut.vinn)/(v(inp)-v(inn)))
echo noise_pre_gain = $&noise_gain
.endc
.end
