* noise: input-referred and integrated output noise, wide range, 0 dB boost
.include cells.inc
.include channel.inc
.option method=gear reltol=1e-4 itl1=100
* ngspice runs noise only on its sparse solver
.option sparse
* With the default partial pivoting, sparse Newton found no operating point
* at ff_cold, code 3, where KLU found one; a larger pivot threshold finds it.
.option pivrel=1e-2

.control
.include trim_search.inc

* integrate the output noise from 1 kHz to 20 MHz and take the
* input-referred density at 1 MHz from the bridge's differential source
set noise_source = vsigp
set noise_from = 1k
set noise_to = 20meg
set noise_at = 1meg
.include noise_measure.inc
.endc
.end
