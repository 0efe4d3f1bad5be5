* preamp block
.include ../../build/cells/preamp.spice
.include ../../build/cells/gmcell.spice
.option method=gear reltol=1e-4 itl1=100
* ngspice runs noise only on its sparse solver
.option sparse
.param vcm=1.35 incm=0.6 code=4

* supplies: the preamp alone on VDD
VDD AVDD 0 {vdd}
VDDB BVDD 0 {vdd}

* bridge: four 2 kohm arms from 1.2 V, signal as series sources
* The arms are noiseless, so that the noise figure leaves the bridge out.
VEX EXC 0 1.2
RA1 EXC BP 2k noisy=0
RA2 BP 0 2k noisy=0
RA3 EXC BN 2k noisy=0
RA4 BN 0 2k noisy=0
VSIGP INP IPX dc {incm-0.6} ac 0.5 sin(0 0 5meg)
VSIGQ IPX BP dc 0 sin(0 0 5.5meg)
VSIGN BN INX dc {0.6-incm} ac 0.5 sin(0 0 5meg)
VSIGM INX INN dc 0 sin(0 0 5.5meg)

* start-up sink: 10 uA into a 2:1 NMOS mirror, as biasgen's 5 uA
IREF BVDD NREF 10u
XMR1 NREF NREF 0 0 sg13_hv_nmos w=5u l=2u ng=1
XMR2 IBIAS NREF 0 0 sg13_hv_nmos w=2.5u l=2u ng=1

* common-mode reference
VVCM VCM 0 {vcm}

XPRE INP INN OUTP OUTN IBIAS VCM AVDD 0 preamp

* gm1 input with its outputs and controls held
* VBP comes from a copy of the biasgen diode carrying 10 uA, and CTN sits
* where the node's CMFB puts it.
VHOLD HOLD 0 {vcm}
IVBP VBP 0 10u
XMVBP VBP VBP BVDD BVDD sg13_hv_pmos w=13.2u l=1u ng=2
VCTN CTN 0 0.8
VT1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT1B T1B 0 {vdd-vdd*(floor(code/2)-2*floor(code/4))}
VT2 T2 0 {vdd*floor(code/4)}
VT2B T2B 0 {vdd-vdd*floor(code/4)}
XGM1 OUTP OUTN HOLD HOLD VBP CTN T1 T1B T2 T2B BVDD 0 gmcell

* Vin Gilbert input halves and wire estimate
CGP1 OUTP 0 150f
CGP2 OUTP 0 150f
CGN1 OUTN 0 150f
CGN2 OUTN 0 150f
CWP OUTP 0 80f
CWN OUTN 0 80f

* common-mode injection, off until the loop is measured
IINJP 0 OUTP dc 0 ac 0
IINJN 0 OUTN dc 0 ac 0

* CMO holder, open until the loop is measured
CHOLD XPRE.CMO 0 1e-18

* generic starting levels
* The guesses sit at the slow, cold end. A device that starts below its
* threshold throws Newton off at -40 C, so every device starts a little on.
.nodeset v(nref)=0.96 v(xpre.pb)={vdd-1.1} v(vbp)={vdd-0.95}
.nodeset v(ibias)={vdd-0.05} v(xpre.pg)={vdd-1.0} v(xpre.gs)={vdd-0.1} v(xpre.gd)=0.8
.nodeset v(xpre.nb)=1.47 v(xpre.nbs)=0.45 v(xpre.cg)=1.75 v(xpre.cgs)=0.9 v(xpre.cgl)=0.15 v(xpre.nt)=0.89
.nodeset v(xpre.tail)=1.57 v(xpre.s1)=1.43 v(xpre.s2)=1.43 v(xpre.f1)=0.75 v(xpre.f2)=0.75
.nodeset v(xpre.sn1)=0.45 v(xpre.sn2)=0.45
.nodeset v(outp)={vcm} v(outn)={vcm} v(xpre.cms)={vcm} v(xpre.top)={vcm+0.23}
.nodeset v(xpre.cmo)={vdd-1.05} v(xpre.db)={vdd-1.05} v(xpre.es)=0.40

.control
set pmos_list = ( xmga xmgk xmfp xmpd xmpt xm1 xm2 xmpb1 xmpb2 xmpb3 xmpl xmda xmdb )
set nmos_list = ( xmng xmnm xmno xmnb xmn1 xmn2 xmcb xmc1 xmc2 xma xmb xmet xmnt )

* solve the operating point by Newton alone, stop if it fails
optran 1 0 0 0 0 0
set op_level = 0
op
let op_probe = v(outp)
set op_level = $&op_probe
if $op_level = 0
  echo Error: the preamp operating point does not converge
  quit
end

* read levels and supply current
let out_cm_err_mv = 1e3*((v(outp) + v(outn))/2 - vcm)
let supply_ma = -1e3*i(vdd)
let tail_ua = 1e6*@n.xpre.xmpt.nsg13_hv_pmos[ids]
let sink_ua = 1e6*@n.xpre.xmn1.nsg13_hv_nmos[ids]
let cascode_ua = 1e6*@n.xpre.xmc1.nsg13_hv_nmos[ids]
let fold_v = v(xpre.f1)
let top_v = v(xpre.top)
let cmo_v = v(xpre.cmo)
print out_cm_err_mv supply_ma
print tail_ua sink_ua cascode_ua fold_v top_v cmo_v

* read the constant-gm law
* RS is read from its own drop, so gm_rs is the real ratio at this corner.
let cell_ua = 1e6*abs(@n.xpre.xmga.nsg13_hv_pmos[ids])
let rs_ohm = abs((v(xpre.tail) - v(xpre.s1))/@n.xpre.xm1.nsg13_hv_pmos[ids])
let gm_rs = @n.xpre.xm1.nsg13_hv_pmos[gm]*rs_ohm
let rb_ohm = abs((v(avdd) - v(xpre.gs))/@n.xpre.xmgk.nsg13_hv_pmos[ids])
let cell_gm_rb = @n.xpre.xmga.nsg13_hv_pmos[gm]*rb_ohm
let startup_v = v(ibias)
print cell_ua rs_ohm gm_rs rb_ohm cell_gm_rb startup_v

* sweep the gain
ac dec 20 100k 2g
let gain = vdb(outp, outn)
meas ac gain_db find gain at=1meg
let gain_corner = gain_db - 3
meas ac corner_hz when gain=$&gain_corner fall=1
let bandwidth_mhz = corner_hz/1e6
print gain_db bandwidth_mhz
let gain_lin = 10^(gain_db/20)
set gain_lin = $&gain_lin

* refer the 1 MHz output noise to the bridge
noise v(outp, outn) vsigp lin 1 1meg 1meg
setplot noise1
let vn_in_nv = 1e9*onoise_spectrum/$gain_lin
print vn_in_nv
setplot const

* measure the CM loop's return ratio
* Blackman at the outputs: T = Zdead/Zloop - 1, where Zdead is the
* common-mode impedance with CMO held by 1 F.
alter vsigp acmag = 0
alter vsign acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 20 10k 2g
let zloop = (v(outp) + v(outn))/4
set plot_loop = $curplot
alter chold = 1
ac dec 20 10k 2g
let zdead = (v(outp) + v(outn))/4
let ratio = zdead/{$plot_loop}.zloop - 1
let ratio_mag = mag(ratio)
let ratio_phase = 180/pi*cph(ratio)
meas ac cm_ugf_hz when ratio_mag=1 fall=last
meas ac phase_at_ugf find ratio_phase at=cm_ugf_hz
let pm_deg = 180 + phase_at_ugf
while pm_deg > 180
  let pm_deg = pm_deg - 360
end
let cm_loop_db = db(ratio_mag[0])
print pm_deg cm_ugf_hz cm_loop_db
alter chold = 1e-18
alter iinjp acmag = 0
alter iinjn acmag = 0

* run two tones of 150 mVpp each at the output
let tone_amp = 0.15/(4*$gain_lin)
alter @vsigp[sin] = [ 0 $&tone_amp 5meg ]
alter @vsign[sin] = [ 0 $&tone_amp 5meg ]
alter @vsigq[sin] = [ 0 $&tone_amp 5.5meg ]
alter @vsigm[sin] = [ 0 $&tone_amp 5.5meg ]
tran 0.25n 6u 2u 0.25n

* take single DFT bins over 4 us
* The window holds a whole number of periods of every tone and product,
* so no spectral window is needed.
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
let w_lo = 2*pi*4.5meg
let w_f1 = 2*pi*5meg
let w_f2 = 2*pi*5.5meg
let w_hi = 2*pi*6meg
let a_lo = 2*sqrt(mean(vout*cos(w_lo*time))^2 + mean(vout*sin(w_lo*time))^2)
let a_f1 = 2*sqrt(mean(vout*cos(w_f1*time))^2 + mean(vout*sin(w_f1*time))^2)
let a_f2 = 2*sqrt(mean(vout*cos(w_f2*time))^2 + mean(vout*sin(w_f2*time))^2)
let a_hi = 2*sqrt(mean(vout*cos(w_hi*time))^2 + mean(vout*sin(w_hi*time))^2)
let tone_mvpp = 1e3*(a_f1 + a_f2)
let im3_dbc = db(max(a_lo, a_hi)/((a_f1 + a_f2)/2))
print tone_mvpp im3_dbc
alter @vsigp[sin] = [ 0 0 5meg ]
alter @vsign[sin] = [ 0 0 5meg ]
alter @vsigq[sin] = [ 0 0 5.5meg ]
alter @vsigm[sin] = [ 0 0 5.5meg ]
setplot const

* find the least Vds - Vdsat
* Input CM 0.55 and 0.65 V, each with +-37.5 mV held at the input.
set margin_least = 1e3
set margin_device = none
foreach cm 0.55 0.65
  foreach dm -0.0375 0.0375
    let dcp = $cm - 0.6 + $dm/2
    let dcn = 0.6 - $cm + $dm/2
    alter vsigp dc = $&dcp
    alter vsign dc = $&dcn
    set op_level = 0
    op
    let op_probe = v(outp)
    set op_level = $&op_probe
    if $op_level = 0
      echo Error: the preamp operating point does not converge at input CM $cm
      quit
    end
    foreach dev $pmos_list
      let margin = 1e3*(@n.xpre.{$dev}.nsg13_hv_pmos[vds] - @n.xpre.{$dev}.nsg13_hv_pmos[vdss])
      if margin < $margin_least
        set margin_least = $&margin
        set margin_device = $dev
      end
    end
    foreach dev $nmos_list
      let margin = 1e3*(@n.xpre.{$dev}.nsg13_hv_nmos[vds] - @n.xpre.{$dev}.nsg13_hv_nmos[vdss])
      if margin < $margin_least
        set margin_least = $&margin
        set margin_device = $dev
      end
    end
    echo input cm $cm dm $dm least margin $margin_least mV at $margin_device
  end
end
echo margin_min_mv = $margin_least at $margin_device
.endc
.end
