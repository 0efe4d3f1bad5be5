# Review runs

The decks in `benches/review/` check findings R1 to R7 of the design review on the schematic
netlists. To run one, add it as a `[[bench]]` to a copy of `signoff/cumgm.toml` and call the
simulator front end:

    cp signoff/cumgm.toml build/review.toml
    signoff sim build/review.toml levels --corner tt --out build/review_levels

`noise_split` needs `post = "tclsh benches/review/noise_split.tcl"` and `gm_twotone` needs
`post = "tclsh benches/im3.tcl"` in their entries. Give each corner its own `--out` folder, because
a run empties its folder first.

The channel decks find their own trim code. At ss_hot the trim search does not finish, because
several of its narrow-range points converge only through ngspice's transient fallback (see
below). Give the code there with `--at search=0 --at code=7`; code 7 puts the wide corner at
10.0 MHz at ss_hot.

## Results

| deck | what it shows | tt | ss_hot | run folder |
|---|---|---|---|---|
| `levels.sp` (R1, R2, R6) | Vds − Vdsat of every conducting tail, input and steering device of gm1, gm4, the Gilbert cells on VIN and V1 and the preamp, at BOOST 0 and 15, less 0.1 V of swing | code 4: `levels_min_margin_mv` −100.6, at gm1's NMOS tail (0.6 mV below Vdsat) | code 7: −174.8, gm1's NMOS tail slice C 75 mV into triode | `build/review_levels`, `build/review_levels_ss_hot` |
| `nodeloss.sp` (R4) | DC gain of each node at 10 kHz and the stray conductance that it implies, at BOOST 0 and 15 | V1/VIN 0.0059, V2/VIN 0.960, V3/V2 0.921, V3/VIN 0.885; filter −1.06 dB; G2/Gm 4.1 %, G3/Gm 8.5 %; BOOST 15 changes the DC gain by −2.17 dB | V2/VIN 0.957, V3/V2 0.887; filter −1.43 dB; G2/Gm 4.5 %, G3/Gm 12.8 %; BOOST 15: −0.80 dB | `build/review_nodeloss`, `build/review_nodeloss_ss_hot` |
| `noise_split.sp` (R3) | input-referred noise at 1 MHz, wide, BOOST 0, and its split by block | 11.18 nV/√Hz | 13.91 nV/√Hz | `build/review_noise_split`, `build/review_noise_split_ss_hot` |
| `range_toggle.sp` (R7) | CM excursion of V1, V2, V3 from VCMF when RANGE changes 10 µs after an AVDD ramp, and from a settled start; time until each node is within 10 mV of its settled CM | wide to narrow 41.9 mV (V3), 0.13 µs; narrow to wide 31.7 mV, 0.03 µs; from a settled start 41.6 mV, 0.05 µs and 31.8 mV, 0.03 µs; largest switch gate 3.32 V | not run | `build/review_range_toggle` |
| `gm_twotone.sp` (R1) | IM3 of one gmcell at TRIM 0, two tones of 86 mV peak differential at 5 and 5.5 MHz, into a wide bank held by a cmfb | −40.1 dBc | −43.6 dBc | `build/review_gm_twotone`, `build/review_gm_twotone_ss_hot` |
| `excess_phase.sp` (R5) | gmcell transconductance phase at 10 MHz against 1 kHz, and the bank switch at 2.5 MHz in the narrow range | −0.52° at TRIM 0, −0.41° at TRIM 7; switch −0.28°, node admittance 0.25° from 90° | −0.61° and −0.48°; switch −0.58°, node 0.49° | `build/review_excess_phase`, `build/review_excess_phase_ss_hot` |

The noise split by block, in nV/√Hz at the input and as a share of the output noise power:

| block | tt | ss_hot |
|---|---|---|
| preamp | 8.52 (58 %) | 10.65 (59 %) |
| gmcells | 4.68 (17 %) | 5.55 (16 %) |
| Gilbert input and steering devices, with their tails | 5.19 (22 %) | 6.63 (23 %) |
| Gilbert loads (ML, RD, MC and their gate switches) | 1.87 (2.8 %) | 2.32 (2.8 %) |
| CMFB | 0.13 | 0.14 |
| bias (biasgen, boostctl) | below 0.01 | below 0.01 |
| 1/f part of all blocks | 3.54 (10 %) | 4.34 (9.7 %) |

The overdrive that `levels.sp` prints, in mV:

| device | tt, code 4 | ss_hot, code 7 |
|---|---|---|
| gmcell base input pair, PMOS | 241 to 250 | 307 to 316 |
| gmcell base input pair, NMOS | 294 to 324 | 295 to 404 |
| Gilbert input pair | 82 to 96 | 102 to 114 |
| Gilbert steering, balanced | 138 to 143 | 173 to 178 |
| Gilbert steering, fully steered | 205 to 212 | 262 to 268 |

## What looked wrong

- gm1's NMOS tail sits at Vdsat at tt and 63 to 75 mV into triode at ss_hot at every setting. Its
  inputs sit at the preamp's output CM (1.11 V at tt, 1.15 V at ss_hot), not at VCMF. At ss_hot the
  preamp's load return XMRET is 21 mV into triode as well.
- The input pair of the Gilbert cell on V1 keeps only 26 to 37 mV above Vdsat at tt, less than the
  swing allowance. Its overdrive of 82 to 96 mV is below the planned 0.15 V, and the full-steer
  steering overdrive reaches 0.27 V at ss_hot.
- Newton finds no operating point at BOOST 15 after an `alter` of the BOOST pins. With the
  earlier 73 µm VCMF divider, ngspice's default transient fallback stopped before the six idle
  banks had charged through VCMF and left VCMF at 1.19 V instead of 1.65 V. The review decks set
  `optran 0 0 0 10n 100u 0`, which reaches 1.65 V. Their logs show the fallback in `levels`,
  `nodeloss` and `noise_split` at both corners, always with that setting; the other runs need
  none. The BOOST 15 figures in `build/dev_boost` and `build/dev_gdelay` came through the
  default fallback, so rerun those benches before you use them.
- The transient fallback takes VRG's pulse value, the wide range, not the dc value that `alter`
  set (a two-element deck shows it). A narrow-range point solved through the fallback is
  therefore a wide-range point. With the fallback on, seven of the eight codes of the trim search
  at ss_hot read the narrow corner at the wide one (5.2 MHz narrow at code 0), and the search
  would pick code 3. `trim_search.inc` now turns the fallback off, so at ss_hot it stops instead.
- The filter loses 1.06 dB at tt and 1.43 dB at ss_hot, against 0.4 dB. V2 alone gives
  G2/gm3 = V1/V2 = 0.62 %, so most of the V2 loss is gm1 being about 3.4 % weaker than gm2. The V3
  node's stray conductance is 8.5 % of Gm at tt. At DC the highpass sum VIN − V1 − V2 is 3.4 % of
  VIN rather than zero, and the Gilbert cells add k times it to V3. That accounts for about 1.2 dB
  of the 2.2 dB that full boost takes off the DC gain at tt (0.8 dB at ss_hot).
- The noise is 11.2 nV/√Hz at tt and 13.9 at ss_hot, against a budget of 9.9 and 11.2 and a limit
  of 12. The preamp alone gives 8.5 nV/√Hz at tt: its degeneration resistors give 31 % of the
  output noise power and the source resistors of its bleed current sources 10 %. All 45 poly
  resistors (rppd and rhigh) make noise, and no contribution is negative.
- The gmcell's excess phase is 0.52° at TRIM 0 at tt, against 0.5°. The bank switch gives 0.28° at
  tt and 0.58° at ss_hot, against 0.2°.
- The CMFB loops leave a static CM error on V3 of 22 mV at tt and −38 mV (BOOST 0) to −89 mV
  (BOOST 15) at ss_hot, against 30 mV. The RANGE toggle itself is clean with the 22 µm VCMF
  divider; with the earlier 73 µm one the idle banks had not charged 10 µs after the ramp, and the
  same toggle moved V2 by 247 mV.
- In `startup.sp` the operating point takes VDD's dc value, the full supply, not the ramp's value
  at t = 0, so its ramp starts from a powered circuit. `range_toggle.sp` sets VDD's dc value to 0
  before its ramps.

## Notes on the decks

- `levels.sp` leaves out devices under 0.2 µA: switched-off slices and the steered-off side.
  It prints the Gilbert loads apart as `levels_min_load_margin_mv` (606 mV at tt, 231 mV at
  ss_hot).
- `nodeloss.sp` uses V2/VIN = 1/(1 + G2/Gm) and V3/V2 = 1/(1 + G3/Gm), which hold for equal gm
  cells. gm1 and gmQ are sized apart, so the deck also prints the exact G2/gm3 from V1/V2. At
  BOOST 15 the V3 figure (39 % at tt) also carries the Gilbert cells' DC current and is no
  conductance.
- `gm_twotone.sp` takes IM3 from the output current, as the bank's dV/dt. The output voltage gives
  −38.5 dBc at tt, because the bank weights each product by 1/f.
- `excess_phase.sp` holds the gmcell's inputs and outputs at AVDD/2 with sources and sets CTN to
  the level with no output CM current.
