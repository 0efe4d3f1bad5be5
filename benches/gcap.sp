* gcap: Gilbert input and output capacitance at BOOST 0 and 15, TRIM 0 and 7
.include cells.inc
.param code=4
.param vcm={vdd > 3.45 ? 1.2 : (vdd < 3.15 ? 1.46 : 1.35)}
.param itrim={10u*(1 + 0.2*(code - 2*floor(code/2)))}
.csparam vsup={vdd}
.option method=gear reltol=1e-4 itl1=100 klu

* set up the supply
VDD AVDD 0 {vdd}

* make the stand-in bias
* biasgen and cmfb are left out on purpose: I_T into the biasgen diode size,
* 12 uA when TRIM0 is set, the CMFB3 up-current into the cmfb diode size,
* and VCM from a source.
IT AVDD VBN {itrim}
XDN VBN VBN 0 0 sg13_hv_nmos w=8.33u l=1u ng=1
ICT CTP 0 4u
XDP CTP CTP AVDD AVDD sg13_hv_pmos w=3u l=1u ng=1
VCMS VCM 0 {vcm}

* hold the trim and boost pins
VT1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT1B T1B 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
VT2 T2 0 {vdd*floor(code/4)}
VT2B T2B 0 {vdd*(1-floor(code/4))}
VB0 BOOST0 0 0
VB1 BOOST1 0 0
VB2 BOOST2 0 0
VB3 BOOST3 0 0
XCTL BOOST0 BOOST1 BOOST2 BOOST3 VCM VBN VCP VCN AVDD 0 boostctl

* hold the Gilbert cell at its filter levels
VINP INP 0 dc {vcm} ac 0
VINN INN 0 dc {vcm} ac 0
VOUTP OUTP 0 dc {vcm} ac 0
VOUTN OUTN 0 dc {vcm} ac 0
XG INP INN OUTP OUTN VCP VCN VBN CTP T1 T1B T2 T2B AVDD 0 gilbert

* start the bias nodes near their levels
.nodeset v(vbn)=0.8 v(ctp)={vdd-1.2} v(vcp)={vdd/2} v(vcn)={vdd/2}

.control
.include gcap_sweep.inc
.endc
.end
