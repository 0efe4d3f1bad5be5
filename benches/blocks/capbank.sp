* capbank block
.include ../../build/cells/biasgen.spice
.include ../../build/cells/gmcell.spice
.include ../../build/cells/capbank.spice
.include bias.inc
.option method=gear reltol=1e-4 itl1=100
* KLU finds the matrix singular at a switch device's noise node in the DC
* sweep at three of the crossings, where the sparse solver runs.
.option sparse

* hold the neighbouring nodes at VCM
* Copies of VCM stand for VIN and V2, so no cell current loads the bias
* cell.
EVIN VIN 0 VCM 0 1
EV2 V2 0 VCM 0 1

* build node V1 as in the filter
* gm1, gmQ and gm2 drive V1, and gmQ and gm3 take it as input.
XGM1 VIN VIN V1P V1N VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
XGMQ V1N V1P V1P V1N VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
XGM2 V2 V2 V1P V1N VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
XGM3 V1P V1N V2 V2 VBP CTN T1 T1B T2 T2B AVDD 0 gmcell

* add the loads that are not drawn here
* XW is the wire estimate of filter.sp. XE stands for the Gilbert cell's
* input pair and the CMFB sense resistors, whose cells are being redrawn.
XWP V1P 0 cparasitic c=120f
XWN V1N 0 cparasitic c=120f
XEP V1P 0 cparasitic c=80f
XEN V1N 0 cparasitic c=80f

* hold the node's DC level
* The inductors hold V1 at VCM at DC and are open at the test frequencies.
* CTN comes from a bias search that nulls their CM current, in place of the
* node's CMFB.
ECM CM 0 VCM 0 1
LHP V1P CM 1e4
LHN V1N CM 1e4
VCTN CTN 0 0.8

* place the capbank in the wide range
VRANGE RANGE 0 0
XCAP V1P V1N V1P V1N VCM RANGE AVDD 0 capbank

* drive the node with a test current
IV1P 0 V1P dc 0 ac 0.5
IV1N 0 V1N dc 0 ac 0.5 180

* start every slice as if it were on
.nodeset v(xgm1.x0.gp)={vdd-0.6} v(xgm1.x0.gm)={vdd-0.6} v(xgm1.x0.sp)=2.2 v(xgm1.x0.gn)=0.8 v(xgm1.x0.gnm)=0.8 v(xgm1.x0.sn)=0.3
.nodeset v(xgm1.xa.gp)={vdd-0.6} v(xgm1.xa.gm)={vdd-0.6} v(xgm1.xa.sp)=2.2 v(xgm1.xa.gn)=0.8 v(xgm1.xa.gnm)=0.8 v(xgm1.xa.sn)=0.3
.nodeset v(xgm1.xb.gp)={vdd-0.6} v(xgm1.xb.gm)={vdd-0.6} v(xgm1.xb.sp)=2.2 v(xgm1.xb.gn)=0.8 v(xgm1.xb.gnm)=0.8 v(xgm1.xb.sn)=0.3
.nodeset v(xgm1.xc.gp)={vdd-0.6} v(xgm1.xc.gm)={vdd-0.6} v(xgm1.xc.sp)=2.2 v(xgm1.xc.gn)=0.8 v(xgm1.xc.gnm)=0.8 v(xgm1.xc.sn)=0.3
.nodeset v(xgmq.x0.gp)={vdd-0.6} v(xgmq.x0.gm)={vdd-0.6} v(xgmq.x0.sp)=2.2 v(xgmq.x0.gn)=0.8 v(xgmq.x0.gnm)=0.8 v(xgmq.x0.sn)=0.3
.nodeset v(xgmq.xa.gp)={vdd-0.6} v(xgmq.xa.gm)={vdd-0.6} v(xgmq.xa.sp)=2.2 v(xgmq.xa.gn)=0.8 v(xgmq.xa.gnm)=0.8 v(xgmq.xa.sn)=0.3
.nodeset v(xgmq.xb.gp)={vdd-0.6} v(xgmq.xb.gm)={vdd-0.6} v(xgmq.xb.sp)=2.2 v(xgmq.xb.gn)=0.8 v(xgmq.xb.gnm)=0.8 v(xgmq.xb.sn)=0.3
.nodeset v(xgmq.xc.gp)={vdd-0.6} v(xgmq.xc.gm)={vdd-0.6} v(xgmq.xc.sp)=2.2 v(xgmq.xc.gn)=0.8 v(xgmq.xc.gnm)=0.8 v(xgmq.xc.sn)=0.3
.nodeset v(xgm2.x0.gp)={vdd-0.6} v(xgm2.x0.gm)={vdd-0.6} v(xgm2.x0.sp)=2.2 v(xgm2.x0.gn)=0.8 v(xgm2.x0.gnm)=0.8 v(xgm2.x0.sn)=0.3
.nodeset v(xgm2.xa.gp)={vdd-0.6} v(xgm2.xa.gm)={vdd-0.6} v(xgm2.xa.sp)=2.2 v(xgm2.xa.gn)=0.8 v(xgm2.xa.gnm)=0.8 v(xgm2.xa.sn)=0.3
.nodeset v(xgm2.xb.gp)={vdd-0.6} v(xgm2.xb.gm)={vdd-0.6} v(xgm2.xb.sp)=2.2 v(xgm2.xb.gn)=0.8 v(xgm2.xb.gnm)=0.8 v(xgm2.xb.sn)=0.3
.nodeset v(xgm2.xc.gp)={vdd-0.6} v(xgm2.xc.gm)={vdd-0.6} v(xgm2.xc.sp)=2.2 v(xgm2.xc.gn)=0.8 v(xgm2.xc.gnm)=0.8 v(xgm2.xc.sn)=0.3
.nodeset v(xgm3.x0.gp)={vdd-0.6} v(xgm3.x0.gm)={vdd-0.6} v(xgm3.x0.sp)=2.2 v(xgm3.x0.gn)=0.8 v(xgm3.x0.gnm)=0.8 v(xgm3.x0.sn)=0.3
.nodeset v(xgm3.xa.gp)={vdd-0.6} v(xgm3.xa.gm)={vdd-0.6} v(xgm3.xa.sp)=2.2 v(xgm3.xa.gn)=0.8 v(xgm3.xa.gnm)=0.8 v(xgm3.xa.sn)=0.3
.nodeset v(xgm3.xb.gp)={vdd-0.6} v(xgm3.xb.gm)={vdd-0.6} v(xgm3.xb.sp)=2.2 v(xgm3.xb.gn)=0.8 v(xgm3.xb.gnm)=0.8 v(xgm3.xb.sn)=0.3
.nodeset v(xgm3.xc.gp)={vdd-0.6} v(xgm3.xc.gm)={vdd-0.6} v(xgm3.xc.sp)=2.2 v(xgm3.xc.gn)=0.8 v(xgm3.xc.gnm)=0.8 v(xgm3.xc.sn)=0.3

.control
* Newton, then gmin stepping; stop on an operating point that neither reaches
optran 1 1 0 0 0 0

* find the CTN level with no CM current in the holding inductors
let ctn_null = 0
dc vctn 0.8 0.55 -2m
let common_current = i(lhp) + i(lhn)
if vecmin(common_current) < 0
  if vecmax(common_current) > 0
    meas dc ctn_null when common_current=0
  end
end
if ctn_null = 0
  dc vctn 0.8 1.2 2m
  let common_current = i(lhp) + i(lhn)
  let ctn_null = 0
  if vecmin(common_current) < 0
    if vecmax(common_current) > 0
      meas dc ctn_null when common_current=0
    end
  end
end
if ctn_null = 0
  echo Error: no CTN level nulls the node's CM current
  quit
end
alter vctn dc = $&ctn_null

* take the wide range at 10 MHz
set op_level = 0
op
let op_probe = v(v1p)
set op_level = $&op_probe
if $op_level = 0
  echo Error: the wide-range operating point does not converge
  quit
end
ac lin 1 10meg 10meg
let c_wide_pf = 1e12*imag(1/(v(v1p) - v(v1n)))/(2*pi*10e6)
set c_wide = $&c_wide_pf

* take the narrow range at 2.5 MHz
alter vrange dc = $&vsup
set op_level = 0
op
let op_probe = v(v1p)
set op_level = $&op_probe
if $op_level = 0
  echo Error: the narrow-range operating point does not converge
  quit
end
let ron_ohm = 1/(@n.xcap.xmsnp.nsg13_hv_nmos[gds] + @n.xcap.xmspp.nsg13_hv_pmos[gds])
let nmos_share = @n.xcap.xmsnp.nsg13_hv_nmos[gds]*ron_ohm
let node_v = v(v1p)
print ron_ohm nmos_share node_v
ac lin 1 2.5meg 2.5meg
let c_narrow_pf = 1e12*imag(1/(v(v1p) - v(v1n)))/(2*pi*2.5e6)
let ratio = c_narrow_pf/$c_wide
let switch_phase_deg = 180/pi*ph(v(xcap.bp)/v(v1p))
let c_wide_pf = $c_wide
print c_wide_pf c_narrow_pf ratio switch_phase_deg
.endc
.end
