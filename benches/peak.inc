* peak above the low-frequency gain
* Reads the shell variables peak_low (Hz, where the DC gain is read),
* peak_from and peak_to (Hz, the window of the peak) and the current AC
* plot of v(outp)-v(outn); leaves the peak in dB in the shell variable
* peak_db and the low-frequency gain in peak_base_db.
let peak_gain = vdb(outp,outn)
meas ac peak_base find peak_gain at=$peak_low
meas ac peak_top max peak_gain from=$peak_from to=$peak_to
let peak_value = peak_top - peak_base
set peak_db = $&peak_value
set peak_base_db = $&peak_base
