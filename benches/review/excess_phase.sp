* excess phase: gmcell transconductance and capbank switch
.include ../../build/cells/biasgen.spice
.include ../../build/cells/gmcell.spice
.include ../../build/cells/capbank.spice
.include ../blocks/bias.inc
.param code=0
.option method=gear reltol=1e-4 itl1=100 klu

* hold the cell's pins at VCM
* These sources stand for the filter nodes. CTN is set to the level that
* nulls the cell's output CM current, as its CMFB loop would.
ECM CM 0 VCM 0 1
VINP INP CM dc 0 ac 0.5
VINN INN CM dc 0 ac 0.5 180
VOUTP OUTP CM 0
VOUTN OUTN CM 0
VCTN CTN 0 0.8
XGM INP INN OUTP OUTN VBP CTN T1 T1B T2 T2B AVDD 0 gmcell

* capbank in the narrow range, P driven and N held
VRANGE RANGE 0 {vdd}
VCAPP CAPP CM dc 0 ac 1
VCAPN CAPN CM dc 0
XCAP CAPP CAPN CAPP CAPN VCM RANGE AVDD 0 capbank

* start every slice as if it were on
.nodeset v(xgm.x0.gp)={vdd-0.6} v(xgm.x0.gm)={vdd-0.6} v(xgm.x0.sp)=2.2 v(xgm.x0.gn)=0.8 v(xgm.x0.gnm)=0.8 v(xgm.x0.sn)=0.3
.nodeset v(xgm.xa.gp)={vdd-0.6} v(xgm.xa.gm)={vdd-0.6} v(xgm.xa.sp)=2.2 v(xgm.xa.gn)=0.8 v(xgm.xa.gnm)=0.8 v(xgm.xa.sn)=0.3
.nodeset v(xgm.xb.gp)={vdd-0.6} v(xgm.xb.gm)={vdd-0.6} v(xgm.xb.sp)=2.2 v(xgm.xb.gn)=0.8 v(xgm.xb.gnm)=0.8 v(xgm.xb.sn)=0.3
.nodeset v(xgm.xc.gp)={vdd-0.6} v(xgm.xc.gm)={vdd-0.6} v(xgm.xc.sp)=2.2 v(xgm.xc.gn)=0.8 v(xgm.xc.gnm)=0.8 v(xgm.xc.sn)=0.3

.control
* stop on an operating point that does not converge directly
optran 1 0 0 0 0 0
set phase_worst = 0
foreach trim_code 0 7

  * apply the code
  let trim_bit = $trim_code - 2*floor($trim_code/2)
  let trim_volts = vsup*trim_bit
  alter vt0 dc = $&trim_volts
  let trim_bit = floor($trim_code/2) - 2*floor($trim_code/4)
  let trim_volts = vsup*trim_bit
  alter vt1 dc = $&trim_volts
  let trim_bit = floor($trim_code/4)
  let trim_volts = vsup*trim_bit
  alter vt2 dc = $&trim_volts

  * find the CTN level with no output CM current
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
    echo Error: no CTN level nulls the output CM current at code $trim_code
    quit
  end
  alter vctn dc = $&ctn_null

  * compare the transconductance at 10 MHz with its low-frequency value
  ac dec 1 1k 10meg
  let transconductance = (i(voutp) - i(voutn))/(v(inp) - v(inn))
  let ratio = transconductance[4]/transconductance[0]
  let phase_deg = 180/pi*ph(ratio)
  let gm_us = 1e6*mag(transconductance[0])
  echo excess_phase code $trim_code gm_us $&gm_us phase_deg $&phase_deg
  set phase_$trim_code = $&phase_deg
  if abs(phase_deg) > abs($phase_worst)
    set phase_worst = $&phase_deg
  end
end
let gm_phase_code0_deg = $phase_0
let gm_phase_code7_deg = $phase_7
let gm_phase_worst_deg = $phase_worst
print gm_phase_code0_deg gm_phase_code7_deg gm_phase_worst_deg

* take the switch divider and the bank admittance at 2.5 MHz
ac lin 1 2.5meg 2.5meg
let switch_phase_deg = 180/pi*ph(v(xcap.bp)/v(capp))
let admittance = -i(vcapp)/v(capp)
let node_phase_error_deg = 90 - 180/pi*ph(admittance)
let node_pf = 1e12*imag(admittance)/(2*pi*2.5e6)
print switch_phase_deg node_phase_error_deg node_pf
.endc
.end
