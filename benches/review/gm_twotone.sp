* gm two-tone: one gmcell at TRIM 0, 86 mV per tone
.include ../../build/cells/biasgen.spice
.include ../../build/cells/gmcell.spice
.include ../../build/cells/capbank.spice
.include ../blocks/bias.inc
.param code=0 f1=5meg f2=5.5meg
.csparam tone_f1={f1}
.csparam tone_f2={f2}
.option method=gear reltol=1e-4 itl1=100 klu

* two tones of 86 mV peak differential each, around VCM
* The tones are cosines ramped in over 1 ns after the operating point, so
* that the integrating load carries no differential offset.
BP INP VCM v = 43m*(cos(2*pi*f1*time) + cos(2*pi*f2*time))*min(1, time/1n)
BN INN VCM v = -43m*(cos(2*pi*f1*time) + cos(2*pi*f2*time))*min(1, time/1n)

* cell into a wide-range bank
XGM INP INN OUTP OUTN VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
VRANGE RANGE 0 0
XCAP OUTP OUTN OUTP OUTN VCM RANGE AVDD 0 capbank

* hold the outputs' DC level
* The inductors hold the outputs at VCM at DC and are open at the tones.
* CTN comes from a bias search that nulls their CM current, in place of a
* CMFB loop.
ECM CM 0 VCM 0 1
LHP OUTP CM 1e4
LHN OUTN CM 1e4
VCTN CTN 0 0.8

* start every slice as if it were on
.nodeset v(xgm.x0.gp)={vdd-0.6} v(xgm.x0.gm)={vdd-0.6} v(xgm.x0.sp)=2.2 v(xgm.x0.gn)=0.8 v(xgm.x0.gnm)=0.8 v(xgm.x0.sn)=0.3
.nodeset v(xgm.xa.gp)={vdd-0.6} v(xgm.xa.gm)={vdd-0.6} v(xgm.xa.sp)=2.2 v(xgm.xa.gn)=0.8 v(xgm.xa.gnm)=0.8 v(xgm.xa.sn)=0.3
.nodeset v(xgm.xb.gp)={vdd-0.6} v(xgm.xb.gm)={vdd-0.6} v(xgm.xb.sp)=2.2 v(xgm.xb.gn)=0.8 v(xgm.xb.gnm)=0.8 v(xgm.xb.sn)=0.3
.nodeset v(xgm.xc.gp)={vdd-0.6} v(xgm.xc.gm)={vdd-0.6} v(xgm.xc.sp)=2.2 v(xgm.xc.gn)=0.8 v(xgm.xc.gnm)=0.8 v(xgm.xc.sn)=0.3

.control
* stop on an operating point that does not converge directly
optran 1 0 0 0 0 0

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
  echo Error: no CTN level nulls the output CM current
  quit
end
alter vctn dc = $&ctn_null

* check the bias of the base input pair
set op_level = 0
op
let op_probe = v(outp)
set op_level = $&op_probe
if $op_level = 0
  echo Error: the operating point does not converge
  quit
end
let vov_nmos_mv = 1000*@n.xgm.x0.xmn1.nsg13_hv_nmos[vgt]
let vov_pmos_mv = 1000*@n.xgm.x0.xmp1.nsg13_hv_pmos[vgt]
let vcm_v = v(vcm)
print vov_nmos_mv vov_pmos_mv vcm_v

* run 3 us to settle and 2 us to analyse
tran 0.25n 5u 0 0.25n
let vout = v(outp)-v(outn)
meas tran out_pp pp vout from=3u to=5u
let out_pp_mv = 1000*out_pp
print out_pp_mv

* take the output current as the bank's dV/dt on a uniform grid
* The bank is a linear MIM load, so its dV/dt has the current's spectrum.
* Dividing by the mean tone frequency keeps the tones near their voltages.
* Two equal tones swing twice a tone's peak-to-peak, and the current
* shape scales each tone by f over the mean frequency, so the levels that
* im3.tcl checks are estimates, held to 5 %.
let tone_mean = (tone_f1 + tone_f2)/2
let tone1_mvpp = out_pp_mv/2*tone_f1/tone_mean
let tone2_mvpp = out_pp_mv/2*tone_f2/tone_mean
set tone_mean = $&tone_mean
set tone1_mvpp = $&tone1_mvpp
set tone2_mvpp = $&tone2_mvpp
set tone_f1 = $&tone_f1
set tone_f2 = $&tone_f2
linearize vout
let current_shape = deriv(vout)/(2*pi*$tone_mean)
wrdata im3.txt current_shape
wrdata vout.txt vout

* write the settings that im3.tcl judges the record by
echo f1 = $tone_f1 > im3_tones.txt
echo f2 = $tone_f2 >> im3_tones.txt
echo start = 3e-6 >> im3_tones.txt
echo stop = 5e-6 >> im3_tones.txt
echo tone1_mvpp = $tone1_mvpp >> im3_tones.txt
echo tone2_mvpp = $tone2_mvpp >> im3_tones.txt
echo tolerance_pct = 5 >> im3_tones.txt
.endc
.end
