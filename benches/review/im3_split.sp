* im3 split: two tones through the channel, every filter node recorded
.include ../cells.inc
.include ../channel.inc
.param search=0 code=0 f1=5meg f2=5.5meg tone_mvpp=150 settle=0.5u
.csparam trim_searched={search}
.csparam trim_given={code}
.csparam split_f1={f1}
.csparam split_f2={f2}
.csparam split_tone={tone_mvpp}
.csparam split_settle={settle}
.option method=gear reltol=1e-4 itl1=100 klu

* differential current into the output node, off until its impedance is taken
IINJP 0 outp dc 0 ac 0
IINJN outn 0 dc 0 ac 0

.control
set split_f1 = $&split_f1
set split_f2 = $&split_f2
set split_tone = $&split_tone
set split_settle = $&split_settle

* find the trim code, or take the one given with search=0
if trim_searched > 0
.include ../trim_search.inc
else
  optran 1 1 0 0 0 0
  set trim_best = $&trim_given
  echo trim given code $trim_best
end
echo split_code = $trim_best

* sweep on a grid of the beat frequency
* The grid runs from f2 - f1 to f1 + f2, so both tones and all four
* products fall on its points.
let split_beat = abs($split_f2 - $split_f1)
let split_low = $split_f1
if $split_f2 < $split_f1
  let split_low = $split_f2
end
let split_points = 2*split_low/split_beat + 1
if abs(split_points - floor(split_points + 0.5)) > 1e-6
  echo Error: the tones $split_f1 and $split_f2 Hz do not sit on a grid of their beat
  quit
end
let split_stop = 2*split_low + split_beat
let index_f1 = floor($split_f1/split_beat - 1 + 0.5)
let index_f2 = floor($split_f2/split_beat - 1 + 0.5)
let index_low = floor((2*$split_f1 - $split_f2)/split_beat - 1 + 0.5)
let index_high = floor((2*$split_f2 - $split_f1)/split_beat - 1 + 0.5)
let index_sum = split_points - 1
let index_difference = 0
destroy all
ac lin $&split_points $&split_beat $&split_stop
.include ../plot_check.inc
let out = v(outp) - v(outn)
let pre = v(xdut.vinp) - v(xdut.vinn)
let v1 = v(xdut.xcore.v1p) - v(xdut.xcore.v1n)
let v2 = v(xdut.xcore.v2p) - v(xdut.xcore.v2n)

* size each tone from the small-signal gain
let gain = mag(out)
let amp_first = $split_tone/1000/gain[$&index_f1]
let amp_second = $split_tone/1000/gain[$&index_f2]
set amp_first = $&amp_first
set amp_second = $&amp_second

* each node's tones for 150 mVpp at the output
let pre_tone1 = $split_tone*mag(pre[$&index_f1])/gain[$&index_f1]
let pre_tone2 = $split_tone*mag(pre[$&index_f2])/gain[$&index_f2]
let v1_tone1 = $split_tone*mag(v1[$&index_f1])/gain[$&index_f1]
let v1_tone2 = $split_tone*mag(v1[$&index_f2])/gain[$&index_f2]
let v2_tone1 = $split_tone*mag(v2[$&index_f1])/gain[$&index_f1]
let v2_tone2 = $split_tone*mag(v2[$&index_f2])/gain[$&index_f2]

* filter shape from the preamp output to the channel output
* Each product's gain is taken against the mean gain at the two tones, in dB.
let filter = mag(out/pre)
let filter_tones = (filter[$&index_f1] + filter[$&index_f2])/2
let shape_low_db = db(filter[$&index_low]/filter_tones)
let shape_high_db = db(filter[$&index_high]/filter_tones)
let shape_sum_db = db(filter[$&index_sum]/filter_tones)
let shape_difference_db = db(filter[$&index_difference]/filter_tones)
echo shape_low_db = $&shape_low_db
echo shape_high_db = $&shape_high_db
echo shape_sum_db = $&shape_sum_db
echo shape_difference_db = $&shape_difference_db
set pre_tone1 = $&pre_tone1
set pre_tone2 = $&pre_tone2
set v1_tone1 = $&v1_tone1
set v1_tone2 = $&v1_tone2
set v2_tone1 = $&v2_tone1
set v2_tone2 = $&v2_tone2

* output impedance to a differential current into the output node
* One ampere goes into OUTP and one out of OUTN, so the impedance is taken
* per ampere of differential current.
alter vsigp acmag = 0
alter vsign acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
destroy all
ac lin $&split_points $&split_beat $&split_stop
.include ../plot_check.inc
let zout = mag(v(outp) - v(outn))
let zout_low = zout[$&index_low]
let zout_high = zout[$&index_high]
let zout_sum = zout[$&index_sum]
let zout_difference = zout[$&index_difference]
let zout_tone1 = zout[$&index_f1]
let zout_tone2 = zout[$&index_f2]
echo zout_low_ohm = $&zout_low
echo zout_high_ohm = $&zout_high
echo zout_sum_ohm = $&zout_sum
echo zout_difference_ohm = $&zout_difference
echo zout_tone1_ohm = $&zout_tone1
echo zout_tone2_ohm = $&zout_tone2

* run the two tones: a settle and one beat
alterparam amp1 = $amp_first
alterparam amp2 = $amp_second
reset
destroy all
let split_stop = $split_settle + 1/split_beat
tran 0.5n $&split_stop 0 1n
.include ../plot_check.inc
let vout = v(outp) - v(outn)
let vpre = v(xdut.vinp) - v(xdut.vinn)
let vnode1 = v(xdut.xcore.v1p) - v(xdut.xcore.v1n)
let vnode2 = v(xdut.xcore.v2p) - v(xdut.xcore.v2n)
wrdata out.txt vout
wrdata pre.txt vpre
wrdata node1.txt vnode1
wrdata node2.txt vnode2

* write the Gilbert cells' terminals for gil_residue.sp
* One time column and then the levels, as filesource reads them.
let gil_vinp = v(xdut.vinp)
let gil_vinn = v(xdut.vinn)
let gil_v1p = v(xdut.xcore.v1p)
let gil_v1n = v(xdut.xcore.v1n)
let gil_v2p = v(xdut.xcore.v2p)
let gil_v2n = v(xdut.xcore.v2n)
let gil_outp = v(outp)
let gil_outn = v(outn)
let gil_vcp = v(xdut.vcp)
let gil_vcn = v(xdut.vcn)
let gil_vbn = v(xdut.vbn)
let gil_ctp = v(xdut.xcore.ctp3)
let gil_t1 = v(xdut.t1)
let gil_t1b = v(xdut.t1b)
let gil_t2 = v(xdut.t2)
let gil_t2b = v(xdut.t2b)
set wr_singlescale
wrdata terminals.dat gil_vinp gil_vinn gil_v1p gil_v1n gil_v2p gil_v2n gil_outp gil_outn gil_vcp gil_vcn gil_vbn gil_ctp gil_t1 gil_t1b gil_t2 gil_t2b
unset wr_singlescale

* write the settings that im3.tcl judges each record by
echo f1 = $split_f1 > out_tones.txt
echo f2 = $split_f2 >> out_tones.txt
echo start = $split_settle >> out_tones.txt
echo stop = $&split_stop >> out_tones.txt
echo tone1_mvpp = $split_tone >> out_tones.txt
echo tone2_mvpp = $split_tone >> out_tones.txt
echo tolerance_pct = 2 >> out_tones.txt
foreach record pre node1 node2
  echo f1 = $split_f1 > {$record}_tones.txt
  echo f2 = $split_f2 >> {$record}_tones.txt
  echo start = $split_settle >> {$record}_tones.txt
  echo stop = $&split_stop >> {$record}_tones.txt
  echo tolerance_pct = 2 >> {$record}_tones.txt
end
echo tone1_mvpp = $pre_tone1 >> pre_tones.txt
echo tone2_mvpp = $pre_tone2 >> pre_tones.txt
echo tone1_mvpp = $v1_tone1 >> node1_tones.txt
echo tone2_mvpp = $v1_tone2 >> node1_tones.txt
echo tone1_mvpp = $v2_tone1 >> node2_tones.txt
echo tone2_mvpp = $v2_tone2 >> node2_tones.txt
.endc
.end
