* biasgen block
.include ../../build/cells/biasgen.spice
.include ../../build/cells/gmcell.spice
.param code=4
.csparam vsup={vdd}
.option method=gear reltol=1e-4 itl1=400

* set up the supplies
VDD AVDD 0 {vdd}
VBIAS BVDD 0 {vdd}

* feed the reference through 1 kohm
IREF 0 IRIN 10u
RIREF IRIN 0 100meg
RIRS IRIN IREF 1k

* hold the trim code
VT0 TRIM0 0 {vdd*(code-2*floor(code/2))}
VT1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 TRIM2 0 {vdd*floor(code/4)}

* place the bias generator on its own supply
* RPRE stands in for the preamp's bias diode and drops about its 1 V at 20 uA.
XBIAS IREF TRIM0 TRIM1 TRIM2 T1 T1B T2 T2B VBP VBN VBPG IBPRE VCMF BVDD 0 biasgen
RPRE IBPRE AVDD 50k

* load it with a gmcell at the filter levels
* Sources hold the inputs and outputs at AVDD/2. CTN is set to the level
* that nulls the output CM current, as the CMFB loop would.
VHOLD CM 0 {vdd/2}
VINP INP CM dc 0 ac 0.5
VINN INN CM dc 0 ac 0.5 180
VOUTP OUTP CM 0
VOUTN OUTN CM 0
VCTN CTN 0 0.77
VGM GVDD 0 {vdd}
XGM INP INN OUTP OUTN VBP CTN T1 T1B T2 T2B GVDD 0 gmcell

.control

* keep the results in the const plot, which every plot can see
setplot const
let tail_ua = vector(8)
let gm_us = vector(8)
let bias_ua = vector(8)
let vcmf_volts = vector(8)
foreach trim_code 0 1 2 3 4 5 6 7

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

  * null the load's output CM current
  dc vctn 0.4 1.2 2m
  let common_current = i(voutp) + i(voutn)
  meas dc ctn_null when common_current=0 > /dev/null
  alter vctn dc = $&ctn_null

  * read the currents and levels
  op
  let tail_ua[$trim_code] = -1e6*i(vgm)
  let bias_ua[$trim_code] = -1e6*i(vbias)
  let vcmf_volts[$trim_code] = v(vcmf)

  * take the load's transconductance
  ac lin 1 100k 100k
  let gm_now = 1e6*real((i(voutp) - i(voutn))/(v(inp) - v(inn)))
  let gm_us[$trim_code] = gm_now
  let tail_now = tail_ua[$trim_code]
  echo biasgen code $trim_code tail_ua $&tail_now gm_us $&gm_now
end

* compare each code with the geometric step
setplot const
let step_error = 100*abs(gm_us/(gm_us[0]*1.106^vector(8)) - 1)
let step_error_pct = vecmax(step_error)
let current_span = tail_ua[7]/tail_ua[0]
echo biasgen current_span $&current_span
let span = gm_us[7]/gm_us[0]
let vcmf_v = vcmf_volts[4]
let supply_ua = bias_ua[4]
print span step_error_pct vcmf_v supply_ua
.endc
.end
