* gilbert block
.include ../../build/cells/biasgen.spice
.include ../../build/cells/boostctl.spice
.include ../../build/cells/gilbert.spice
.include ../../build/cells/gmcell.spice
.include ../../build/cells/cmfb.spice
.include ../../build/cells/capbank.spice
.include bias.inc
.option method=gear reltol=1e-4 itl1=400

* stand in for the preamp's bias diode
* RPRE drops about the diode's 1 V at 20 uA.
RPRE IBPRE AVDD 50k

* drive both inputs from VCMF through 1 kohm a side
RSP VCMF INPS 1k
RSN VCMF INNS 1k
VSIGP INP INPS dc 0 ac 0
VSIGN INNS INN dc 0 ac 0
RS2P VCMF V2PS 1k
RS2N VCMF V2NS 1k
VSIG2P V2P V2PS dc 0 ac 0
VSIG2N V2NS V2N dc 0 ac 0

* place the Gilbert cell on its own supply
VGIL GVDD 0 {vdd}
XG INP INN OUTP OUTN VCP VCN VBN VBPG CTP T1 T1B T2 T2B GVDD 0 gilbert

* build the output node as V3
* gm4 and gm5 stay because the V3 CMFB loop acts on their tails; gm4 also
* gives the reference Gm on the same node.
XGM4 V2P V2N OUTP OUTN VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
XGM5 OUTN OUTP OUTP OUTN VBP CTN T1 T1B T2 T2B AVDD 0 gmcell
VRANGE RANGE 0 0
XCAP OUTP OUTN 0 0 VCMF RANGE AVDD 0 capbank
XCMFB OUTP OUTN VCMF CTN CTP VBP AVDD 0 cmfb
CADCP OUTP 0 2p
CADCN OUTN 0 2p
XWOUTP OUTP 0 cparasitic c=150f
XWOUTN OUTN 0 cparasitic c=150f

* add a test current into the node, off for now
IOUTP 0 OUTP dc 0 ac 0
IOUTN 0 OUTN dc 0 ac 0

* start near the operating point
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(ctn)=0.77 v(ctp)={vdd-1.1} v(xcmfb.sns)={vdd/2} v(xcmfb.ct)={vdd-0.7} v(xcmfb.xa)=0.75

.control

* keep the results in the const plot, which every plot can see
setplot const
let gilbert_ms = vector(2)
let gmcell_ms = vector(2)
let supply_list = vector(2)
foreach index 0 1

  * set BOOST to 0, then 15
  if $index = 1
    alter vb0 dc = $&vsup
    alter vb1 dc = $&vsup
    alter vb2 dc = $&vsup
    alter vb3 dc = $&vsup
  end

  * read the output CM and the supply current
  op
  let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcmf))
  let supply_now = -1e6*i(vgil)
  let supply_list[$index] = supply_now
  let boost_now = 15*$index
  echo gilbert boost $&boost_now cm_error_mv $&cm_error_mv ctn_v $&v(ctn) ctp_v $&v(ctp) supply_ua $&supply_now

  * drive the node with both inputs at rest
  alter vsigp acmag = 0
  alter vsign acmag = 0
  alter vsig2p acmag = 0
  alter vsig2n acmag = 0
  alter ioutp acmag = 0.5
  alter ioutn acmag = 0.5
  alter ioutn acphase = 180
  ac lin 1 100k 100k
  let impedance = v(outp) - v(outn)
  set plot_node = $curplot

  * drive the Gilbert cell
  alter ioutp acmag = 0
  alter ioutn acmag = 0
  alter vsigp acmag = 0.5
  alter vsign acmag = 0.5
  ac lin 1 100k 100k
  let gm_now = 1e3*real((v(outp) - v(outn))/((v(inp) - v(inn))*{$plot_node}.impedance))
  let gilbert_ms[$index] = gm_now

  * drive gm4
  alter vsigp acmag = 0
  alter vsign acmag = 0
  alter vsig2p acmag = 0.5
  alter vsig2n acmag = 0.5
  ac lin 1 100k 100k
  let gm_now = 1e3*real((v(outp) - v(outn))/((v(v2p) - v(v2n))*{$plot_node}.impedance))
  let gmcell_ms[$index] = gm_now
end

* compare full boost with gm4
let gm0_ms = gilbert_ms[0]
let gm15_ms = gilbert_ms[1]
let k_ratio = gilbert_ms[1]/gmcell_ms[1]
let gmcell_now = gmcell_ms[1]
echo gilbert gmcell_ms $&gmcell_now
let supply_ua = vecmax(supply_list)
print gm0_ms gm15_ms k_ratio supply_ua
.endc
.end
