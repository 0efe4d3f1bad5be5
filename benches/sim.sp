* sim: whole channel at one range and boost setting
.include cells.inc
.include channel.inc
.csparam sim_range={rng}
.csparam sim_boost={bst}
.option method=gear reltol=1e-4 itl1=100
* ngspice runs noise only on its sparse solver
.option sparse

.control
set wr_singlescale

* trim at 0 dB boost in the wide range
* The search moves the code through its parameter and a reset, and the
* boost and range come back through theirs afterwards.
alterparam bst = 0
alterparam rng = 0
alterparam rng2 = 0
reset
.include trim_search.inc
echo trim_code = $trim_best

* apply the range and boost
alterparam bst = $&sim_boost
alterparam rng = $&sim_range
alterparam rng2 = $&sim_range
reset

* sweep gain and group delay
* The field roll-off multiplies the response here, since the fixture's
* bridge sources are independent sources; the differential input is 1 V.
destroy all
ac dec 50 100k 100meg
.include plot_check.inc
let sim_channel = v(outp) - v(outn)
let sim_response = sim_channel/(1 + j(frequency/2e6))
let sim_gain = db(sim_response)
let sim_channel_gain = db(sim_channel)
let sim_gdelay = -1e9*deriv(cph(sim_response))/(2*pi)
let sim_channel_gdelay = -1e9*deriv(cph(sim_channel))/(2*pi)
meas ac gain_db find sim_gain at=200e3
meas ac channel_low_db find sim_channel_gain at=200e3
meas ac channel_peak_db max sim_channel_gain
let boost_db = channel_peak_db - channel_low_db
print boost_db
let sim_level = gain_db - 3
meas ac f3db_hz when sim_gain=$&sim_level fall=1
let sim_delay_at = 5e6 - 3.75e6*sim_range
meas ac gdelay_ns find sim_gdelay at=$&sim_delay_at
wrdata ac.txt sim_gain sim_channel_gain sim_gdelay sim_channel_gdelay

* size two tones of 150 mVpp each at the output
* The values go into shell variables, because the next analysis opens a
* new plot; the field amplitude is what the bridge needs before roll-off.
let sim_magnitude = mag(sim_channel)
meas ac sim_tone1_gain find sim_magnitude at=5e6
meas ac sim_tone2_gain find sim_magnitude at=5.5e6
let sim_amp = 0.15/sim_tone1_gain
set sim_amp1 = $&sim_amp
let field1_mvpp = 1e3*sim_amp*sqrt(1 + (5e6/2e6)^2)
let sim_amp = 0.15/sim_tone2_gain
set sim_amp2 = $&sim_amp
let field2_mvpp = 1e3*sim_amp*sqrt(1 + (5.5e6/2e6)^2)
print field1_mvpp field2_mvpp

* measure noise
* The input noise is referred to vsigp, the bridge signal after the
* roll-off, so the roll-off does not enter it. The spectrum plot is the
* one before the integrated plot that noise leaves current, and its point
* 60 is 1 MHz; sim_noise_at prints that frequency as a check.
destroy all
noise v(outp,outn) vsigp dec 20 1k 20meg
.include plot_check.inc
let vout_uv = 1e6*onoise_total
print vout_uv
setplot previous
let vn_in_nv = 1e9*inoise_spectrum[60]
let sim_noise_at = frequency[60]
print vn_in_nv sim_noise_at
wrdata noise.txt onoise_spectrum

* set the tones and reload
* The trim code, range and boost come back from their parameters.
alterparam amp1 = $sim_amp1
alterparam amp2 = $sim_amp2
alterparam f1 = 5e6
alterparam f2 = 5.5e6
reset

* check the trim code after the reset
let reset_code = (@vt0[dc] + 2*@vt1[dc] + 4*@vt2[dc])/vsup
print reset_code
if abs(reset_code - $trim_best) > 0.5
  echo Error: trim code $&reset_code after the reset but $trim_best before it
end

* run the two-tone transient
destroy all
tran 1n 2.5u
.include plot_check.inc
let sim_vout = v(outp) - v(outn)
wrdata im3.txt sim_vout
.endc
.end
