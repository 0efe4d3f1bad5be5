* channel bias cell
.param code=4
.csparam vsup={vdd}

* set up the supplies
* The bias cell has a source of its own so that a deck can read its current.
VDD AVDD 0 {vdd}
VBIAS BVDD 0 {vdd}

* feed the reference through 1 kohm
IREF 0 IRIN 10u
RIREF IRIN 0 100meg
RIRS IRIN IREF 1k

* hold the trim code
VT0 TRIM0 0 {vdd*(code-2*floor(code/2))}
VT1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 TRIM2 0 {vdd*floor(code/4)}

* stand in for the preamp's start-up node
* The preamp holds that node near its supply once its bias runs, so RPRE
* drops only about 0.1 V at 5 uA. It hangs on a supply of its own, so that
* the 5 uA shows in neither the bias cell nor the load.
VPRE PVDD 0 {vdd}
RPRE IBPRE PVDD 20k

* place the bias generator
XBIAS IREF TRIM0 TRIM1 TRIM2 T1 T1B T2 T2B VBP VBN IBPRE VCM BVDD 0 biasgen

* start the bias nodes near their levels
* The 100 Mohm reference path would start Newton near 1000 V without the
* IREF guess. The TRIM logic outputs get no guess: a mid-supply guess
* there stalls Newton at several codes.
.nodeset v(irin)=0.9 v(iref)=0.9 v(vbp)={vdd-0.9} v(vbn)=0.76 v(vcm)=1.25
.nodeset v(xbias.tx)={vdd-0.9} v(xbias.vgo)=2.05 v(xbias.vgi)=1.25 v(xbias.sf)=0.3 v(xbias.g1)=0.9
.nodeset v(xbias.vr)=0.45
