* cmfb block
.include ../../build/cells/biasgen.spice
.include ../../build/cells/boostctl.spice
.include ../../build/cells/gmcell.spice
.include ../../build/cells/cmfb.spice
.include ../../build/cells/capbank.spice
.include bias.inc
.param preamp_cm=1.11
.option method=gear reltol=1e-4 itl1=400

* stand in for the preamp's bias diode
* RPRE drops about the diode's 1 V at 20 uA.
RPRE IBPRE AVDD 50k

* hold the inputs of gm1 and gm2
* Sources hold VINP and VINN at the preamp's output CM, and V2 sits at VCMF
* through 1 kohm.
VIN VINP 0 {preamp_cm}
VINN VINN VINP 0
RS2P VCMF V2P 1k
RS2N VCMF V2N 1k

* build node V1 as in the filter, the CMFB on its own supply
XGM1 VINP VINN V1P V1N VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
XGMQ V1N V1P V1P V1N VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
XGM2 V2N V2P V1P V1N VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
VRANGE RANGE 0 0
XCAP V1P V1N V1P V1N VCMF RANGE AVDD 0 capbank
VCM MVDD 0 {vdd}
XCMFB V1P V1N VCMF CTN CTP VBP MVDD 0 cmfb
XWV1P V1P 0 cparasitic c=120f
XWV1N V1N 0 cparasitic c=120f

* step the common-mode current by 5 uA a side
ISTEPP 0 V1P pulse(0 5u 1u 1n 1n 1 2)
ISTEPN 0 V1N pulse(0 5u 1u 1n 1n 1 2)

* start near the operating point
.nodeset v(v1p)={vdd/2} v(v1n)={vdd/2} v(ctn)=0.77 v(xcmfb.sns)={vdd/2} v(xcmfb.ct)={vdd-0.7} v(xcmfb.xa)=0.75

.control
save v1p v1n vcmf vcm#branch
tran 1n 3u 0 1n
let cm_mv = 1000*((v(v1p) + v(v1n))/2 - v(vcmf))

* take the levels before the step and at the end
meas tran cm_error_mv find cm_mv at=0.99u > /dev/null
meas tran cm_final find cm_mv at=3u > /dev/null
meas tran cm_peak max cm_mv from=1u to=3u > /dev/null
let shift_mv = cm_final - cm_error_mv
let peak_mv = cm_peak - cm_error_mv
echo cmfb step shift_mv $&shift_mv peak_mv $&peak_mv
meas tran supply_current find i(vcm) at=0.99u > /dev/null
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
