* boostctl block
.include ../../build/cells/biasgen.spice
.include ../../build/cells/boostctl.spice
.include ../../build/cells/gilbert.spice
.include bias.inc
.option method=gear reltol=1e-4 itl1=400

* stand in for the preamp's bias diode
* RPRE drops about the diode's 1 V at 20 uA.
RPRE IBPRE AVDD 50k

* load it with a Gilbert cell at the filter levels
* Sources hold the inputs and outputs at AVDD/2 and CTP at the level its
* CMFB loop sets in the channel.
VHOLD CM 0 {vdd/2}
VINP INP CM 0
VINN INN CM 0
VOUTP OUTP CM 0
VOUTN OUTN CM 0
VCTP CTP 0 {vdd-1.1}
XG INP INN OUTP OUTN VCP VCN VBN VBPG CTP T1 T1B T2 T2B AVDD 0 gilbert

.control

* keep the results in the const plot, which every plot can see
setplot const
let vc_mv = vector(16)
foreach setting 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

  * apply the code
  let boost_bit = $setting - 2*floor($setting/2)
  let boost_volts = vsup*boost_bit
  alter vb0 dc = $&boost_volts
  let boost_bit = floor($setting/2) - 2*floor($setting/4)
  let boost_volts = vsup*boost_bit
  alter vb1 dc = $&boost_volts
  let boost_bit = floor($setting/4) - 2*floor($setting/8)
  let boost_volts = vsup*boost_bit
  alter vb2 dc = $&boost_volts
  let boost_bit = floor($setting/8)
  let boost_volts = vsup*boost_bit
  alter vb3 dc = $&boost_volts

  * read the steering levels
  op
  let vc_now = 1000*(v(vcp) - v(vcn))
  let vc_mv[$setting] = vc_now
  let steer_now = (v(vcp) + v(vcn))/2
  echo boostctl boost $setting vc_mv $&vc_now vsteer_v $&steer_now
end

* check the Gilbert input pair at full steer
let margin_mv = 1000*(@n.xg.xmi1.nsg13_hv_nmos[vds] - @n.xg.xmi1.nsg13_hv_nmos[vdss])
let steer_on_ua = 1e6*@n.xg.xms1.nsg13_hv_nmos[ids]
let steer_off_ua = 1e6*@n.xg.xms2.nsg13_hv_nmos[ids]
echo boostctl full steer input margin_mv $&margin_mv steering_ua $&steer_on_ua $&steer_off_ua

* read the DAC bit currents at full code
foreach device xd0 xd1 xd2 xd3
  let bit_ua = 1e6*@n.xctl.{$device}.nsg13_hv_nmos[ids]
  echo boostctl bit $device ids_ua $&bit_ua
end

* compare the codes with a straight line
let linearity_error = abs(vc_mv - vc_mv[0] - (vc_mv[15] - vc_mv[0])*vector(16)/15)
let linearity_error_lsb = vecmax(linearity_error)/((vc_mv[15] - vc_mv[0])/15)
echo boostctl linearity_error_lsb $&linearity_error_lsb

* collect the figures
let vc_full_mv = vc_mv[15]
let vc_lsb_mv = vc_mv[1] - vc_mv[0]
let vsteer_v = steer_now
let supply_ua = -1e6*i(vboost)
print vc_full_mv vc_lsb_mv vsteer_v supply_ua
.endc
.end
