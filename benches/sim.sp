* sim: whole channel at one range and boost setting
.include cells.inc
.include channel.inc
.param bridge_mvpp=75
.csparam sim_range={rng}
.csparam sim_boost={bst}
.csparam sim_bridge={bridge_mvpp}
.option method=gear reltol=1e-4 itl1=100
* ngspice runs noise only on its sparse solver
.option sparse
* With the default partial pivoting, sparse Newton found no operating point
* at ff_cold, code 3, where KLU found one; a larger pivot threshold finds it.
.option pivrel=1e-2

.control
set wr_singlescale

* keep the settings in shell variables
* A reset evaluates every .csparam again, with the parameters as they are
* then, so the trim search's reset would clear them.
set sim_range = $&sim_range
set sim_boost = $&sim_boost
set sim_bridge = $&sim_bridge

* refuse a bridge signal over the 75 mVpp input range
if $sim_bridge > 75
  echo Error: the two tones take $sim_bridge mVpp at the bridge, over its 75 mVpp range
  quit
end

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
alterparam bst = $sim_boost
alterparam rng = $sim_range
alterparam rng2 = $sim_range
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
let sim_delay_at = 5e6 - 3.75e6*$sim_range
meas ac gdelay_ns find sim_gdelay at=$&sim_delay_at
wrdata ac.txt sim_gain sim_channel_gain sim_gdelay sim_channel_gdelay

* split the bridge signal between two tones of the range
* The tones sit at half and 0.55 of the range's corner, 5 and 5.5 MHz
* wide and 1.25 and 1.375 MHz narrow, and share the bridge signal; the
* field amplitude is what the bridge needs before the roll-off.
let sim_scale = 1 - 0.75*$sim_range
set sim_scale = $&sim_scale
let sim_f1 = 5e6*sim_scale
let sim_f2 = 5.5e6*sim_scale
set sim_f1 = $&sim_f1
set sim_f2 = $&sim_f2
let sim_amp = $sim_bridge/2000
set sim_amp1 = $&sim_amp
set sim_amp2 = $&sim_amp
let sim_magnitude = mag(sim_channel)
meas ac sim_tone1_gain find sim_magnitude at=$&sim_f1
meas ac sim_tone2_gain find sim_magnitude at=$&sim_f2
let tone1_out_mvpp = 1e3*sim_amp*sim_tone1_gain
let tone2_out_mvpp = 1e3*sim_amp*sim_tone2_gain
let field1_mvpp = 1e3*sim_amp*sqrt(1 + (sim_f1/2e6)^2)
let field2_mvpp = 1e3*sim_amp*sqrt(1 + (sim_f2/2e6)^2)
print tone1_out_mvpp tone2_out_mvpp field1_mvpp field2_mvpp
set sim_tone1 = $&tone1_out_mvpp
set sim_tone2 = $&tone2_out_mvpp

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
alterparam f1 = $sim_f1
alterparam f2 = $sim_f2
reset

* check the trim code after the reset
let reset_code = (@vt0[dc] + 2*@vt1[dc] + 4*@vt2[dc])/vsup
print reset_code
if abs(reset_code - $trim_best) > 0.5
  echo Error: trim code $&reset_code after the reset but $trim_best before it
end

* run the two-tone transient: 0.5 us to settle and one beat, wide, and
* four times both, narrow
let sim_start = 0.5e-6/$sim_scale
let sim_stop = 2.5e-6/$sim_scale
let sim_step = 1e-9/$sim_scale
set sim_start = $&sim_start
set sim_stop = $&sim_stop
set sim_step = $&sim_step
destroy all
tran $sim_step $sim_stop 0 $sim_step
.include plot_check.inc
let sim_vout = v(outp) - v(outn)
wrdata im3.txt sim_vout

* write the settings that im3.tcl judges the record by
* Each tone's level is the one the AC sweep predicts at the output.
echo f1 = $sim_f1 > im3_tones.txt
echo f2 = $sim_f2 >> im3_tones.txt
echo start = $sim_start >> im3_tones.txt
echo stop = $sim_stop >> im3_tones.txt
echo tone1_mvpp = $sim_tone1 >> im3_tones.txt
echo tone2_mvpp = $sim_tone2 >> im3_tones.txt
echo tolerance_pct = 2 >> im3_tones.txt
.endc
.end
