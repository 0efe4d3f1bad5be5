* boost law: a second-order stand-in whose peak and gain follow BOOST
* A gain of 4 times 10^(shift_db*bst/300) drives a series RLC low pass at
* 5 MHz whose Q is 1 + 0.2*bst, so the peak rises with every code from
* 1.25 dB at BOOST 0 to 12.07 dB at BOOST 15 and the DC gain moves by
* shift_db. At the code drop_at, Q falls back to that of two codes below,
* and at flat_at it equals the code below. The peaks reach the bench as
* six-digit strings, so a flat step also needs shift_db=0 to give the same
* number twice.
.param bst=0 shift_db=-2.2 drop_at=-1 flat_at=-1
.param step={bst == drop_at ? bst - 2 : (bst == flat_at ? bst - 1 : bst)}
.param quality={1 + 0.2*step}
VIN IN 0 dc 0 ac 1
EGAIN DRIVE 0 IN 0 {4*pwr(10, shift_db*bst/300)}
R1 DRIVE MID {2*3.14159265*5e6*1.59155e-6/quality}
L1 MID OUTP 1.59155u
C1 OUTP 0 636.62p
VON OUTN 0 0
VRG RG 0 0
RRG RG 0 1k

.control
.include ../../benches/boost_law.inc
.endc
.end
