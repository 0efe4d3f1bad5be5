* im3: two tones at 5 and 5.5 MHz, each 150 mVpp at the output
.include cells.inc
.include channel.inc
.param f1=5meg f2=5.5meg
.option method=gear reltol=1e-4 itl1=100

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

* run 3 us to settle and 2 us to analyse
destroy all
tran 0.5n 5u
.include plot_check.inc
let vout = v(outp)-v(outn)
wrdata im3.txt vout
.endc
.end
