* boost DAC block
.include ../../build/cells/boostctl.spice
.param code=4 bst=0
.param vcm={vdd > 3.45 ? 1.2 : (vdd < 3.15 ? 1.46 : 1.35)}
.param itrim={10u*(1 + 0.2*(code - 2*floor(code/2)))}
.csparam vsup={vdd}
.csparam vcml={vcm}
.option method=gear reltol=1e-4 itl1=100 klu

* set up the supplies
* The DAC has a source of its own so that the deck can read its current.
VDD AVDD 0 {vdd}
VBOOST CVDD 0 {vdd}

* make the stand-in bias
* I_T into the biasgen diode size, 12 uA when TRIM0 is set.
IT AVDD VBN {itrim}
XDN VBN VBN 0 0 sg13_hv_nmos w=8.33u l=1u ng=1
VCMS VCM 0 {vcm}

* hold the boost pins
VB0 BOOST0 0 {vdd*(bst-2*floor(bst/2))}
VB1 BOOST1 0 {vdd*(floor(bst/2)-2*floor(bst/4))}
VB2 BOOST2 0 {vdd*(floor(bst/4)-2*floor(bst/8))}
VB3 BOOST3 0 {vdd*floor(bst/8)}
XCTL BOOST0 BOOST1 BOOST2 BOOST3 VCM VBN VCP VCN CVDD 0 boostctl

* start the bias nodes near their levels
.nodeset v(vbn)=0.8 v(vcp)={vdd/2} v(vcn)={vdd/2}

.control

* allow direct Newton only
optran 1 0 0 0 0 0
setplot const
let vc_mv = vector(16)
let op_ok = 0
let vc_now = 0
let supply_ua = 0
let vsteer0_v = 0
let vsteer_v = 0
let unit_margin_mv = 1e3
echo boostctl: vcm $&vcml

* step through the codes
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
  let op_ok = 0
  op
  let op_ok = 0*v(vcp) + 1
  if op_ok = 0
    echo Error: boostctl operating point failed at code $&k
    quit
  end
  let vc_now = 1000*(v(vcp) - v(vcn))
  let vc_mv[k] = vc_now
  echo vc_b{$&k}_mv = $&vc_now
  if k = 0
    let vsteer0_v = (v(vcp) + v(vcn))/2
  end
  if k = 15
    let vsteer_v = (v(vcp) + v(vcn))/2
    let supply_ua = -1e6*i(vboost)

    * check that the units and the replica stay saturated
    foreach device xmu0n xmu1n xmu2n xmu3n xmrt xmri xmrs xmnp xmnr
      let margin_now = 1e3*(@n.xctl.{$device}.nsg13_hv_nmos[vds] - @n.xctl.{$device}.nsg13_hv_nmos[vdss])
      if margin_now < unit_margin_mv
        let unit_margin_mv = margin_now
      end
    end
    foreach device xmu0p xmu1p xmu2p xmu3p xmpy xmpn
      let margin_now = 1e3*(abs(@n.xctl.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xctl.{$device}.nsg13_hv_pmos[vdss]))
      if margin_now < unit_margin_mv
        let unit_margin_mv = margin_now
      end
    end
  end
  let k = k + 1
end

* check that VC rises with every code
let vc_monotonic = 1
let k = 1
while k < 16
  if vc_mv[k] <= vc_mv[k - 1]
    let vc_monotonic = 0
  end
  let k = k + 1
end

* compare the codes with a straight line through the end points
let vc_full_mv = vc_mv[15]
let lsb_mv = (vc_mv[15] - vc_mv[0])/15
let inl_lsb = vecmax(abs(vc_mv - vc_mv[0] - lsb_mv*vector(16)))/lsb_mv
let vc0_mv = vc_mv[0]
let vsteer_shift_mv = 1000*(vsteer_v - vsteer0_v)
echo vc_full_mv = $&vc_full_mv
echo vc0_mv = $&vc0_mv
echo inl_lsb = $&inl_lsb
echo vc_monotonic = $&vc_monotonic
echo vsteer_v = $&vsteer_v
echo vsteer0_v = $&vsteer0_v
echo vsteer_shift_mv = $&vsteer_shift_mv
echo unit_margin_mv = $&unit_margin_mv
echo supply_ua = $&supply_ua
.endc
.end
