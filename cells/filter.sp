* filter core
.subckt filter VINP VINN OUTP OUTN VCP VCN VBP VBN T1 T1B T2 T2B RANGE VCM AVDD AVSS

* biquad: V1 bandpass, V2 lowpass
Xgm1 VINP VINN V1P V1N VBP CTN1 T1 T1B T2 T2B AVDD AVSS gmcell
XgmQ V1N V1P V1P V1N VBP CTN1 T1 T1B T2 T2B AVDD AVSS gmcell
Xgm2 V2N V2P V1P V1N VBP CTN1 T1 T1B T2 T2B AVDD AVSS gmcell
Xgm3 V1P V1N V2P V2N VBP CTN2 T1 T1B T2 T2B AVDD AVSS gmcell

* real pole at the output
Xgm4 V2P V2N OUTP OUTN VBP CTN3 T1 T1B T2 T2B AVDD AVSS gmcell
Xgm5 OUTN OUTP OUTP OUTN VBP CTN3 T1 T1B T2 T2B AVDD AVSS gmcell

* boost: k (V1 + V2 - Vin) into the output node
* The Vin and V2 cells are cross-wired, VINP against V2P and V2N against
* VINN, so each sees (v2 - vin)/2. That difference is near zero at DC, so a
* bridge offset never reaches their input pairs, and their weights on Vin
* and V2 are equal by construction.
Xboost0 V2P VINP OUTP OUTN VCP VCN VBN CTP3 T1 T1B T2 T2B AVDD AVSS gilbert
Xboost1 V1P V1N OUTP OUTN VCP VCN VBN CTP3 T1 T1B T2 T2B AVDD AVSS gilbert
Xboost2 VINN V2N OUTP OUTN VCP VCN VBN CTP3 T1 T1B T2 T2B AVDD AVSS gilbert

* common-mode loops
Xcmfb1 V1P V1N VCM CTN1 CTP1 VBP AVDD AVSS cmfb
Xcmfb2 V2P V2N VCM CTN2 CTP2 VBP AVDD AVSS cmfb
Xcmfb3 OUTP OUTN VCM CTN3 CTP3 VBP AVDD AVSS cmfb

* integrating capacitors
Xcap1 V1P V1N V1P V1N VCM RANGE AVDD AVSS capbank
Xcap2 V2P V2N V2P V2N VCM RANGE AVDD AVSS capbank
Xcap3 OUTP OUTN AVSS AVSS VCM RANGE AVDD AVSS capbank

.ends filter
