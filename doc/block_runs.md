# Block runs

Each leaf has a plain deck in `benches/blocks/` that runs it with its next stage as load. Where a leaf takes bias, it gets it from the channel's own `biasgen` and `boostctl` (10 µA IREF through 1 kΩ, TRIM 4, BOOST 0 unless stated), set up in `benches/blocks/bias.inc`. Sources hold the pins of neighbouring nodes at their levels, and each deck says which. `make blocks` runs every deck at tt and stops at the first failure. Each run leaves `run.sp`, `run.log` and `figures.txt` in its folder.

The figures below are from the schematic at tt (3.3 V, 27 °C). Every operating point converged without ngspice's transient fallback; half of those in `gilbert.sp` needed source stepping.

| deck | figures at tt | target | run folder |
|---|---|---|---|
| `preamp.sp` | gain_db 12.73, bandwidth_mhz 35.2, out_cm_v 1.112, supply_ma 0.898 | 12.0 ± 0.3 dB, ≥ 100 MHz, 1.131 ± 0.05 V, ≤ 0.85 mA | `build/blocks/preamp` |
| `gmcell.sp` | gm_ms 0.548, phase_excess_deg −0.497, supply_ua 82.5 | ≈ 0.5 mS, ≤ 0.5°, ≤ 85 µA | `build/blocks/gmcell` |
| `gilbert.sp` | gm0_ms 0.000, gm15_ms 1.921, k_ratio 3.50, supply_ua 289 | 0, ≈ 1.8 mS, 3.6, ≤ 270 µA | `build/blocks/gilbert` |
| `cmfb.sp` | cm_error_mv 10.9, overshoot_pct 82.9, settle_us 0.27, supply_ua 31.4 | ≤ 30 mV, none, none, ≤ 40 µA | `build/blocks/cmfb` |
| `capbank.sp` | c_wide_pf 8.53, c_narrow_pf 34.73, ratio 4.071, switch_phase_deg −0.281 | 8, 32, 4.00 ± 1 %, ≤ 0.2° | `build/blocks/capbank` |
| `biasgen.sp` | span 2.095, step_error_pct 3.48, vcmf_v 1.650, supply_ua 85.3 | 2.03, ≤ 1 %, 1.65 V, ≤ 100 µA | `build/blocks/biasgen` |
| `boostctl.sp` | vc_full_mv 860, vc_lsb_mv 83.7, vsteer_v 1.561, supply_ua 39.3 | full steer, 57.3 (full/15), none, ≤ 50 µA | `build/blocks/boostctl` |

## How the figures are taken

- The preamp's gain is taken against the bridge's differential signal. The bandwidth is the −3 dB point below the gain at 1 MHz. The CM target is gm1's NMOS Vgs in the same deck plus 0.2 V.
- Transconductances come from two AC runs on the loaded node. One drives the input, and the other drives a differential test current into the node. Dividing the first by the second leaves the cell's own Gm with its phase, whatever the node's capacitance and conductance. The Gilbert cell sits on a V3-like node with gm4, gm5, a capbank, the CMFB and the 2 pF ADC load. gm4 on the same node gives the Gm in k_ratio.
- `cmfb.sp` steps the current into each side of V1 by 5 µA in the wide range. The overshoot is the peak above the final level as a fraction of the final shift. The settling time is to 1 % of that shift.
- `capbank.sp` builds the whole of node V1, with the outputs of gm1, gmQ and gm2, the inputs of gmQ, gm3 and the second Gilbert cell, the CMFB and the wire estimate. It takes C at 10 MHz in the wide range and at 2.5 MHz in the narrow one.
- `biasgen.sp` nulls a gmcell's output CM current at each of the eight codes and reads its Gm. span is the Gm ratio of code 7 to code 0, because that is the ratio the 2.03 target is set for. The tail current ratio is 2.30 and is in the log.

## What looks wrong

- **Preamp bandwidth.** 35 MHz against ≥ 100 MHz, as `design_notes.md` already records. The preamp also draws 0.898 mA, 6 % over its 0.85 mA. Its gain of 12.73 dB is above the Blocks table's 12.0 ± 0.3 dB, but `design_notes.md` raises it on purpose to make up the filter's 1.06 dB DC loss, so one of the two documents needs to change.
- **gmcell excess phase.** −0.497° at code 4 leaves no margin to the 0.5° limit. `benches/review/excess_phase.sp` reads −0.52° at code 0.
- **Gilbert current.** 289 µA is 7 % over the 270 µA budget. k is 3.50 against the designed 3.6, which uses 2.7 % of the 15 % allowance. gm0 is zero only because the deck has no mismatch.
- **CMFB step.** The 83 % overshoot is not ringing. The CM rises at the node's slew rate for 50 ns, peaks 13.6 mV above its start, and then falls back monotonically to a shift of 7.4 mV. The large figure comes from the low DC loop transconductance: 5 µA moves the CM by 7.4 mV, about 0.67 mS a side. The loop's phase margin is for `benches/stability.sp` to judge. Only the wide range is run here.
- **Capbank.** The wide/narrow ratio of 4.071 is 1.8 % off 4.00, outside its ±1 %, and both capacitances are high (8.53 pF and 34.73 pF against 8 and 32). The switch phase of −0.28° at 2.5 MHz is over the 0.2° limit, as the review deck also found.
- **Trim steps.** span is 2.095 against 2.03, and the worst code is 3.5 % off the geometric step against ±1 %. The width steps (TRIM[1], TRIM[2]) land within 1 %. The TRIM[0] current step is 1.237 instead of 1.223, and Gm rises as about I^0.57, so that step gives ×1.129 instead of ×1.106.
- **Boost DAC.** VC is not monotonic: it falls from 450 mV at code 7 to 440 mV at code 8, and code 4 is only 14 mV above code 3. At full code the bit sinks carry 1.62, 2.75, 4.69 and 8.88 µA instead of 1:2:4:8. The narrow bits carry more than their share of width, so building each bit from repeated unit devices should fix this. VSTEER also falls from 1.93 V at BOOST 0 to 1.56 V at 15. At full steer, the input pair of a Gilbert cell with its inputs at VCMF keeps only 40 mV of Vds above Vdsat, against the 100 mV the architecture asks for.
