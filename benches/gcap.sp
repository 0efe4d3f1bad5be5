* gcap: Gilbert input and output capacitance at BOOST 0 and 15
.include cells.inc
.param code=4 bst=0
.csparam vsup={vdd}
.option method=gear reltol=1e-4 itl1=400

* supply and bias from the channel's own bias cells
VDD AVDD 0 {vdd}
IREF 0 IRIN 10u
RIREF IRIN 0 100meg
RIRS IRIN IREF 1k
VT0 TRIM0 0 {vdd*(code-2*floor(code/2))}
VT1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 TRIM2 0 {vdd*floor(code/4)}
RPRE IBPRE AVDD 100k
XBIAS IREF TRIM0 TRIM1 TRIM2 T1 T1B T2 T2B VBP VBN VBPG IBPRE VCMF AVDD 0 biasgen
VB0 BOOST0 0 0
VB1 BOOST1 0 0
VB2 BOOST2 0 0
VB3 BOOST3 0 0
XCTL BOOST0 BOOST1 BOOST2 BOOST3 VCMF VBP VBN VCP VCN AVDD 0 boostctl

* Gilbert cell held at its filter levels
VINP INP 0 dc {vdd/2} ac 0
VINN INN 0 dc {vdd/2} ac 0
VOUTP OUTP 0 dc {vdd/2} ac 0
VOUTN OUTN 0 dc {vdd/2} ac 0
VCTP CTP 0 {vdd-1.1}
XG INP INN OUTP OUTN VCP VCN VBN VBPG CTP T1 T1B T2 T2B AVDD 0 gilbert

.control
let omega = 2*pi*10e6
foreach setting 0 15

  * set BOOST
  if $setting = 15
    alter vb0 dc = $&vsup
    alter vb1 dc = $&vsup
    alter vb2 dc = $&vsup
    alter vb3 dc = $&vsup
  end

  * input side
  alter vinp acmag = 1
  alter voutp acmag = 0
  ac lin 1 10meg 10meg
  let cin = abs(imag(i(vinp)))/omega
  set cin_$setting = $&cin

  * output side
  alter vinp acmag = 0
  alter voutp acmag = 1
  ac lin 1 10meg 10meg
  let cout = abs(imag(i(voutp)))/omega
  set cout_$setting = $&cout
end
let cin0_ff = 1e15*$cin_0
let cin15_ff = 1e15*$cin_15
let cout0_ff = 1e15*$cout_0
let cout15_ff = 1e15*$cout_15
let cin_change_pct = 100*abs(cin15_ff/cin0_ff - 1)
let cout_change_pct = 100*abs(cout15_ff/cout0_ff - 1)
print cin0_ff cin15_ff cin_change_pct
print cout0_ff cout15_ff cout_change_pct
.endc
.end
