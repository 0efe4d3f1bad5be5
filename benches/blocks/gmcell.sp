* gmcell block
.include ../../build/cells/biasgen.spice
.include ../../build/cells/boostctl.spice
.include ../../build/cells/gmcell.spice
.include ../../build/cells/cmfb.spice
.include ../../build/cells/capbank.spice
.include bias.inc
.option method=gear reltol=1e-4 itl1=400

* stand in for the preamp's bias diode
* RPRE drops about the diode's 1 V at 20 uA.
RPRE IBPRE AVDD 50k

* drive the input from VCMF through 1 kohm a side
RSP VCMF INPS 1k
RSN VCMF INNS 1k
VSIGP INP INPS dc 0 ac 0.5
VSIGN INNS INN dc 0 ac 0.5

* place the gmcell on its own supply
VGM GVDD 0 {vdd}
XGM INP INN OUTP OUTN VBP CTN T1 T1B T2 T2B GVDD 0 gmcell

* load it with a wide-range capbank and its CMFB
VRANGE RANGE 0 0
XCAP OUTP OUTN OUTP OUTN VCMF RANGE AVDD 0 capbank
XCMFB OUTP OUTN VCMF CTN CTP VBP AVDD 0 cmfb

* add a test current into the node, off for now
IOUTP 0 OUTP dc 0 ac 0
IOUTN 0 OUTN dc 0 ac 0

* start near the operating point
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(ctn)=0.77 v(xcmfb.sns)={vdd/2} v(xcmfb.ct)={vdd-0.7} v(xcmfb.xa)=0.75

.control

* drive the input
ac dec 1 100k 10meg
let gain = v(outp) - v(outn)
let input = v(inp) - v(inn)
set plot_input = $curplot

* drive the node with the input at rest
* Dividing the gain by this node impedance leaves the cell's
* transconductance with its own phase and none of the load's.
alter vsigp acmag = 0
alter vsign acmag = 0
alter ioutp acmag = 0.5
alter ioutn acmag = 0.5
alter ioutn acphase = 180
ac dec 1 100k 10meg
let impedance = v(outp) - v(outn)
let transconductance = {$plot_input}.gain/({$plot_input}.input*impedance)
let gm_ms = 1e3*real(transconductance[0])
let phase_excess_deg = 180/pi*ph(transconductance[2]/transconductance[0])
let node_pf = 1e12*imag(1/impedance[1])/(2*pi*1e6)
echo gmcell node_pf $&node_pf
print gm_ms phase_excess_deg

* read the supply current and the output CM
op
let supply_ua = -1e6*i(vgm)
print supply_ua
let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcmf))
echo gmcell cm_error_mv $&cm_error_mv ctn_v $&v(ctn)
.endc
.end
