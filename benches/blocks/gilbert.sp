* Gilbert cell block
.include ../../build/cells/gilbert.spice
.include ../../build/cells/boostctl.spice
.param code=4 bst=15 swing=0.1
.param vcm={vdd > 3.45 ? 1.2 : (vdd < 3.15 ? 1.46 : 1.35)}
.param itrim={10u*(1 + 0.2*(code - 2*floor(code/2)))}
.csparam vsup={vdd}
.csparam vcml={vcm}
.csparam trim={code}
.csparam swingl={swing}
.option method=gear reltol=1e-4 itl1=400
* ngspice runs noise only on its sparse solver
.option sparse

* set up the supplies
* The cell has a source of its own so that the deck can read its current.
VDD AVDD 0 {vdd}
VGIL GVDD 0 {vdd}

* make the stand-in bias
* I_T into the biasgen diode size, 12 uA when TRIM0 is set, and the CMFB3
* up-current at its nominal 4 uA into the cmfb diode size.
IT AVDD VBN {itrim}
XDN VBN VBN 0 0 sg13_hv_nmos w=8.33u l=1u ng=1
ICT CTP 0 4u
XDP CTP CTP AVDD AVDD sg13_hv_pmos w=3u l=1u ng=1
VCMS VCM 0 {vcm}

* hold the trim and boost pins
VT1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT1B T1B 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
VT2 T2 0 {vdd*floor(code/4)}
VT2B T2B 0 {vdd*(1-floor(code/4))}
VB0 BOOST0 0 {vdd*(bst-2*floor(bst/2))}
VB1 BOOST1 0 {vdd*(floor(bst/2)-2*floor(bst/4))}
VB2 BOOST2 0 {vdd*(floor(bst/4)-2*floor(bst/8))}
VB3 BOOST3 0 {vdd*floor(bst/8)}
XCTL BOOST0 BOOST1 BOOST2 BOOST3 VCM VBN VCP VCN AVDD 0 boostctl

* hold the cell's inputs and outputs at VCM
VINP INP 0 dc {vcm} ac 0
VINN INN 0 dc {vcm} ac 0
VOUTP OUTP 0 dc {vcm} ac 0
VOUTN OUTN 0 dc {vcm} ac 0
XG INP INN OUTP OUTN VCP VCN VBN CTP T1 T1B T2 T2B GVDD 0 gilbert

* sense the output currents for the noise run
HSNP NSP 0 VOUTP 1
HSNN NSN 0 VOUTN 1

* start the bias nodes near their levels
* Without a guess on VCP and VCN, Newton can wander to a state with the
* steering gates low and DA, DB floating, and fails at ss_cold.
.nodeset v(vbn)=0.8 v(ctp)={vdd-1.2} v(vcp)={vdd/2} v(vcn)={vdd/2}

.control

* allow direct Newton and gmin stepping, as the channel benches do
* Source stepping and the transient fallback are off, so a failed
* operating point shows up as a missing vector and stops the deck.
optran 1 1 0 0 0 0
setplot const
let gm_ms = vector(16)
let gm_ref_ms = 0.503*1.106^(trim - 4)
let omega = 2*pi*10e6

* make the result vectors here, so that they live in the const plot
let op_ok = 0
let gm_now = 0
let gout_now = 0
let cout_now = 0
let cin_now = 0
let gout0_us = 0
let gout15_us = 0
let cout0_ff = 0
let cout15_ff = 0
let cin0_ff = 0
let cin15_ff = 0
let k_monotonic = 1
let phase10 = 0
let pole_mhz = 0
let noise0_pa = 0
let noise15_pa = 0
let noise15_nv = 0
let supply_ua = 0
let out_cm_ua = 0
let vsteer_v = 0
let vc_mv = 0
let margin_min_mv = 1e3
let margin_rest_mv = 1e3
let steer_pct = 0
echo gilbert: code $&trim vcm $&vcml

* sweep the boost code
let k = 0
while k < 16
  let bit = k - 2*floor(k/2)
  let volts = vsup*bit
  alter vb0 dc = $&volts
  let bit = floor(k/2) - 2*floor(k/4)
  let volts = vsup*bit
  alter vb1 dc = $&volts
  let bit = floor(k/4) - 2*floor(k/8)
  let volts = vsup*bit
  alter vb2 dc = $&volts
  let bit = floor(k/8)
  let volts = vsup*bit
  alter vb3 dc = $&volts

  * drive the inputs differentially
  alter vinp acmag = 0.5
  alter vinn acmag = 0.5
  alter vinn acphase = 180
  alter voutp acmag = 0
  alter voutn acmag = 0
  let op_ok = 0
  ac lin 1 100k 100k
  let op_ok = 0*real(i(voutp)) + 1
  if op_ok = 0
    echo Error: gilbert operating point failed at boost $&k
    quit
  end
  let gm_now = 1e3*real(i(voutp) - i(voutn))
  let gm_ms[k] = gm_now
  echo gm_b{$&k}_ms = $&gm_now

  * read the output conductance and the port capacitances at both ends
  if k = 0 or k = 15
    alter vinp acmag = 0
    alter vinn acmag = 0
    alter voutp acmag = 0.5
    alter voutn acmag = 0.5
    alter voutn acphase = 180
    ac lin 1 100k 100k
    let gout_now = -1e6*real(i(voutp))/0.5
    alter voutn acmag = 0
    alter voutp acmag = 1
    ac lin 1 10meg 10meg
    let cout_now = abs(imag(i(voutp)))/omega
    alter voutp acmag = 0
    alter vinp acmag = 1
    alter vinp acphase = 0
    alter vinn acmag = 0
    ac lin 1 10meg 10meg
    let cin_now = abs(imag(i(vinp)))/omega
    if k = 0
      let gout0_us = gout_now
      let cout0_ff = 1e15*cout_now
      let cin0_ff = 1e15*cin_now
    else
      let gout15_us = gout_now
      let cout15_ff = 1e15*cout_now
      let cin15_ff = 1e15*cin_now
    end
  end
  let k = k + 1
end

* check that k rises with every code
let k = 1
while k < 16
  if gm_ms[k] <= gm_ms[k - 1]
    let k_monotonic = 0
  end
  let k = k + 1
end

* find the internal pole from the phase at 10 MHz, full boost
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
alter voutp acmag = 0
alter voutn acmag = 0
ac lin 1 10meg 10meg
let phase10 = cph(i(voutp) - i(voutn))
let pole_mhz = 10/tan(-phase10)

* read the noise at 1 MHz at both ends of the boost range
noise v(nsp,nsn) vinp lin 1 1meg 1meg
let noise15_pa = 1e12*onoise_spectrum
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
noise v(nsp,nsn) vinp lin 1 1meg 1meg
let noise0_pa = 1e12*onoise_spectrum
let noise15_nv = noise15_pa/gm_ms[15]
alter vb0 dc = $&vsup
alter vb1 dc = $&vsup
alter vb2 dc = $&vsup
alter vb3 dc = $&vsup

* read supply and output common-mode current at full boost
let op_ok = 0
op
let op_ok = 0*v(outp) + 1
if op_ok = 0
  echo Error: gilbert operating point failed at full boost
  quit
end
let supply_ua = -1e6*i(vgil)
let out_cm_ua = 1e6*(i(voutp) + i(voutn))/2
let vsteer_v = (v(vcp) + v(vcn))/2
let vc_mv = 1000*(v(vcp) - v(vcn))

* read the base slice's steer at rest
* Both steering pairs share their source, so a change of the input
* current divides as gm + gmb; the steer is the on side's share less the
* off side's.
let share_on = @n.xg.xbase.xms1.nsg13_hv_nmos[gm] + @n.xg.xbase.xms1.nsg13_hv_nmos[gmb]
let share_off = @n.xg.xbase.xms2.nsg13_hv_nmos[gm] + @n.xg.xbase.xms2.nsg13_hv_nmos[gmb]
let steer_pct = 100*(share_on - share_off)/(share_on + share_off)

* list the active slices
set slices = ( xbase )
if trim - 4*floor(trim/4) >= 2
  set slices = ( $slices xtrim1 )
end
if trim >= 4
  set slices = ( $slices xtrim2 )
end
if trim >= 6
  set slices = ( $slices xcross )
end

* find the least Vds - Vdsat with the inputs at rest, at full and no boost
* At full boost also with the inputs swung: both up, both down (the
* cross-wired cells), then apart (the V1 cell).
set margin_device = none
foreach swing_case 0 1 2 3 4
  let vpos = vcml + swingl
  let vneg = vcml + swingl
  set swing_name = up
  if $swing_case = 2
    let vpos = vcml - swingl
    let vneg = vcml - swingl
    set swing_name = down
  end
  if $swing_case = 3
    let vneg = vcml - swingl
    set swing_name = apart
  end
  if $swing_case = 0
    let vpos = vcml
    let vneg = vcml
    set swing_name = "at rest"
  end
  if $swing_case = 4
    let vpos = vcml
    let vneg = vcml
    set swing_name = "at rest, no boost"
    alter vb0 dc = 0
    alter vb1 dc = 0
    alter vb2 dc = 0
    alter vb3 dc = 0
  end
  alter vinp dc = $&vpos
  alter vinn dc = $&vneg
  let op_ok = 0
  op
  let op_ok = 0*v(outp) + 1
  if op_ok = 0
    echo Error: gilbert operating point failed with the inputs $swing_name
    quit
  end
  let case_min = 1e3
  foreach slice $slices
    foreach device xmt xmi1 xmi2 xmx1 xmx2 xmy1 xmy2 xms1 xms2 xms3 xms4
      let margin_now = 1e3*(@n.xg.{$slice}.{$device}.nsg13_hv_nmos[vds] - @n.xg.{$slice}.{$device}.nsg13_hv_nmos[vdss])
      if margin_now < margin_min_mv
        let margin_min_mv = margin_now
        set margin_device = "{$slice}.{$device} inputs $swing_name"
      end
      if margin_now < case_min
        let case_min = margin_now
        set case_device = {$slice}.{$device}
      end
    end
    foreach device xml1 xml2
      let margin_now = 1e3*(abs(@n.xg.{$slice}.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xg.{$slice}.{$device}.nsg13_hv_pmos[vdss]))
      if margin_now < margin_min_mv
        let margin_min_mv = margin_now
        set margin_device = "{$slice}.{$device} inputs $swing_name"
      end
      if margin_now < case_min
        let case_min = margin_now
        set case_device = {$slice}.{$device}
      end
    end
  end
  let margin_now = 1e3*(@n.xg.xmbt.nsg13_hv_nmos[vds] - @n.xg.xmbt.nsg13_hv_nmos[vdss])
  if margin_now < margin_min_mv
    let margin_min_mv = margin_now
    set margin_device = "xmbt inputs $swing_name"
  end
  echo gilbert: inputs $swing_name least margin $&case_min mV at $case_device
  if $swing_case = 0 or $swing_case = 4
    if case_min < margin_rest_mv
      let margin_rest_mv = case_min
    end
  end
end
echo gilbert: least margin at $margin_device

* collect the figures
* take the input range at full boost for the model
* A tanh of the input, I = Imax tanh(vd/vl), has the slope Imax/vl at
* rest, so vl = Imax/Gm with Imax where the current has levelled off. INP
* is swept up from VCM to 0.6 V above it with INN held, by a DC sweep whose
* every point starts from the last: separate operating points with the
* inputs set apart found none at tt, ss_cold or ff_cold.
alter vinp dc = $&vcml
alter vinn dc = $&vcml
let range_lo = vcml
let range_hi = vcml + 0.6
dc vinp $&range_lo $&range_hi 0.01
let range_current = i(voutp) - i(voutn)
let range_rest = abs(range_current[1] - range_current[0])
let range_end = abs(range_current[60] - range_current[59])
let gil_range_v = abs(range_current[60] - range_current[0])*0.01/range_rest
let range_flat_pct = 100*range_end/range_rest
echo gil_range_v = $&gil_range_v
echo gil_range_flat_pct = $&range_flat_pct

let gm0_ms = gm_ms[0]
let gm15_ms = gm_ms[15]
let k_ratio = gm15_ms/gm_ref_ms
let gout_us = max(gout0_us, gout15_us)
let cin_change_pct = 100*abs(cin15_ff/cin0_ff - 1)
let cout_change_pct = 100*abs(cout15_ff/cout0_ff - 1)
echo gm0_ms = $&gm0_ms
echo gm15_ms = $&gm15_ms
echo k_ratio = $&k_ratio
echo k_monotonic = $&k_monotonic
echo gout0_us = $&gout0_us
echo gout15_us = $&gout15_us
echo gout_us = $&gout_us
echo cin0_ff = $&cin0_ff
echo cin15_ff = $&cin15_ff
echo cin_change_pct = $&cin_change_pct
echo cout0_ff = $&cout0_ff
echo cout15_ff = $&cout15_ff
echo cout_change_pct = $&cout_change_pct
echo pole_mhz = $&pole_mhz
echo noise0_pa = $&noise0_pa
echo noise15_pa = $&noise15_pa
echo noise15_nv = $&noise15_nv
echo supply_ua = $&supply_ua
echo out_cm_ua = $&out_cm_ua
echo vsteer_v = $&vsteer_v
echo vc_mv = $&vc_mv
echo margin_min_mv = $&margin_min_mv
echo margin_rest_mv = $&margin_rest_mv
echo steer_pct = $&steer_pct
.endc
.end
