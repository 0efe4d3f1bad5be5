* biasgen block
.include ../../build/cells/biasgen.spice
.include ../../build/cells/gmcell.spice
.include bias.inc
.option method=gear reltol=1e-4 itl1=100 klu

* load it with a gmcell held at VCM
* A copy of VCM drives the inputs and outputs, so the output current never
* loads the bias cell. CTN comes from a bias search at each code that nulls
* the output CM current, as the node's CMFB would.
ECM CM 0 VCM 0 1
VINP INP CM dc 0 ac 0.5
EINN INN CM INP CM -1
VOUTP OUTP CM 0
VOUTN OUTN CM 0
VCTN CTN 0 0.8
VGM GVDD 0 {vdd}
XGM INP INN OUTP OUTN VBP CTN T1 T1B T2 T2B GVDD 0 gmcell

* start every slice as if it were on
.nodeset v(xgm.x0.gp)={vdd-0.6} v(xgm.x0.gm)={vdd-0.6} v(xgm.x0.sp)=2.2
.nodeset v(xgm.x0.gn)=0.8 v(xgm.x0.gnm)=0.8 v(xgm.x0.sn)=0.3
.nodeset v(xgm.xa.gp)={vdd-0.6} v(xgm.xa.gm)={vdd-0.6} v(xgm.xa.sp)=2.2
.nodeset v(xgm.xa.gn)=0.8 v(xgm.xa.gnm)=0.8 v(xgm.xa.sn)=0.3
.nodeset v(xgm.xb.gp)={vdd-0.6} v(xgm.xb.gm)={vdd-0.6} v(xgm.xb.sp)=2.2
.nodeset v(xgm.xb.gn)=0.8 v(xgm.xb.gnm)=0.8 v(xgm.xb.sn)=0.3
.nodeset v(xgm.xc.gp)={vdd-0.6} v(xgm.xc.gm)={vdd-0.6} v(xgm.xc.sp)=2.2
.nodeset v(xgm.xc.gn)=0.8 v(xgm.xc.gnm)=0.8 v(xgm.xc.sn)=0.3

.control
* stop on an operating point that does not converge directly
optran 1 0 0 0 0 0

* keep the results in the const plot, which every plot can see
setplot const
let gm_us = vector(8)
let bias_ua = vector(8)
let vcm_volts = vector(8)
let tail_mv = vector(8)
let code_now = 0
while code_now < 8

  * apply the code
  let trim_bit = code_now - 2*floor(code_now/2)
  let trim_volts = vsup*trim_bit
  alter vt0 dc = $&trim_volts
  let trim_bit = floor(code_now/2) - 2*floor(code_now/4)
  let trim_volts = vsup*trim_bit
  alter vt1 dc = $&trim_volts
  let trim_bit = floor(code_now/4)
  let trim_volts = vsup*trim_bit
  alter vt2 dc = $&trim_volts

  * null the load's output CM current
  * Each sweep starts at 0.8 V, where Newton converges at every corner.
  alter vctn dc = 0.8
  let ctn_null = 0
  dc vctn 0.8 0.55 -2m
  let common_current = i(voutp) + i(voutn)
  if vecmin(common_current) < 0
    if vecmax(common_current) > 0
      meas dc ctn_null when common_current=0
    end
  end
  if ctn_null = 0
    dc vctn 0.8 1.2 2m
    let common_current = i(voutp) + i(voutn)
    let ctn_null = 0
    if vecmin(common_current) < 0
      if vecmax(common_current) > 0
        meas dc ctn_null when common_current=0
      end
    end
  end
  if ctn_null = 0
    echo Error: no CTN level nulls the output CM current at code $&const.code_now
    quit
  end
  alter vctn dc = $&ctn_null

  * read the bias levels and currents
  set op_level = 0
  op
  let op_probe = v(outp)
  set op_level = $&op_probe
  if $op_level = 0
    echo Error: the operating point does not converge at code $&const.code_now
    quit
  end
  let const.bias_ua[const.code_now] = -1e6*i(vbias)
  let const.vcm_volts[const.code_now] = v(vcm)
  let tail_now = 1e3*(@n.xgm.x0.xmnt.nsg13_hv_nmos[vds] - @n.xgm.x0.xmnt.nsg13_hv_nmos[vdss])
  let const.tail_mv[const.code_now] = tail_now
  echo biasgen code $&const.code_now tail_mv $&tail_now

  * take the load's transconductance
  ac lin 1 100k 100k
  let gm_now = 1e6*real((i(voutp) - i(voutn))/(v(inp) - v(inn)))
  let const.gm_us[const.code_now] = gm_now
  let bias_now = const.bias_ua[const.code_now]
  let vcm_now = const.vcm_volts[const.code_now]
  echo biasgen code $&const.code_now gm_us $&gm_now vcm_v $&vcm_now bias_ua $&bias_now

  setplot const
  let code_now = code_now + 1
end

* compare each step with 1.106
setplot const
let steps = gm_us[1,7]/gm_us[0,6]
let step_error = 100*abs(steps/1.106 - 1)
let step_error_pct = vecmax(step_error)
let span = gm_us[7]/gm_us[0]
let gm0_ms = gm_us[0]/1000
let gm1_ms = gm_us[1]/1000
let gm2_ms = gm_us[2]/1000
let gm3_ms = gm_us[3]/1000
let gm4_ms = gm_us[4]/1000
let gm5_ms = gm_us[5]/1000
let gm6_ms = gm_us[6]/1000
let gm7_ms = gm_us[7]/1000
let vcm_v = vcm_volts[4]
let vcm_trim0_v = vcm_volts[5]
let supply_ua = bias_ua[4]
let supply_max_ua = vecmax(bias_ua)
let tail_margin_mv = vecmin(tail_mv)
print gm0_ms gm1_ms gm2_ms gm3_ms gm4_ms gm5_ms gm6_ms gm7_ms
print steps
print span step_error_pct vcm_v vcm_trim0_v supply_ua supply_max_ua tail_margin_mv
.endc
.end
