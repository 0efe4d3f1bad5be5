* capbank block
.include ../../build/cells/biasgen.spice
.include ../../build/cells/boostctl.spice
.include ../../build/cells/gmcell.spice
.include ../../build/cells/gilbert.spice
.include ../../build/cells/cmfb.spice
.include ../../build/cells/capbank.spice
.include bias.inc
.param preamp_cm=1.11
.option method=gear reltol=1e-4 itl1=400

* stand in for the preamp's bias diode
* RPRE drops about the diode's 1 V at 20 uA.
RPRE IBPRE AVDD 50k

* hold the neighbouring nodes
* Sources hold VIN at the preamp's output CM, V2 and the Gilbert cell's
* outputs at AVDD/2, and CTN2 and CTP at the levels their CMFB loops set
* in the channel.
VIN VINP 0 {preamp_cm}
VINN VINN VINP 0
VHOLD CM 0 {vdd/2}
VV2P V2P CM 0
VV2N V2N CM 0
VB1P B1P CM 0
VB1N B1N CM 0
VCTN2 CTN2 0 0.77
VCTP CTP 0 {vdd-1.1}

* build node V1 as in the filter
XGM1 VINP VINN V1P V1N VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
XGMQ V1N V1P V1P V1N VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
XGM2 V2N V2P V1P V1N VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
XGM3 V1P V1N V2P V2N VBP CTN2 T1 T1B T2 T2B AVDD 0 gmcell
XBOOST1 V1P V1N B1P B1N VCP VCN VBN VBPG CTP T1 T1B T2 T2B AVDD 0 gilbert
XCMFB V1P V1N VCMF CTN CTP1 VBP AVDD 0 cmfb
XWV1P V1P 0 cparasitic c=120f
XWV1N V1N 0 cparasitic c=120f

* place the capbank in the wide range
VRANGE RANGE 0 0
XCAP V1P V1N V1P V1N VCMF RANGE AVDD 0 capbank

* drive the node with a test current
IV1P 0 V1P dc 0 ac 0.5
IV1N 0 V1N dc 0 ac 0.5 180

* start near the operating point
.nodeset v(v1p)={vdd/2} v(v1n)={vdd/2} v(ctn)=0.77 v(xcmfb.sns)={vdd/2} v(xcmfb.ct)={vdd-0.7} v(xcmfb.xa)=0.75

.control

* take the wide range at 10 MHz
ac lin 1 10meg 10meg
let admittance = 1/(v(v1p) - v(v1n))
let c_wide_pf = 1e12*imag(admittance)/(2*pi*10e6)
set plot_wide = $curplot

* take the narrow range at 2.5 MHz
alter vrange dc = $&vsup
ac lin 1 2.5meg 2.5meg
let admittance = 1/(v(v1p) - v(v1n))
let c_narrow_pf = 1e12*imag(admittance)/(2*pi*2.5e6)
let ratio = c_narrow_pf/{$plot_wide}.c_wide_pf
let switch_phase_deg = 180/pi*ph(v(xcap.bp)/v(v1p))
let c_wide_pf = {$plot_wide}.c_wide_pf
print c_wide_pf c_narrow_pf ratio switch_phase_deg
.endc
.end
