* sim: whole channel at one range and boost setting
.include cells.inc
.include channel.inc
.csparam sim_range={rng}
.csparam sim_boost={bst}
.option method=gear reltol=1e-4 itl1=400

.control
set wr_singlescale

* trim at 0 dB boost
* rng and bst already drive the fixture, so the boost bits are cleared
* first: the search expects 0 dB boost.
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
.include trim_search.inc
echo trim_code = $trim_best

* apply the range and boost
let sim_volts = vsup*sim_range
alter vrg dc = $&sim_volts
let sim_bit = sim_boost - 2*floor(sim_boost/2)
let sim_volts = vsup*sim_bit
alter vb0 dc = $&sim_volts
let sim_bit = floor(sim_boost/2) - 2*floor(sim_boost/4)
let sim_volts = vsup*sim_bit
alter vb1 dc = $&sim_volts
let sim_bit = floor(sim_boost/4) - 2*floor(sim_boost/8)
let sim_volts = vsup*sim_bit
alter vb2 dc = $&sim_volts
let sim_bit = floor(sim_boost/8)
let sim_volts = vsup*sim_bit
alter vb3 dc = $&sim_volts

* sweep gain and group delay
* The field roll-off multiplies the response here, since the fixture's
* bridge sources are independent sources; the differential input is 1 V.
ac dec 50 100k 100meg
let sim_field = 1/(1 + j(frequency/2e6))
let sim_response = (v(outp) - v(outn))*sim_field
let sim_gain = db(sim_response)
let sim_gdelay = -1e9*deriv(cph(sim_response))/(2*pi)
let sim_channel = vm(outp,outn)
meas ac gain_db find sim_gain at=200e3
meas ac peak_db max sim_gain
let sim_level = gain_db - 3
meas ac f3db_hz when sim_gain=$&sim_level fall=1
let sim_delay_at = 5e6 - 3.75e6*sim_range
meas ac gdelay_ns find sim_gdelay at=$&sim_delay_at
meas ac sim_tone1_gain find sim_channel at=5e6
meas ac sim_tone2_gain find sim_channel at=5.5e6
let boost_db = peak_db - gain_db
print boost_db
wrdata ac.txt sim_gain sim_gdelay

* measure noise
* The input noise is referred to vsigp, the bridge signal after the
* roll-off, so the roll-off does not enter it.
noise v(outp,outn) vsigp dec 20 1k 20meg
let vout_uv = 1e6*onoise_total
print vout_uv
setplot noise1
let vn_in_nv = 1e9*inoise_spectrum[60]
let sim_noise_at = frequency[60]
print vn_in_nv sim_noise_at
wrdata noise.txt onoise_spectrum

* set two tones of 150 mVpp each at the output
* alter settings are lost on reset, so the trim code goes in through
* its parameter; rng and bst come back from the deck's own parameters.
let sim_amp1 = 0.15/sim_tone1_gain
let sim_amp2 = 0.15/sim_tone2_gain
let field1_mvpp = 1e3*sim_amp1*sqrt(1 + (5e6/2e6)^2)
let field2_mvpp = 1e3*sim_amp2*sqrt(1 + (5.5e6/2e6)^2)
print field1_mvpp field2_mvpp
alterparam code = $trim_best
alterparam amp1 = $&sim_amp1
alterparam amp2 = $&sim_amp2
alterparam f1 = 5e6
alterparam f2 = 5.5e6
reset

* check the trim code after the reset
let reset_code = (@vt0[dc] + 2*@vt1[dc] + 4*@vt2[dc])/vsup
print reset_code

* run the two-tone transient
tran 1n 5u
let sim_vout = v(outp) - v(outn)
wrdata im3.txt sim_vout
.endc
.end
