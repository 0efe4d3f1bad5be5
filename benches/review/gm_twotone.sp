* gm two-tone: one gmcell at TRIM 0, 86 mV per tone
.include ../cells.inc
.param code=0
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

* two tones of 86 mV peak differential each, around VCMF
* The input sources hold the cell's inputs at VCMF, where a filter node sits.
* The tones are cosines switched on just after the operating point, so
* that the integrating load carries no differential offset.
BP INP VCMF v = 43m*(cos(2*pi*5meg*time) + cos(2*pi*5.5meg*time))*(time > 0)
BN INN VCMF v = -43m*(cos(2*pi*5meg*time) + cos(2*pi*5.5meg*time))*(time > 0)

* cell into a wide-range bank, its CM held by a cmfb
XGM INP INN OUTP OUTN VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
XCMFB OUTP OUTN VCMF CTN CTP VBP AVDD 0 cmfb
VRANGE RANGE 0 0
XCAP OUTP OUTN OUTP OUTN VCMF RANGE AVDD 0 capbank

.control

* check the bias of the base input pair
op
let vov_nmos_mv = 1000*@n.xgm.xmn1.nsg13_hv_nmos[vgt]
let vov_pmos_mv = 1000*@n.xgm.xmp1.nsg13_hv_pmos[vgt]
let out_cm_error_mv = 1000*((v(outp)+v(outn))/2 - v(vcmf))
print vov_nmos_mv vov_pmos_mv out_cm_error_mv

* run 3 us to settle and 2 us to analyse
tran 0.25n 5u 0 0.25n
let vout = v(outp)-v(outn)
meas tran out_pp pp vout from=3u to=5u
let out_pp_mv = 1000*out_pp
print out_pp_mv

* take the output current as the bank's dV/dt on a uniform grid
* The bank is a linear MIM load, so its dV/dt has the current's spectrum.
* Dividing by the mean tone frequency keeps the tones near their voltages.
linearize vout
let current_shape = deriv(vout)/(2*pi*5.25e6)
wrdata im3.txt current_shape
wrdata vout.txt vout
.endc
.end
