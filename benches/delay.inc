* group delay at one frequency
* Reads the shell variable delay_at (Hz) and the current AC plot of
* v(outp)-v(outn), and leaves the delay in seconds in the shell variable
* delay_s. A frequency outside the sweep makes the measure fail.
let delay = -deriv(cph(v(outp)-v(outn)))/(2*pi)
let delay_found = 0
meas ac delay_found find delay at=$delay_at
if delay_found = 0
  echo Error: no group delay found at $delay_at Hz
end
set delay_s = $&delay_found
