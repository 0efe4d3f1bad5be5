* im3: two tones at 5 and 5.5 MHz, each 150 mVpp at the output
.include cells.inc
.include channel.inc
.param f1=5meg f2=5.5meg
.option method=gear reltol=1e-4 itl1=100 klu

.control
.include trim_search.inc

* size each tone from the small-signal gain
destroy all
ac lin 3 5meg 6meg
.include plot_check.inc
let gain = mag(v(outp)-v(outn))
let amp_first = 0.150/gain[0]
let amp_second = 0.150/gain[1]
alterparam amp1 = $&amp_first
alterparam amp2 = $&amp_second
reset

* run 0.5 us to settle and 2 us (one beat) to analyse
* The run starts from the operating point, so only the filter's own
* transient has to die out. At ff_cold a 3 us settle with a 0.5 ns step
* and this 0.5 us settle with a 1 ns step read IM3 0.01 dB apart.
destroy all
tran 0.5n 2.5u 0 1n
.include plot_check.inc
let vout = v(outp)-v(outn)
wrdata im3.txt vout
.endc
.end
