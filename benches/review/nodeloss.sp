* nodeloss: DC gain and stray conductance of each node
.include ../cells.inc
.include ../channel.inc
.param search=1
.csparam trim_searched={search}
.csparam trim_given={code}
.option method=gear reltol=1e-4 itl1=100 klu

.control

* find the trim code, or take the one given with search=0
* At ss_hot some narrow points of the search converge only through the
* transient fallback, which the search turns off and which would take VRG's
* pulse value, the wide range, in place of the altered dc value.
if trim_searched > 0
.include ../trim_search.inc
else
  set trim_best = $&trim_given
  echo trim given code $trim_best
end

* lengthen ngspice's transient fallback
* Where Newton fails, as at full boost, the default fallback stops before the
* idle banks have charged through VCMF; 100 us settles them. The trim search
* sets its own, so this one follows it.
optran 0 0 0 10n 100u 0

* The relations V2/VIN = 1/(1 + G2/Gm) and V3/V2 = 1/(1 + G3/Gm) hold at DC
* for equal gm cells. gm1 and gmQ are sized apart, so the V2 figure also
* carries gm1/gm2; the V2 node alone gives G2/gm3 = V1/V2 exactly.
foreach setting 0 15

  * set BOOST
  * Newton does not find the fully steered point; the long fallback reaches
  * it, where the default one leaves VCMF about 0.45 V low.
  if $setting = 15
    alter vb0 dc = $&vsup
    alter vb1 dc = $&vsup
    alter vb2 dc = $&vsup
    alter vb3 dc = $&vsup
    optran 0 0 0 10n 100u 0
  end

  * take the node gains at 10 kHz
  ac lin 1 10k 10k
  let vin = v(xdut.vinp) - v(xdut.vinn)
  let v1 = v(xdut.xcore.v1p) - v(xdut.xcore.v1n)
  let v2 = v(xdut.xcore.v2p) - v(xdut.xcore.v2n)
  let v3 = v(outp) - v(outn)
  let gain_v1_vin = real(v1/vin)
  let gain_v2_vin = real(v2/vin)
  let gain_v3_v2 = real(v3/v2)
  let gain_v3_vin = real(v3/vin)
  let channel_db = db(mag(v3/(v(inp) - v(inn))))
  let filter_db = db(mag(v3/vin))
  let preamp_db = db(mag(vin/(v(inp) - v(inn))))
  let highpass_dc = 1 - gain_v1_vin - gain_v2_vin
  echo nodeloss boost $setting v1_vin $&gain_v1_vin v2_vin $&gain_v2_vin v3_v2 $&gain_v3_v2 v3_vin $&gain_v3_vin
  echo nodeloss boost $setting preamp_db $&preamp_db filter_db $&filter_db channel_db $&channel_db highpass_dc $&highpass_dc

  * derive each node's stray conductance relative to Gm
  let g2_gm_pct = 100*(1/gain_v2_vin - 1)
  let g3_gm_pct = 100*(1/gain_v3_v2 - 1)
  let g2_exact_pct = 100*gain_v1_vin/gain_v2_vin
  echo nodeloss boost $setting g2_gm_pct $&g2_gm_pct g2_from_v1_v2_pct $&g2_exact_pct g3_gm_pct $&g3_gm_pct
  set v1_vin_$setting = $&gain_v1_vin
  set v2_vin_$setting = $&gain_v2_vin
  set v3_v2_$setting = $&gain_v3_v2
  set v3_vin_$setting = $&gain_v3_vin
  set g2_$setting = $&g2_gm_pct
  set g2_exact_$setting = $&g2_exact_pct
  set g3_$setting = $&g3_gm_pct
  set filter_db_$setting = $&filter_db
  set channel_db_$setting = $&channel_db
end

* report both settings
let nodeloss_v1_vin = $v1_vin_0
let nodeloss_v2_vin = $v2_vin_0
let nodeloss_v3_v2 = $v3_v2_0
let nodeloss_v3_vin = $v3_vin_0
let nodeloss_g2_gm_pct = $g2_0
let nodeloss_g2_exact_pct = $g2_exact_0
let nodeloss_g3_gm_pct = $g3_0
let nodeloss_filter_db = $filter_db_0
let nodeloss_channel_db = $channel_db_0
print nodeloss_v1_vin nodeloss_v2_vin nodeloss_v3_v2 nodeloss_v3_vin
print nodeloss_g2_gm_pct nodeloss_g2_exact_pct nodeloss_g3_gm_pct nodeloss_filter_db nodeloss_channel_db
let boost15_v3_v2 = $v3_v2_15
let boost15_v3_vin = $v3_vin_15
let boost15_g3_gm_pct = $g3_15
let boost15_filter_db = $filter_db_15
let dc_change_db = $filter_db_15 - $filter_db_0
let channel_change_db = $channel_db_15 - $channel_db_0
print boost15_v3_v2 boost15_v3_vin boost15_g3_gm_pct boost15_filter_db dc_change_db channel_change_db
.endc
.end
