* gmcell block
.include ../../build/cells/biasgen.spice
.include ../../build/cells/gmcell.spice
.include bias.inc
.option method=gear reltol=1e-4 itl1=100 klu

* hold the cell's pins at VCM
* A copy of VCM drives the inputs and outputs, so the output current never
* loads the bias cell. With the outputs held, CTN comes from a bias search
* that nulls the output CM current, as the node's CMFB would.
ECM CM 0 VCM 0 1
VINP INP CM dc 0 ac 0.5
EINN INN CM INP CM -1
VOUTP OUTP CM 0
VOUTN OUTN CM 0
VCTN CTN 0 0.8

* place the gmcell on its own supply
VGM GVDD 0 {vdd}
XGM INP INN OUTP OUTN VBP CTN T1 T1B T2 T2B GVDD 0 gmcell

* start every slice near its enabled levels
* GP and GM start between VBP and AVDD, where both an enabled and an
* idle slice can reach their levels. Without these guesses Newton fails
* at the cold corners.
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

* find the CTN level with no output CM current
* Each sweep starts at 0.8 V, where Newton converges at every corner, and
* runs away from it. The null lies below 0.8 V at most corners.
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
  echo Error: no CTN level nulls the output CM current
  quit
end
set ctn_volts = $&ctn_null
alter vctn dc = $ctn_volts

* read the operating point
set op_level = 0
op
let op_probe = v(outp)
set op_level = $&op_probe
if $op_level = 0
  echo Error: the operating point does not converge
  quit
end
let supply_ua = -1e6*i(vgm)
let vcm_v = v(vcm)
let ctn_v = v(ctn)
print supply_ua vcm_v ctn_v

* check the headroom of every conducting pair and tail device
* The margin is Vds - Vdsat less the 100 mV kept for swing, so it must not
* be negative. Idle slices carry no current and are skipped.
let margin_least = 10
foreach slice x0 xa xb xc
  foreach device xmp1 xmp2 xmpt
    let current = @n.xgm.{$slice}.{$device}.nsg13_hv_pmos[ids]
    if abs(current) > 1e-6
      let margin = abs(@n.xgm.{$slice}.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xgm.{$slice}.{$device}.nsg13_hv_pmos[vdss])
      echo gmcell headroom $slice $device $&margin
      if margin < margin_least
        let margin_least = margin
      end
    end
  end
  foreach device xmn1 xmn2 xmnt
    let current = @n.xgm.{$slice}.{$device}.nsg13_hv_nmos[ids]
    if abs(current) > 1e-6
      let margin = abs(@n.xgm.{$slice}.{$device}.nsg13_hv_nmos[vds]) - abs(@n.xgm.{$slice}.{$device}.nsg13_hv_nmos[vdss])
      echo gmcell headroom $slice $device $&margin
      if margin < margin_least
        let margin_least = margin
      end
    end
  end
end
let margin_min_mv = 1000*margin_least - 100
print margin_min_mv

* compare the transconductance at 10 MHz with its low-frequency value
ac dec 1 1k 10meg
let transconductance = (i(voutp) - i(voutn))/(v(inp) - v(inn))
let gm_ms = 1e3*real(transconductance[0])
let phase_excess_deg = 180/pi*ph(transconductance[4]/transconductance[0])
print gm_ms phase_excess_deg
set gm_value = $&gm_ms

* drive the outputs with the inputs at rest
* The conductance seen at the held outputs is what the cell adds to a node.
alter vinp acmag = 0
alter voutp acmag = 0.5
alter voutn acmag = 0.5
alter voutn acphase = 180
ac lin 1 1k 1k
let output_conductance = -(i(voutp) - i(voutn))/(v(outp) - v(outn))
let gout_pct = 100*real(output_conductance)/($gm_value*1e-3)
print gout_pct

* take the input range for the model
* A tanh of the input, I = Imax tanh(vd/vl), has the slope Imax/vl at
* rest, so vl = Imax/Gm with Imax where the current has levelled off; the
* sweep runs to 1.2 V apart, and range_flat_pct is the slope there against
* the slope at rest.
alter voutp acmag = 0
alter voutn acmag = 0
dc vinp 0 0.6 0.01
let range_current = i(voutp) - i(voutn)
let range_rest = abs(range_current[1] - range_current[0])
let range_end = abs(range_current[60] - range_current[59])
let gm_range_v = abs(range_current[60] - range_current[0])*0.02/range_rest
let range_flat_pct = 100*range_end/range_rest
print gm_range_v range_flat_pct
.endc
.end
