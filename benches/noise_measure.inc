* input and output noise of the differential output
* Reads the shell variables noise_source (the input source), noise_from and
* noise_to (Hz, the band of the output noise) and noise_at (Hz, where the
* input density is read). Prints vout_uv, the output noise over the band in
* uVrms, and vn_in_nv, the input-referred density at noise_at in nV/rtHz.
destroy all
noise v(outp,outn) $noise_source dec 20 $noise_from $noise_to 1
.include plot_check.inc
let vout_uv = 1e6*onoise_total
echo vout_uv = $&vout_uv
destroy all
noise v(outp,outn) $noise_source lin 1 $noise_at $noise_at
.include plot_check.inc
let vn_in_nv = 1e9*inoise_spectrum
echo vn_in_nv = $&vn_in_nv
