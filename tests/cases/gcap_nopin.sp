* gcap: the switched stand-in without its VINN source
* Each pin has a base capacitor and one more that a conductance set by VB0
* joins at BOOST 15 (1 kS against 1e-15 S at BOOST 0). At 10 MHz the sweep
* reads, BOOST 15 against 0:
*   INP   100 fF + 2 fF at code 0, + cinp7 at code 7
*   INN   100 fF + cinn0 at code 0, + 3 fF at code 7
*   OUTP  200 fF + 10 fF at either code
* so the input change is the worse of the pins' and codes' and the output
* change 5 %.
.param code=0 cinp7=1f cinn0=1f
.csparam vsup={vdd}
VINP INP 0 dc 0 ac 0
VOUTP OUTP 0 dc 0 ac 0
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
VB3 B3 0 0
CP INP 0 100f
BP INP XP I=v(INP,XP)*(v(b0) > 1 ? 1e3 : 1e-15)
CXP XP 0 {code < 3.5 ? 2f : cinp7}
CN INN 0 100f
RN INN 0 1meg
BN INN XN I=v(INN,XN)*(v(b0) > 1 ? 1e3 : 1e-15)
CXN XN 0 {code < 3.5 ? cinn0 : 3f}
CO OUTP 0 200f
BO OUTP XO I=v(OUTP,XO)*(v(b0) > 1 ? 1e3 : 1e-15)
CXO XO 0 10f

.control
.include ../../benches/gcap_sweep.inc
.endc
.end
