* peak: a second-order stand-in with a known peak
* A gain of 4 (12.04 dB) drives a series RLC low pass, which with Q = 2
* peaks Q/sqrt(1 - 1/(4 Q^2)) above its DC gain, 6.30 dB, near f0 = 5 MHz.
* A measure that forgets to take off the DC gain reads 18.34 dB.
.param quality=2 peak_low=100e3 peak_from=1e6 peak_to=40e6
VIN IN 0 dc 0 ac 1
EGAIN DRIVE 0 IN 0 4
R1 DRIVE MID {2*3.14159265*5e6*1.59155e-6/quality}
L1 MID OUTP 1.59155u
C1 OUTP 0 636.62p
VON OUTN 0 0
.csparam peak_low={peak_low}
.csparam peak_from={peak_from}
.csparam peak_to={peak_to}

.control
let low_value = peak_low
set peak_low = $&low_value
let from_value = peak_from
set peak_from = $&from_value
let to_value = peak_to
set peak_to = $&to_value
ac dec 40 100k 100meg
.include ../../benches/peak.inc
echo peak_found_db = $peak_db
echo base_found_db = $peak_base_db
.endc
.end
