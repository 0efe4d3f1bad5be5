* levels: saturation margins at the chosen code
.include ../cells.inc
.include ../channel.inc
.param search=1
.csparam trim_searched={search}
.csparam trim_given={code}
.option method=gear reltol=1e-4 itl1=400

.control

* find the trim code, or take the one given with search=0
* At ss_hot some narrow points of the search converge only through the
* transient fallback, which the search turns off and which would take VRG's
* pulse value, the wide range, in place of the altered dc value.
if trim_searched > 0
.include ../trim_search.inc
else
  set trim_best = $&trim_given
  echo trim given code $trim_best
end

* lengthen ngspice's transient fallback
* Where Newton fails, as at full boost, the default fallback stops before the
* idle banks have charged through VCMF; 100 us settles them. The trim search
* sets its own, so this one follows it.
optran 0 0 0 10n 100u 0

* list the tail, input and steering devices
set listed = ( )
foreach cell xgm1 xgm4
  foreach device xmpt xmpta xmptb xmptc xmp1 xmp2 xmp1a xmp2a xmp1b xmp2b xmp1c xmp2c
    set listed = ( $listed n.xdut.xcore.{$cell}.{$device}.nsg13_hv_pmos )
  end
  foreach device xmnt xmnta xmntb xmntc xmn1 xmn2 xmn1a xmn2a xmn1b xmn2b xmn1c xmn2c
    set listed = ( $listed n.xdut.xcore.{$cell}.{$device}.nsg13_hv_nmos )
  end
end
foreach cell xboost0 xboost1
  foreach device xmt xmta xmtb xmtc xmi1 xmi2 xmi1a xmi2a xmi1b xmi2b xmi1c xmi2c
    set listed = ( $listed n.xdut.xcore.{$cell}.{$device}.nsg13_hv_nmos )
  end
  foreach device xms1 xms2 xms3 xms4 xms1a xms2a xms3a xms4a xms1b xms2b xms3b xms4b xms1c xms2c xms3c xms4c
    set listed = ( $listed n.xdut.xcore.{$cell}.{$device}.nsg13_hv_nmos )
  end
end
foreach device xmpt xm1 xm2
  set listed = ( $listed n.xdut.xpreamp.{$device}.nsg13_hv_pmos )
end
foreach device xmret xmb1 xmb2
  set listed = ( $listed n.xdut.xpreamp.{$device}.nsg13_hv_nmos )
end

* list the Gilbert loads apart
set loads = ( )
foreach cell xboost0 xboost1
  foreach device xml1 xml2 xml1a xml2a xml1b xml2b xml1c xml2c xmc1 xmc2
    set loads = ( $loads n.xdut.xcore.{$cell}.{$device}.nsg13_hv_pmos )
  end
end

set least = 1e9
set least_device = none
set least_setting = 0
set least_load = 1e9
set least_load_device = none
foreach setting 0 15

  * set BOOST
  * Newton does not find the fully steered point; the long fallback reaches
  * it, where the default one leaves VCMF about 0.45 V low.
  if $setting = 15
    alter vb0 dc = $&vsup
    alter vb1 dc = $&vsup
    alter vb2 dc = $&vsup
    alter vb3 dc = $&vsup
    optran 0 0 0 10n 100u 0
  end
  op
  let steer_mv = 1000*(v(xdut.vcp) - v(xdut.vcn))
  let vsteer_mv = 1000*(v(xdut.vcp) + v(xdut.vcn))/2
  let vin_cm_mv = 1000*(v(xdut.vinp) + v(xdut.vinn))/2
  echo levels boost $setting code $trim_best vc_mv $&steer_mv vsteer_mv $&vsteer_mv preamp_cm_mv $&vin_cm_mv

  * print each filter node's CM against VCMF
  let cm_v1_mv = 1000*((v(xdut.xcore.v1p) + v(xdut.xcore.v1n))/2 - v(xdut.vcmf))
  let cm_v2_mv = 1000*((v(xdut.xcore.v2p) + v(xdut.xcore.v2n))/2 - v(xdut.vcmf))
  let cm_v3_mv = 1000*((v(outp) + v(outn))/2 - v(xdut.vcmf))
  let vcmf_mv = 1000*v(xdut.vcmf)
  echo levels boost $setting vcmf_mv $&vcmf_mv cm_error_mv $&cm_v1_mv $&cm_v2_mv $&cm_v3_mv
  let ctn_mv = vector(4)
  let ctn_mv[0] = 1000*v(xdut.xcore.ctn1)
  let ctn_mv[1] = 1000*v(xdut.xcore.ctn2)
  let ctn_mv[2] = 1000*v(xdut.xcore.ctn3)
  let ctn_mv[3] = 1000*v(xdut.xcore.ctp3)
  echo levels boost $setting ctn1_ctn2_ctn3_ctp3_mv $&ctn_mv

  * print the margin of every conducting listed device
  * A device under 0.2 uA is a switched-off slice or a fully steered-off
  * side, and is left out of the least margin.
  foreach device $listed
    let ids_ua = 1e6*abs(@{$device}[ids])
    let margin_mv = 1000*(@{$device}[vds] - @{$device}[vdss])
    let vds_mv = 1000*@{$device}[vds]
    if ids_ua < 0.2
      echo levels boost $setting $device off ids_ua $&ids_ua
    else
      echo levels boost $setting $device ids_ua $&ids_ua vds_mv $&vds_mv margin_mv $&margin_mv
      if margin_mv < $least
        set least = $&margin_mv
        set least_device = $device
        set least_setting = $setting
      end
    end
  end
  foreach device $loads
    let ids_ua = 1e6*abs(@{$device}[ids])
    let margin_mv = 1000*(@{$device}[vds] - @{$device}[vdss])
    echo levels boost $setting load $device ids_ua $&ids_ua margin_mv $&margin_mv
    if ids_ua >= 0.2
      if margin_mv < $least_load
        set least_load = $&margin_mv
        set least_load_device = $device
      end
    end
  end

  * print the overdrive of each gmcell's base input pair
  foreach cell xgm1 xgmq xgm2 xgm3 xgm4 xgm5
    let vov_p1 = 1000*@n.xdut.xcore.{$cell}.xmp1.nsg13_hv_pmos[vgt]
    let vov_p2 = 1000*@n.xdut.xcore.{$cell}.xmp2.nsg13_hv_pmos[vgt]
    let vov_n1 = 1000*@n.xdut.xcore.{$cell}.xmn1.nsg13_hv_nmos[vgt]
    let vov_n2 = 1000*@n.xdut.xcore.{$cell}.xmn2.nsg13_hv_nmos[vgt]
    echo overdrive boost $setting $cell pmos_mv $&vov_p1 $&vov_p2 nmos_mv $&vov_n1 $&vov_n2
  end

  * print the Gilbert input and steering overdrive
  foreach cell xboost0 xboost1 xboost2
    let vov_input = 1000*@n.xdut.xcore.{$cell}.xmi1.nsg13_hv_nmos[vgt]
    let vov_on = 1000*@n.xdut.xcore.{$cell}.xms1.nsg13_hv_nmos[vgt]
    let vov_off = 1000*@n.xdut.xcore.{$cell}.xms2.nsg13_hv_nmos[vgt]
    echo overdrive boost $setting $cell input_mv $&vov_input steering_mv $&vov_on $&vov_off
  end
end

* report the least margin less the 0.1 V swing allowance
echo levels least margin $least mV at $least_device, BOOST $least_setting
echo levels least load margin $least_load mV at $least_load_device
let levels_min_margin_mv = $least - 100
let levels_min_load_margin_mv = $least_load - 100
print levels_min_margin_mv levels_min_load_margin_mv
.endc
.end
