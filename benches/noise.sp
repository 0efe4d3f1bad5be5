* noise: input-referred and integrated output noise, wide range, 0 dB boost
.include cells.inc
.include channel.inc
.option method=gear reltol=1e-4 itl1=100
* ngspice runs noise only on its sparse solver
.option sparse

.control
.include trim_search.inc

* integrate the output noise from 1 kHz to 20 MHz
destroy all
noise v(outp,outn) vsigp dec 20 1k 20meg 1
.include plot_check.inc
let vout_uv = 1e6*onoise_total
print vout_uv

* take the input-referred density at 1 MHz from the bridge's differential source
destroy all
noise v(outp,outn) vsigp lin 1 1meg 1meg
.include plot_check.inc
let vn_in_nv = 1e9*inoise_spectrum
print vn_in_nv
.endc
.end
