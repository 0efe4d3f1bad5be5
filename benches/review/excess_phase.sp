* excess phase: gmcell transconductance and capbank switch
.include ../cells.inc
.param code=0
.csparam vsup={vdd}
.option method=gear reltol=1e-4 itl1=400

* supply and bias from the channel's own bias cell
VDD AVDD 0 {vdd}
IREF 0 IRIN 10u
RIREF IRIN 0 100meg
RIRS IRIN IREF 1k
VT0 TRIM0 0 {vdd*(code-2*floor(code/2))}
VT1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 TRIM2 0 {vdd*floor(code/4)}
* RPRE feeds the preamp bias branch in place of the preamp's PMOS diode.
RPRE IBPRE AVDD 100k
XBIAS IREF TRIM0 TRIM1 TRIM2 T1 T1B T2 T2B VBP VBN VBPG IBPRE VCMF AVDD 0 biasgen

* block pins held at VCMF = AVDD/2
* These sources stand for the filter nodes. CTN is set to the level that
* nulls the cell's output CM current, as its CMFB loop would.
VHOLD CM 0 {vdd/2}
VINP INP CM dc 0 ac 0.5
VINN INN CM dc 0 ac 0.5 180
VOUTP OUTP CM 0
VOUTN OUTN CM 0
VCTN CTN 0 0.77
XGM INP INN OUTP OUTN VBP CTN T1 T1B T2 T2B AVDD 0 gmcell

* capbank in the narrow range, P driven and N held
VRANGE RANGE 0 {vdd}
VCAPP CAPP CM dc 0 ac 1
VCAPN CAPN CM dc 0
XCAP CAPP CAPN CAPP CAPN CM RANGE AVDD 0 capbank

.control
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
  dc vctn 0.4 1.2 2m
  let common_current = i(voutp) + i(voutn)
  meas dc ctn_null when common_current=0
  alter vctn dc = $&ctn_null
  set ctn_volts = $&ctn_null

  * compare the transconductance at 10 MHz with its low-frequency value
  ac dec 1 1k 10meg
  let transconductance = (i(voutp) - i(voutn))/(v(inp) - v(inn))
  let ratio = transconductance[4]/transconductance[0]
  let phase_deg = 180/pi*ph(ratio)
  let gm_us = 1e6*mag(transconductance[0])
  let ctn_mv = 1000*$ctn_volts
  echo excess_phase code $trim_code gm_us $&gm_us ctn_mv $&ctn_mv phase_deg $&phase_deg
  set phase_$trim_code = $&phase_deg
  if abs(phase_deg) > abs($phase_worst)
    set phase_worst = $&phase_deg
  end
end
let gm_phase_code0_deg = $phase_0
let gm_phase_code7_deg = $phase_7
let gm_phase_worst_deg = $phase_worst
print gm_phase_code0_deg gm_phase_code7_deg gm_phase_worst_deg

* take the switch divider and the node admittance at 2.5 MHz
ac lin 1 2.5meg 2.5meg
let switch_phase_deg = 180/pi*ph(v(xcap.bp)/v(capp))
let admittance = -i(vcapp)/v(capp)
let node_phase_error_deg = 90 - 180/pi*ph(admittance)
let node_pf = 1e12*imag(admittance)/(2*pi*2.5e6)
print switch_phase_deg node_phase_error_deg node_pf
.endc
.end
