* im3: two tones at 5 and 5.5 MHz, each 150 mVpp at the output
.include cells.inc
.include channel.inc
.param f1=5meg f2=5.5meg tone_mvpp=150 tolerance_pct=2 settle=0.5u
.csparam im3_f1={f1}
.csparam im3_f2={f2}
.csparam im3_tone={tone_mvpp}
.csparam im3_tolerance={tolerance_pct}
.csparam im3_settle={settle}
.option method=gear reltol=1e-4 itl1=100 klu

.control
* keep the settings before the trim search's resets
set im3_f1 = $&im3_f1
set im3_f2 = $&im3_f2
set im3_tone = $&im3_tone
set im3_tolerance = $&im3_tolerance
set im3_settle = $&im3_settle
.include trim_search.inc

* size each tone from the small-signal gain
* ngspice 45 runs ac lin 2 at its start frequency alone, so three points
* are taken and the middle one is unused.
destroy all
ac lin 3 $im3_f1 $im3_f2
.include plot_check.inc
let gain = mag(v(outp)-v(outn))
let amp_first = $im3_tone/1000/gain[0]
let amp_second = $im3_tone/1000/gain[2]
alterparam amp1 = $&amp_first
alterparam amp2 = $&amp_second
reset

* run 0.5 us to settle and one beat to analyse
* The run starts from the operating point, so only the filter's own
* transient has to die out. At ff_cold a 3 us settle with a 0.5 ns step
* and this 0.5 us settle with a 1 ns step read IM3 0.01 dB apart.
destroy all
let im3_stop = $im3_settle + 1/abs($im3_f2 - $im3_f1)
tran 0.5n $&im3_stop 0 1n
.include plot_check.inc
let vout = v(outp)-v(outn)
wrdata im3.txt vout

* write the settings that im3.tcl judges the record by
echo f1 = $im3_f1 > im3_tones.txt
echo f2 = $im3_f2 >> im3_tones.txt
echo start = $im3_settle >> im3_tones.txt
echo stop = $&im3_stop >> im3_tones.txt
echo tone1_mvpp = $im3_tone >> im3_tones.txt
echo tone2_mvpp = $im3_tone >> im3_tones.txt
echo tolerance_pct = $im3_tolerance >> im3_tones.txt
.endc
.end
