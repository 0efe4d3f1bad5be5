* peak above the low-frequency gain
* Reads the shell variables peak_low (Hz, where the DC gain is read),
* peak_from and peak_to (Hz, the window of the peak) and the current AC
* plot of v(outp)-v(outn); leaves the peak in dB in the shell variable
* peak_db and the low-frequency gain in peak_base_db. A point or window
* outside the sweep stops the deck, because the measures would then read
* zero without an error. The comparisons are spelt lt and gt, because
* ngspice reads > in a command as a redirection.
let peak_gain = vdb(outp,outn)
let peak_first = real(frequency[0])
let peak_last = real(frequency[length(frequency) - 1])
let peak_outside = ($peak_low lt peak_first) + ($peak_low gt peak_last) + ($peak_from lt peak_first)
let peak_outside = peak_outside + ($peak_to gt peak_last) + ($peak_from ge $peak_to)
if peak_outside > 0
  echo Error: peak window $peak_from to $peak_to Hz or low point $peak_low Hz lies outside the sweep
  quit
end
meas ac peak_base find peak_gain at=$peak_low
meas ac peak_top max peak_gain from=$peak_from to=$peak_to
let peak_value = peak_top - peak_base
set peak_db = $&peak_value
set peak_base_db = $&peak_base
