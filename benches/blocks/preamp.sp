* preamp block
.include ../../build/cells/biasgen.spice
.include ../../build/cells/boostctl.spice
.include ../../build/cells/preamp.spice
.include ../../build/cells/gmcell.spice
.include ../../build/cells/gilbert.spice
.include bias.inc
.option method=gear reltol=1e-4 itl1=400

* drive the bridge: four 2 kohm arms from 1.2 V, signal as series sources
VEX EXC 0 1.2
RA1 EXC BP 2k
RA2 BP 0 2k
RA3 EXC BN 2k
RA4 BN 0 2k
VSIGP INP BP dc 0 ac 0.5
VSIGN BN INN dc 0 ac 0.5

* place the preamp on its own supply
VPRE PVDD 0 {vdd}
XPRE INP INN VINP VINN IBPRE PVDD 0 preamp

* load it with gm1 and the first Gilbert cell
* Sources hold the load cells' outputs at AVDD/2, and CTN and CTP at the
* levels their CMFB loops set in the channel.
VHOLD CM 0 {vdd/2}
VG1P G1P CM 0
VG1N G1N CM 0
VB0P B0P CM 0
VB0N B0N CM 0
VCTN CTN 0 0.77
VCTP CTP 0 {vdd-1.1}
XGM1 VINP VINN G1P G1N VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
XBOOST0 VINN VINP B0P B0N VCP VCN VBN VBPG CTP T1 T1B T2 T2B AVDD 0 gilbert

* add the channel's wire estimates
XWINP VINP 0 cparasitic c=80f
XWINN VINN 0 cparasitic c=80f

* start near the operating point
.nodeset v(vinp)=1.1 v(vinn)=1.1 v(ibpre)={vdd-1} v(xpre.tail)={vdd-1.22} v(xpre.s1)=1.82 v(xpre.s2)=1.82
.nodeset v(xpre.cmo)=0.8 v(xpre.ret)=0.25 v(xpre.sns)=1.1 v(xpre.na)=0.8 v(xpre.ct)={vdd-0.93}
.nodeset v(xpre.bld)=1.5 v(xpre.ref)=1.1 v(xpre.refd)=0.9

.control

* sweep the gain
ac dec 20 10k 10g
let gain = vdb(vinp, vinn)
meas ac gain_db find gain at=1meg > /dev/null
let gain_corner = gain_db - 3
meas ac corner_hz when gain=$&gain_corner fall=1 > /dev/null
let bandwidth_mhz = corner_hz/1e6
print gain_db bandwidth_mhz

* read the levels and the supply current
op
let out_cm_v = (v(vinp) + v(vinn))/2
let supply_ma = -1e3*i(vpre)
print out_cm_v supply_ma

* compare the output CM with gm1's NMOS gate-source voltage
let cm_target_v = @n.xgm1.xmn1.nsg13_hv_nmos[vgs] + 0.2
let input_cm_v = (v(inp) + v(inn))/2
echo preamp out_cm_target_v $&cm_target_v input_cm_v $&input_cm_v
.endc
.end
