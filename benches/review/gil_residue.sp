* gilbert residue: the three boost cells on the channel's own terminal waveforms
.include ../../build/cells/gilbert.spice
.option method=gear reltol=1e-4 itl1=100 klu
.param stop=2.5u

* drive every terminal from the channel's two-tone run
* The deck runs in a folder inside the channel's run folder, whose
* terminals.dat holds time and the sixteen levels in the order below.
VDD AVDD 0 {vdd}
ATERM %vd([VINP 0 VINN 0 V1P 0 V1N 0 V2P 0 V2N 0 OUTPD 0 OUTND 0
+ VCP 0 VCN 0 VBN 0 CTP 0 T1 0 T1B 0 T2 0 T2B 0]) terminals
.model terminals filesource (file="../terminals.dat" amploffset=[0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1] timeoffset=0 timescale=1 timerelative=false amplstep=false)

* sense the output currents
VSP OUTPD OUTP 0
VSN OUTND OUTN 0

* cells wired as in the filter core
Xboost0 V2P VINP OUTP OUTN VCP VCN VBN CTP T1 T1B T2 T2B AVDD 0 gilbert
Xboost1 V1P V1N OUTP OUTN VCP VCN VBN CTP T1 T1B T2 T2B AVDD 0 gilbert
Xboost2 VINN V2N OUTP OUTN VCP VCN VBN CTP T1 T1B T2 T2B AVDD 0 gilbert

.csparam gil_stop={stop}
.control
set gil_stop = $&gil_stop
optran 1 0 0 0 0 0
tran 0.5n $gil_stop 0 1n
strcmp check_plot $curplot const
if $check_plot = 0
  echo Error: the Gilbert cells found no operating point
  quit
end

* take the differential current at the output node
* Half the difference of the two sides' currents is the differential
* current that the channel's output impedance was taken for.
let gil_current = (i(vsp) - i(vsn))/2
wrdata gil_current.txt gil_current
.endc
.end
