* cmfb block
.include ../../build/cells/biasgen.spice
.include ../../build/cells/gmcell.spice
.include ../../build/cells/cmfb.spice
.include ../../build/cells/capbank.spice
.include bias.inc
.option method=gear reltol=1e-4 itl1=100 klu

* hold the inputs of gm1 and gm2
* The preamp output and V2 sit at VCM through 1 kohm a side.
RINP VCM VINP 1k
RINN VCM VINN 1k
RS2P VCM V2P 1k
RS2N VCM V2N 1k

* build node V1 as in the filter, the CMFB on its own supply
XGM1 VINP VINN V1P V1N VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
XGMQ V1N V1P V1P V1N VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
XGM2 V2N V2P V1P V1N VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
VRANGE RANGE 0 0
XCAP V1P V1N V1P V1N VCM RANGE AVDD 0 capbank
VCMFB MVDD 0 {vdd}
XCMFB V1P V1N VCM CTN CTP VBP MVDD 0 cmfb
XWV1P V1P 0 cparasitic c=120f
XWV1N V1N 0 cparasitic c=120f

* step the common-mode current by 5 uA a side
ISTEPP 0 V1P pulse(0 5u 1u 1n 1n 1 2)
ISTEPN 0 V1N pulse(0 5u 1u 1n 1n 1 2)

* start near the operating point
* The CMFB's own nodes carry no guess: a fixed 2.1 V on its tail node
* stopped the operating point at ff, 3.6 V, -40 C with res and cap wcs.
.nodeset v(v1p)=1.35 v(v1n)=1.35 v(ctn)=0.86 v(ctp)={vdd-1.05}
.nodeset v(xgm1.x0.gp)={vdd-0.96} v(xgm1.x0.gm)={vdd-0.96} v(xgm1.x0.sp)=2.3 v(xgm1.x0.gn)=0.86 v(xgm1.x0.gnm)=0.86 v(xgm1.x0.sn)=0.32
.nodeset v(xgmq.x0.gp)={vdd-0.96} v(xgmq.x0.gm)={vdd-0.96} v(xgmq.x0.sp)=2.3 v(xgmq.x0.gn)=0.86 v(xgmq.x0.gnm)=0.86 v(xgmq.x0.sn)=0.32
.nodeset v(xgm2.x0.gp)={vdd-0.96} v(xgm2.x0.gm)={vdd-0.96} v(xgm2.x0.sp)=2.3 v(xgm2.x0.gn)=0.86 v(xgm2.x0.gnm)=0.86 v(xgm2.x0.sn)=0.32

.control
save v1p v1n vcm vcmfb#branch
tran 1n 3u 0 1n
let cm_mv = 1000*((v(v1p) + v(v1n))/2 - v(vcm))

* take the levels before the step and at the end
meas tran cm_error_mv find cm_mv at=0.99u > /dev/null
meas tran cm_final find cm_mv at=3u > /dev/null
meas tran cm_peak max cm_mv from=1u to=3u > /dev/null
let shift_mv = cm_final - cm_error_mv
let peak_mv = cm_peak - cm_error_mv
echo cmfb step shift_mv $&shift_mv peak_mv $&peak_mv
meas tran supply_current find i(vcmfb) at=0.99u > /dev/null
let supply_ua = -1e6*supply_current

* take the overshoot past the final level and the 1 % settling time
* The level falls back to its final value from above, so the last crossing
* of the upper band edge ends the settling.
let overshoot_pct = 100*(cm_peak - cm_final)/shift_mv
let band_edge = cm_final + 0.01*abs(shift_mv)
meas tran settle_time when cm_mv=$&band_edge cross=last > /dev/null
let settle_us = 1e6*(settle_time - 1u)
print cm_error_mv overshoot_pct settle_us supply_ua
.endc
.end
