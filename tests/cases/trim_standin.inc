* first-order stand-in with known corners
* The wide corner is exact at code wbest and the narrow one at code nbest,
* each moving by 1.106 a code, so the least worse error is known.
.param code=0 wbest=3 nbest=5 fwide=10meg fnarrow=2.5meg
.csparam vsup={vdd}

* pins that the search moves
VT0 T0 0 {vdd*(code-2*floor(code/2))}
VT1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 T2 0 {vdd*floor(code/4)}
VRG RG 0 0

* low pass whose corner follows the pins
VIN IN 0 dc 1 ac 1
BG 0 OUTP I = 6.2831853e-12*(V(RG) > {vdd/2} ? {fnarrow}*pow(1.106, (V(T0) + 2*V(T1) + 4*V(T2))/{vdd} - {nbest}) : {fwide}*pow(1.106, (V(T0) + 2*V(T1) + 4*V(T2))/{vdd} - {wbest}))*(V(IN) - V(OUTP))
CO OUTP 0 1p
VON OUTN 0 0
