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
* Both ramp from zero in 1 us for the start-up run.
VDD AVDD 0 dc {vdd} pwl(0 0 1u {vdd})
VBOOST CVDD 0 dc {vdd} pwl(0 0 1u {vdd})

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

* inject into the steering loop, off until its margin is measured
IVBU 0 xctl.vbu dc 0 ac 0

* loop holders, open until the margin is measured
* Holding both replica gates stops the replica pair's current from
* following VBU, which opens the loop.
CHOLDP xctl.vrp 0 1e-18
CHOLDN xctl.vrn 0 1e-18

* start the bias nodes near their levels
.nodeset v(vbn)=0.8 v(vcp)={vdd/2} v(vcn)={vdd/2}

.control

* allow direct Newton and gmin stepping, as the channel benches do
* The transient fallback stays off, so a failed operating point still
* shows up as a missing vector and stops the deck.
optran 1 1 0 0 0 0
setplot const
let vc_mv = vector(16)
let op_ok = 0
let vc_now = 0
let supply_ua = 0
let vsteer0_v = 0
let vsteer_v = 0
let unit_margin_mv = 1e3
let vbu_v = 0
let steer_pct = 0
let off_pct = 0
let replica_vc_mv = 0
let loop_pm_deg = 0
let loop_ugf_mhz = 0
let vbu_settle_us = 0
let vc_monotonic = 1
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
    let vbu_v = v(xctl.vbu)

    * read the replica pair's steer
    * The pair shares its source, so a change of tail current divides
    * as gm + gmb; the steer is the share that reaches the on side,
    * less the share of the off side.
    let share_on = @n.xctl.xmqp.nsg13_hv_nmos[gm] + @n.xctl.xmqp.nsg13_hv_nmos[gmb]
    let share_off = @n.xctl.xmqn.nsg13_hv_nmos[gm] + @n.xctl.xmqn.nsg13_hv_nmos[gmb]
    let steer_pct = 100*(share_on - share_off)/(share_on + share_off)
    let off_pct = 100*@n.xctl.xmqn.nsg13_hv_nmos[ids]/(@n.xctl.xmqp.nsg13_hv_nmos[ids] + @n.xctl.xmqn.nsg13_hv_nmos[ids])
    let replica_vc_mv = 1000*(v(xctl.vrp) - v(xctl.vrn))

    * check that the units and the replica stay saturated
    foreach device xmu0n xmu1n xmu2n xmu3n xmrt xmri xmrs xmnp xmnr xmfn xmqp xmqt
      let margin_now = 1e3*(@n.xctl.{$device}.nsg13_hv_nmos[vds] - @n.xctl.{$device}.nsg13_hv_nmos[vdss])
      if margin_now < unit_margin_mv
        let unit_margin_mv = margin_now
      end
    end
    foreach device xmu0p xmu1p xmu2p xmu3p xmpy xmpn xmfp xmqr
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

* measure the steering loop's phase margin at full code
* Blackman's formula at VBU, as in the stability bench.
alter ivbu acmag = 1
destroy all
ac dec 20 1k 1g
let zloop = (v(xctl.vbu) + v(xctl.vbu))/4
set plot_loop = $curplot
alter choldp = 1
alter choldn = 1
ac dec 20 1k 1g
strcmp check_dead $curplot $plot_loop
if $check_dead = 0
  echo Error: the held-loop analysis found no operating point
  quit
end
set node_p = xctl.vbu
set node_n = xctl.vbu
* the include lowers these to its margin
set pm_code = 1e3
set pm_least = 1e3
.include ../stability_margin.inc
let loop_ugf_mhz = 1e-6*ugf
let loop_pm_deg = pm
alter choldp = 1e-18
alter choldn = 1e-18
alter ivbu acmag = 0

* start from zero supply with a 1 us ramp at full code
* The watch runs 20 us past the ramp; VBU must end within 10 mV of
* its operating point.
tran 5n 21u 0 20n uic
let vbu_error = abs(v(xctl.vbu) - vbu_v)
let vbu_last = vbu_error[length(vbu_error) - 1]
let vbu_settle_us = 20
if vbu_last < 0.01
  meas tran vbu_settle_s when vbu_error=0.01 cross=last
  let vbu_settle_us = 1e6*vbu_settle_s - 1
end
setplot const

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
echo replica_vc_mv = $&replica_vc_mv
echo off_pct = $&off_pct
echo steer_pct = $&steer_pct
echo loop_ugf_mhz = $&loop_ugf_mhz
echo loop_pm_deg = $&loop_pm_deg
echo vbu_settle_us = $&vbu_settle_us
echo supply_ua = $&supply_ua
.endc
.end
