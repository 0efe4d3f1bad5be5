* records: noise spectra against boost
.include model_card.inc
.include bridge.inc
VSIGP INP BP dc 0 ac 0.5
VSIGN BN INN dc 0 ac 0.5

.control
foreach code 0 4 8 12 15
  alterparam bst = $code
  reset
  destroy all
  noise v(outp,outn) vsigp dec 20 1k 20meg
  let vout_uv = 1e6*onoise_total
  set vout_uv = $&vout_uv
  setplot previous
  let n_in = inoise_spectrum
  let n_out = onoise_spectrum
  * point 60 of 20 a decade from 1 kHz is 1 MHz
  let at_hz = frequency[60]
  let vn_in_nv = 1e9*n_in[60]
  wrdata noise_c$code n_in n_out
  echo record noise code $code at_hz $&at_hz vn_in_nv $&vn_in_nv vout_uv $vout_uv
end
.endc
.end
