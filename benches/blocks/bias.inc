* channel bias cells
.param code=4 bst=0
.csparam vsup={vdd}

* set up the supplies
* The loads share AVDD, and each bias cell has a source of its own so that
* a deck can read its current.
VDD AVDD 0 {vdd}
VBIAS BVDD 0 {vdd}
VBOOST CVDD 0 {vdd}

* feed the reference through 1 kohm
IREF 0 IRIN 10u
RIREF IRIN 0 100meg
RIRS IRIN IREF 1k

* hold the trim and boost codes
VT0 TRIM0 0 {vdd*(code-2*floor(code/2))}
VT1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 TRIM2 0 {vdd*floor(code/4)}
VB0 BOOST0 0 {vdd*(bst-2*floor(bst/2))}
VB1 BOOST1 0 {vdd*(floor(bst/2)-2*floor(bst/4))}
VB2 BOOST2 0 {vdd*(floor(bst/4)-2*floor(bst/8))}
VB3 BOOST3 0 {vdd*floor(bst/8)}

* place the bias generator and boost DAC
XBIAS IREF TRIM0 TRIM1 TRIM2 T1 T1B T2 T2B VBP VBN VBPG IBPRE VCMF BVDD 0 biasgen
XCTL BOOST0 BOOST1 BOOST2 BOOST3 VCMF VBP VBN VCP VCN CVDD 0 boostctl

* start the bias nodes near their levels
.nodeset v(irin)=0.88 v(iref)=0.88 v(vbp)={vdd-0.86} v(vbn)=0.763 v(vbpg)=1.3825 v(vcmf)={vdd/2}
.nodeset v(vcp)={vdd/2+0.27} v(vcn)={vdd/2+0.27} v(xctl.s)=0.79 v(xctl.s2)=1.0
