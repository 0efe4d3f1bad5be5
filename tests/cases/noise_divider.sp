* noise: a stand-in with known thermal noise
* VSIG drives a divider of two resistors of r each, and a gain of 4 takes
* the middle to OUTP. The divider's noise at the middle is
* sqrt(4kT r/2), 2.878 nV/rtHz for r = 1 kohm at 27 C, so the output holds
* 11.51 nV/rtHz, 51.5 uVrms from 1 kHz to 20 MHz, and the input, with a
* gain of 2 from VSIG, 5.756 nV/rtHz.
.param r=1k
VSIG IN 0 dc 0 ac 1
R1 IN MID {r}
R2 MID 0 {r}
EOUT OUTP 0 MID 0 4
VOUTN OUTN 0 0

.control
set noise_source = vsig
set noise_from = 1k
set noise_to = 20meg
set noise_at = 1meg
.include ../../benches/noise_measure.inc
.endc
.end
