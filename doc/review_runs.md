# Review runs

The decks in `benches/review/` check findings R1 to R7 of the design review on the schematic
netlists. To run one, add it as a `[[bench]]` to a copy of `signoff/cumgm.toml` and call the
simulator front end:

    cp signoff/cumgm.toml build/review.toml
    signoff sim build/review.toml levels --corner tt --out build/review_levels

`noise_split` needs `post = "tclsh benches/review/noise_split.tcl"` and `gm_twotone` needs
`post = "tclsh benches/im3.tcl"` in their entries. Give each corner its own `--out` folder, because
a run empties its folder first.

The channel decks find their own trim code, or take one with `--at search=0 --at code=N` where the deck has that parameter. You can also run a deck directly with `tclsh scripts/deck.tcl benches/review/NAME.sp CORNER FOLDER`, and then its post script on the folder.

## Results on the second cut

| deck | what it shows | result | run folder |
|---|---|---|---|
| `noise_split.sp` (R3, H4) | input-referred noise at 1 MHz, wide, BOOST 0, and its split by block | ss_hot, code 6, with the preamp load before the 4.7 % raise: 12.18 nV/√Hz; with the final load: 11.83 nV/√Hz, filter part 9.03; at this revision, ss, 3.0 V, 125 °C, bcs, code 5: 11.59 nV/√Hz on the extracted core (preamp 6.56), and on the schematic core preamp 6.56, gmcells 6.40, Gilbert quads 6.89, Gilbert loads 1.59, CMFB 1.00, 11.62 in all | `build/review/noise_split_ss_hot`, `build/review/noise_split_xing`, `build/review/noise_split_xing_sch` |
| `levels.sp` (R2, H3, H11) | Vds − Vdsat of every conducting MOS device at BOOST 0 and 15, switches and logic excepted (`make levels CORNER=tt`) | least margin 94.9 mV at tt (code 3), 76.4 mV at ss_hot (code 6), 89.8 mV at ss_cold (code 3) and 107.9 mV at ff_cold (code 0); every device under 100 mV is a Gilbert input device at BOOST 0, and at BOOST 15 every device keeps 100 mV | `build/review/levels_CORNER` |
| `gm_twotone.sp` (R1, H6) | IM3 of one gmcell at code 0, two tones of 86 mV peak | −42.6, −46.0, −41.4 and −40.1 dBc at tt, ss_hot, ss_cold and ff_cold | `build/review/gm_twotone_CORNER` |
| `excess_phase.sp` (R5) | gmcell phase at 10 MHz against 1 kHz, and the bank switch at 2.5 MHz | gmcell at most 0.20° at any corner and code; switch at most 0.19° | `build/review/excess_phase_CORNER` |
| `im3_split.sp`, `gil_residue.sp` (H6, P5) | IM3 at TRIM 0, 150 mVpp a tone, split into the preamp's products carried through the filter, the Gilbert cells' residue at BOOST 0 (the three schematic cells driven with the channel's own terminal waveforms, an upper bound) and the rest in phase (`make im3split`, ff_cold unless `SPLIT_CORNER` is given) | at this revision, ff_cold, extracted core: total −34.99 dBc on the 2f2 − f1 side (−38.64 on 2f1 − f2), preamp −58.66, Gilbert residue −61.56, gmcells and CMFB −36.01 against the budget's −56, −56 and −39 dBc; the f1 + f2 and f2 − f1 products at the output −41.16 and −40.05 dBc. Before the Gilbert rework (drawn core): total −36.23, preamp −69.30, Gilbert residue −62.47, gmcells and CMFB −36.87 | `build/review/im3_split_ff_cold` |
| `nodeloss.sp` (R4), `range_toggle.sp` (R7) | node losses; CM excursion on a RANGE change | not rerun on this cut | |

The noise split at ss_hot, in nV/√Hz at the input and as a share of the output noise power:

| block | ss_hot |
|---|---|
| preamp | 7.67 (40 %) |
| gmcells | 6.32 (27 %) |
| Gilbert input and steering devices, with their tails | 6.82 (31 %) |
| Gilbert loads | 1.48 (1.5 %) |
| CMFB | 0.90 (0.6 %) |
| bias (biasgen, boostctl) and banks | below 0.01 |
| 1/f part of all blocks | 3.51 (8.3 %) |

The filter's part, 9.46 nV/√Hz, is over the 8.0 allocated to it. The channel gain at 1 MHz was 3.47 there, and the Gilbert cells' output conductance at BOOST 0 takes 0.7 dB of it, so the filter's noise weighs more at the input than planned. The preamp load was raised by 4.7 % after this run, and the noise row then reads 11.84 nV/√Hz at ss_hot.
