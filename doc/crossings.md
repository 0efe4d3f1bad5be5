# Corner crossings

Written by scripts/runs.tcl (make corners): each block's own deck in benches/blocks on the schematic, at corners that cross the locked ones.

## preamp

- ss, 3.0 V, -40 C: ran, out_cm_err_mv = -6.64224e+00, supply_ma = 9.286621e-01, tail_ua = 6.546271e+02, sink_ua = 4.182947e+02, cascode_ua = 9.115555e+01, fold_v = 8.282056e-01, top_v = 1.602029e+00, cmo_v = 1.981960e+00, gain_db = 1.289785e+01, corner_hz = 7.066858e+07, bandwidth_mhz = 7.066858e+01, vn_in_nv = 5.426670e+00, cm_ugf_hz = 6.968683e+07, phase_at_ugf = -1.240461e+02, pm_deg = 5.595390e+01, cm_loop_db = 4.516173e+01, tone_mvpp = 1.495662e+02, im3_dbc = -7.85973e+01, margin_min_mv = 168.284
- ff, 3.0 V, 125 C: ran, out_cm_err_mv = 2.409389e+00, supply_ma = 9.366197e-01, tail_ua = 6.610728e+02, sink_ua = 4.215015e+02, cascode_ua = 9.096470e+01, fold_v = 7.112006e-01, top_v = 1.570500e+00, cmo_v = 2.223000e+00, gain_db = 1.131932e+01, corner_hz = 7.777217e+07, bandwidth_mhz = 7.777217e+01, vn_in_nv = 7.198754e+00, cm_ugf_hz = 5.625607e+07, phase_at_ugf = -1.280603e+02, pm_deg = 5.193970e+01, cm_loop_db = 4.389275e+01, tone_mvpp = 1.495406e+02, im3_dbc = -6.85525e+01, margin_min_mv = 67.375
- ss, 3.0 V, 125 C, res and cap bcs: ran, out_cm_err_mv = 3.912947e+00, supply_ma = 9.254141e-01, tail_ua = 6.560767e+02, sink_ua = 4.165165e+02, cascode_ua = 8.848103e+01, fold_v = 7.030795e-01, top_v = 1.566042e+00, cmo_v = 2.095288e+00, gain_db = 1.121958e+01, corner_hz = 7.936887e+07, bandwidth_mhz = 7.936887e+01, vn_in_nv = 7.271281e+00, cm_ugf_hz = 5.488153e+07, phase_at_ugf = -1.280151e+02, pm_deg = 5.198490e+01, cm_loop_db = 4.359618e+01, tone_mvpp = 1.495765e+02, im3_dbc = -7.00789e+01, margin_min_mv = 60.1118
- ff, 3.6 V, -40 C, res and cap wcs: ran, out_cm_err_mv = -4.74034e+00, supply_ma = 9.625502e-01, tail_ua = 6.750501e+02, sink_ua = 4.334836e+02, cascode_ua = 9.618656e+01, fold_v = 8.582609e-01, top_v = 1.618087e+00, cmo_v = 2.711874e+00, gain_db = 1.303981e+01, corner_hz = 6.971127e+07, bandwidth_mhz = 6.971127e+01, vn_in_nv = 5.359537e+00, cm_ugf_hz = 7.408753e+07, phase_at_ugf = -1.247366e+02, pm_deg = 5.526340e+01, cm_loop_db = 4.628893e+01, tone_mvpp = 1.495534e+02, im3_dbc = -7.82622e+01, margin_min_mv = 182.953

## gmcell

- ss, 3.0 V, -40 C: ran, ctn_null = 8.498497e-01, supply_ua = 8.670181e+01, vcm_v = 1.344329e+00, ctn_v = 8.498500e-01, margin_min_mv = 7.178936e+01, gm_ms = 5.813715e-01, phase_excess_deg = -8.31032e-02, gout_pct = 5.301286e-01
- ff, 3.0 V, 125 C: ran, ctn_null = 6.523751e-01, supply_ua = 8.768580e+01, vcm_v = 1.158327e+00, ctn_v = 6.523750e-01, margin_min_mv = 1.084872e+01, gm_ms = 4.716206e-01, phase_excess_deg = -1.90099e-01, gout_pct = 6.656795e-01
- ss, 3.0 V, 125 C, res and cap bcs: ran, ctn_null = 7.506204e-01, supply_ua = 8.709493e+01, vcm_v = 1.260572e+00, ctn_v = 7.506200e-01, margin_min_mv = 5.824490e+00, gm_ms = 4.503976e-01, phase_excess_deg = -1.61206e-01, gout_pct = 6.161850e-01
- ff, 3.6 V, -40 C, res and cap wcs: ran, ctn_null = 7.514611e-01, supply_ua = 8.883579e+01, vcm_v = 1.257098e+00, ctn_v = 7.514610e-01, margin_min_mv = 8.649673e+01, gm_ms = 6.142102e-01, phase_excess_deg = -1.09059e-01, gout_pct = 5.571804e-01

## gilbert

- ss, 3.0 V, -40 C: ran, gm_b0_ms = -2.31221E-09, gm_b1_ms = 0.285787, gm_b2_ms = 0.573359, gm_b3_ms = 0.873592, gm_b4_ms = 1.16847, gm_b5_ms = 1.48077, gm_b6_ms = 1.7514, gm_b7_ms = 1.9152, gm_b8_ms = 1.96577, gm_b9_ms = 1.98784, gm_b10_ms = 1.9962, gm_b11_ms = 2.0014, gm_b12_ms = 2.00527, gm_b13_ms = 2.00896, gm_b14_ms = 2.01224, gm_b15_ms = 2.01528, gm0_ms = -2.31221E-09, gm15_ms = 2.01528, k_ratio = 4.00653, k_monotonic = 1, gout0_us = 10.1704, gout15_us = 0.763976, gout_us = 10.1704, cin0_ff = 131.976, cin15_ff = 133.259, cin_change_pct = 0.972325, cout0_ff = 189.272, cout15_ff = 190.965, cout_change_pct = 0.894814, pole_mhz = 279.543, noise0_pa = 6.31046, noise15_pa = 10.5906, noise15_nv = 5.25514, supply_ua = 265.02, out_cm_ua = 0.891499, vsteer_v = 1.75867, vc_mv = 596.28, margin_min_mv = 120.55
- ff, 3.0 V, 125 C: ran, gm_b0_ms = 5.36086E-06, gm_b1_ms = 0.1309, gm_b2_ms = 0.261468, gm_b3_ms = 0.395123, gm_b4_ms = 0.525459, gm_b5_ms = 0.664759, gm_b6_ms = 0.805233, gm_b7_ms = 0.947168, gm_b8_ms = 1.06071, gm_b9_ms = 1.18866, gm_b10_ms = 1.29583, gm_b11_ms = 1.37719, gm_b12_ms = 1.42949, gm_b13_ms = 1.46306, gm_b14_ms = 1.48249, gm_b15_ms = 1.49407, gm0_ms = 5.36086E-06, gm15_ms = 1.49407, k_ratio = 2.97032, k_monotonic = 1, gout0_us = 10.6861, gout15_us = 1.46467, gout_us = 10.6861, cin0_ff = 135.051, cin15_ff = 136.009, cin_change_pct = 0.709154, cout0_ff = 190.363, cout15_ff = 200.574, cout_change_pct = 5.36365, pole_mhz = 231.393, noise0_pa = 7.5238, noise15_pa = 10.8358, noise15_nv = 7.25251, supply_ua = 277.376, out_cm_ua = -1.01522, vsteer_v = 1.80958, vc_mv = 464.796, margin_min_mv = 25.8138
- ss, 3.0 V, 125 C, res and cap bcs: ran, gm_b0_ms = 4.27719E-06, gm_b1_ms = 0.113813, gm_b2_ms = 0.22704, gm_b3_ms = 0.343037, gm_b4_ms = 0.454858, gm_b5_ms = 0.575638, gm_b6_ms = 0.697679, gm_b7_ms = 0.822735, gm_b8_ms = 0.920127, gm_b9_ms = 1.04076, gm_b10_ms = 1.14983, gm_b11_ms = 1.24247, gm_b12_ms = 1.30912, gm_b13_ms = 1.35743, gm_b14_ms = 1.38734, gm_b15_ms = 1.40557, gm0_ms = 4.27719E-06, gm15_ms = 1.40557, k_ratio = 2.79438, k_monotonic = 1, gout0_us = 8.69039, gout15_us = 1.00471, gout_us = 8.69039, cin0_ff = 128.643, cin15_ff = 129.779, cin_change_pct = 0.882976, cout0_ff = 186.252, cout15_ff = 189.763, cout_change_pct = 1.88526, pole_mhz = 229.172, noise0_pa = 7.41157, noise15_pa = 10.8328, noise15_nv = 7.70705, supply_ua = 271.52, out_cm_ua = -1.13866, vsteer_v = 1.78783, vc_mv = 445.526, margin_min_mv = 17.6335
- ff, 3.6 V, -40 C, res and cap wcs: ran, gm_b0_ms = -3.03564E-09, gm_b1_ms = 0.350595, gm_b2_ms = 0.705518, gm_b3_ms = 1.07529, gm_b4_ms = 1.43758, gm_b5_ms = 1.77874, gm_b6_ms = 1.98637, gm_b7_ms = 2.05459, gm_b8_ms = 2.06987, gm_b9_ms = 2.07679, gm_b10_ms = 2.081, gm_b11_ms = 2.08449, gm_b12_ms = 2.08751, gm_b13_ms = 2.0904, gm_b14_ms = 2.09304, gm_b15_ms = 2.09551, gm0_ms = -3.03564E-09, gm15_ms = 2.09551, k_ratio = 4.16602, k_monotonic = 1, gout0_us = 12.6092, gout15_us = 1.05712, gout_us = 12.6092, cin0_ff = 138.231, cin15_ff = 139.83, cin_change_pct = 1.15667, cout0_ff = 192.943, cout15_ff = 204.372, cout_change_pct = 5.9238, pole_mhz = 275.31, noise0_pa = 6.35233, noise15_pa = 10.3827, noise15_nv = 4.95472, supply_ua = 265.012, out_cm_ua = 1.78431, vsteer_v = 1.56175, vc_mv = 662.362, margin_min_mv = 36.6442

## cmfb

- ss, 3.0 V, -40 C: ran, cm_error_mv = 5.433206e+00, overshoot_pct = 1.124335e+02, settle_us = 4.592600e-01, supply_ua = 3.447694e+01
- ff, 3.0 V, 125 C: ran, cm_error_mv = -1.46035e+00, overshoot_pct = 1.232628e+02, settle_us = 1.592710e-01, supply_ua = 3.450109e+01
- ss, 3.0 V, 125 C, res and cap bcs: ran, cm_error_mv = 3.211329e-01, overshoot_pct = 1.179123e+02, settle_us = 1.612020e-01, supply_ua = 3.379094e+01
- ff, 3.6 V, -40 C, res and cap wcs: failed

## capbank

- ss, 3.0 V, -40 C: ran, ctn_null = 8.498497e-01, ron_ohm = 4.053507e+00, nmos_share = 9.994607e-01, node_v = 1.344329e+00, c_wide_pf = 6.136960e+00, c_narrow_pf = 3.122815e+01, ratio = 5.088538e+00, switch_phase_deg = -8.55905e-02
- ff, 3.0 V, 125 C: ran, ctn_null = 6.523565e-01, ron_ohm = 4.293028e+00, nmos_share = 9.991779e-01, node_v = 1.158239e+00, c_wide_pf = 5.228860e+00, c_narrow_pf = 2.672431e+01, ratio = 5.110924e+00, switch_phase_deg = -7.62553e-02
- ss, 3.0 V, 125 C, res and cap bcs: ran, ctn_null = 7.506171e-01, ron_ohm = 6.147043e+00, nmos_share = 9.990994e-01, node_v = 1.260557e+00, c_wide_pf = 5.220590e+00, c_narrow_pf = 2.642055e+01, ratio = 5.060837e+00, switch_phase_deg = -1.08389e-01
- ff, 3.6 V, -40 C, res and cap wcs: ran, ctn_null = 7.514611e-01, ron_ohm = 1.625511e+00, nmos_share = 9.999919e-01, node_v = 1.257098e+00, c_wide_pf = 6.136800e+00, c_narrow_pf = 3.151831e+01, ratio = 5.135952e+00, switch_phase_deg = -3.45298e-02

## biasgen

- ss, 3.0 V, -40 C: ran, ctn_null = 8.663775e-01, gm0_ms = 3.885495e-01, gm1_ms = 4.287266e-01, gm2_ms = 4.755428e-01, gm3_ms = 5.247165e-01, gm4_ms = 5.813715e-01, gm5_ms = 6.414899e-01, gm6_ms = 7.124026e-01, gm7_ms = 7.860308e-01, span = 2.022987e+00, step_error_pct = 4.108294e-01, vcm_v = 1.344329e+00, vcm_trim0_v = 1.449537e+00, supply_ua = 5.862956e+01, supply_max_ua = 6.800858e+01
- ff, 3.0 V, 125 C: ran, ctn_null = 6.745051e-01, gm0_ms = 3.152233e-01, gm1_ms = 3.504129e-01, gm2_ms = 3.856613e-01, gm3_ms = 4.287168e-01, gm4_ms = 4.716206e-01, gm5_ms = 5.242738e-01, gm6_ms = 5.770371e-01, gm7_ms = 6.414548e-01, span = 2.034922e+00, step_error_pct = 5.357027e-01, vcm_v = 1.158327e+00, vcm_trim0_v = 1.266836e+00, supply_ua = 6.317042e+01, supply_max_ua = 7.325908e+01
- ss, 3.0 V, 125 C, res and cap bcs: ran, ctn_null = 7.735441e-01, gm0_ms = 3.010378e-01, gm1_ms = 3.342515e-01, gm2_ms = 3.682903e-01, gm3_ms = 4.089300e-01, gm4_ms = 4.503976e-01, gm5_ms = 5.000957e-01, gm6_ms = 5.510557e-01, gm7_ms = 6.118558e-01, span = 2.032488e+00, step_error_pct = 4.154446e-01, vcm_v = 1.260572e+00, vcm_trim0_v = 1.371007e+00, supply_ua = 6.306589e+01, supply_max_ua = 7.314692e+01
- ff, 3.6 V, -40 C, res and cap wcs: ran, ctn_null = 7.674811e-01, gm0_ms = 4.104932e-01, gm1_ms = 4.532895e-01, gm2_ms = 5.024280e-01, gm3_ms = 5.548074e-01, gm4_ms = 6.142102e-01, gm5_ms = 6.782499e-01, gm6_ms = 7.526594e-01, gm7_ms = 8.310803e-01, span = 2.024590e+00, step_error_pct = 3.352684e-01, vcm_v = 1.257098e+00, vcm_trim0_v = 1.363011e+00, supply_ua = 5.989757e+01, supply_max_ua = 6.939270e+01

## boostctl

- ss, 3.0 V, -40 C: ran, vc_b0_mv = -3.34215E-07, vc_b1_mv = 41.0962, vc_b2_mv = 81.7113, vc_b3_mv = 122.694, vc_b4_mv = 161.538, vc_b5_mv = 202.41, vc_b6_mv = 242.802, vc_b7_mv = 283.558, vc_b8_mv = 315.842, vc_b9_mv = 356.495, vc_b10_mv = 396.669, vc_b11_mv = 437.204, vc_b12_mv = 475.62, vc_b13_mv = 516.039, vc_b14_mv = 555.981, vc_b15_mv = 596.28, vc_full_mv = 596.28, vc0_mv = -3.34215E-07, inl_lsb = 0.133183, vc_monotonic = 1, vsteer_v = 1.75867, vsteer0_v = 1.78513, vsteer_shift_mv = -26.4595, unit_margin_mv = 262.372, supply_ua = 38.0566
- ff, 3.0 V, 125 C: ran, vc_b0_mv = 0.00130317, vc_b1_mv = 31.7979, vc_b2_mv = 63.2852, vc_b3_mv = 95.0332, vc_b4_mv = 125.355, vc_b5_mv = 157.056, vc_b6_mv = 188.448, vc_b7_mv = 220.098, vc_b8_mv = 246.028, vc_b9_mv = 277.635, vc_b10_mv = 308.935, vc_b11_mv = 340.492, vc_b12_mv = 370.635, vc_b13_mv = 402.143, vc_b14_mv = 433.344, vc_b15_mv = 464.8, vc_full_mv = 464.8, vc0_mv = 0.00130317, inl_lsb = 0.102978, vc_monotonic = 1, vsteer_v = 1.80958, vsteer0_v = 1.83177, vsteer_shift_mv = -22.1828, unit_margin_mv = 361.924, supply_ua = 37.7367
- ss, 3.0 V, 125 C, res and cap bcs: ran, vc_b0_mv = 0.00115082, vc_b1_mv = 30.6021, vc_b2_mv = 60.8477, vc_b3_mv = 91.4048, vc_b4_mv = 120.303, vc_b5_mv = 150.817, vc_b6_mv = 180.977, vc_b7_mv = 211.447, vc_b8_mv = 235.273, vc_b9_mv = 265.703, vc_b10_mv = 295.78, vc_b11_mv = 326.166, vc_b12_mv = 354.903, vc_b13_mv = 385.244, vc_b14_mv = 415.232, vc_b15_mv = 445.527, vc_full_mv = 445.527, vc0_mv = 0.00115082, inl_lsb = 0.118971, vc_monotonic = 1, vsteer_v = 1.78782, vsteer0_v = 1.80896, vsteer_shift_mv = -21.1427, unit_margin_mv = 289.244, supply_ua = 36.7122
- ff, 3.6 V, -40 C, res and cap wcs: ran, vc_b0_mv = -3.9631E-07, vc_b1_mv = 45.4399, vc_b2_mv = 90.462, vc_b3_mv = 135.758, vc_b4_mv = 179.279, vc_b5_mv = 224.433, vc_b6_mv = 269.171, vc_b7_mv = 314.178, vc_b8_mv = 352.187, vc_b9_mv = 397.06, vc_b10_mv = 441.517, vc_b11_mv = 486.24, vc_b12_mv = 529.212, vc_b13_mv = 573.785, vc_b14_mv = 617.944, vc_b15_mv = 662.362, vc_full_mv = 662.362, vc0_mv = -3.9631E-07, inl_lsb = 0.114938, vc_monotonic = 1, vsteer_v = 1.56175, vsteer0_v = 1.58231, vsteer_shift_mv = -20.5661, unit_margin_mv = 305.897, supply_ua = 39.8368

