Design review
=============

The plan was reviewed before design work, a second set of cases was worked through the first cut, and the revised plan was read once more. A fourth round (C1 to C10) took the drawn core to the corner crossings, and a fifth (Q1 to Q5) read the fixes planned for it. This table keeps each finding that held, with the fix that went into the design and the run that covers it. Results named "on the extracted core" are from ``signoff run signoff/cumgm.toml`` with the drawn filter core simulated from its extraction; the others are from schematic runs of the channel and of the leaf decks in ``doc/block_runs.md`` on the second cut, before the core was drawn. A run marked "not built yet" does not exist, and a run marked "not rerun" was run on the first cut only. The C and Q rows name the crossings run by ``make corners`` (``doc/crossings.md``) and the review decks run at this revision. The review decks are described in ``doc/review_runs.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run, and result
   * - R1
     - A trim that moves only current moves each cell's overdrive as C/β, from 0.56× of tt at ff_cold to 1.83× at ss_hot. No single overdrive then meets IM3 at ff_cold and headroom at ss_hot.
     - Blocks im3 and the corner at ss_hot
     - TRIM[2:1] switch parallel slices of width and current, and TRIM[0] scales the current, so overdrive moves only as 1/√β. The NMOS pairs carry source degeneration for linearity.
     - The im3 row on the extracted core: −42.2 dBc at tt, −43.8 dBc at ss_hot, −41.4 dBc at ss_cold, −39.9 dBc at ff_cold. ``benches/review/gm_twotone.sp``, one cell at code 0 and 86 mV a tone: −42.6, −46.0, −41.4 and −40.1 dBc.
   * - R2
     - Headroom binds at ss_hot with TRIM 7. A stacked Gilbert cell loses its input device's saturation at full steer, and a replica on untrimmed current sets VSTEER low.
     - Risks boost, gdelay and the corner at ss_hot
     - VSTEER comes from a replica of a Gilbert input and steering half at VCM on the trimmed VBN line (H11).
     - Gilbert block deck at full steer: least margin 155, 154, 178 and 184 mV at tt, ss_hot, ss_cold and ff_cold with the inputs together, 90 to 121 mV with them 0.2 V apart. The channel levels deck (``make levels``): at BOOST 15 every device keeps 100 mV at every corner. At BOOST 0 the Gilbert input devices keep only 94.9 mV at tt, 76.4 mV at ss_hot and 89.8 mV at ss_cold (107.9 mV at ff_cold), because VSTEER is set for full steer and the balanced steering devices leave DA lower. That exception is closed: the levels deck now finds every device at 100 mV or more at BOOST 0 at every corner and crossing where it finds an operating point (C5).
   * - R3
     - Input noise budgeted at 27 °C misses 12 nV/√Hz at ss_hot once kT, rppd, the Gilbert current sources and the NMOS 1/f noise are counted.
     - Blocks noise_in
     - Budget at ss_hot, split by block (H4).
     - The noise_in row on the extracted core gives 9.93, 11.76, 8.26 and 8.54 nV/√Hz at tt, ss_hot, ss_cold and ff_cold, and the output noise 125, 144, 113 and 108 µVrms. The split at ss_hot is under H4.
   * - R4
     - The filter's DC loss was not budgeted, and node losses put the channel near 11 dB at tt and below it at ss_hot.
     - Blocks function and function_tt
     - Sense resistors of 1 MΩ a side, gmcell output conductance 0.6 % of Gm, all gmcells equal, and the loss made up in the preamp gain, which sits 0.4 dB above 12 dB.
     - The function rows on the extracted core: 11.59, 11.22, 12.25 and 11.69 dB at tt, ss_hot, ss_cold and ff_cold. The Gilbert cells still load V3 with 8 to 13 µS each at BOOST 0, against a budget of 3 % of Gm for the node, and take 0.7 dB at 1 MHz at ss_hot.
   * - R5
     - Excess phase of the cells and of the bank switch moves the two ranges' corners apart, and the trim span missed the corners' spread.
     - Blocks f3db_wide and f3db_narrow
     - Cross-coupled 51 fF MIMs cancel the gmcell lag, the bank switch is a 1200 µm NMOS, and the trim step is 1.106 with a span of 2.03.
     - The trim rows on the extracted core at the chosen code, wide and narrow: −1.1 and +1.2 % at tt (code 3), +3.6 and +4.0 % at ss_hot (code 6), +0.9 and +1.3 % at ss_cold (code 3), −1.0 and +3.6 % at ff_cold (code 1). gmcell excess phase at most 0.20° at 10 MHz, bank switch at most 0.19° at 2.5 MHz.
   * - R6
     - With the preamp load current from a fixed IREF, its output CM spans 1.24 to 1.52 V, so gm1's NMOS tail or the PMOS pair leaves saturation at a crossing.
     - Blocks function at a crossing
     - The preamp is folded and a CM loop holds its output at VCM (P2, H3).
     - Preamp block deck: CM error −6.6 to −1.0 mV at the four corners, loop phase margin 54 to 56°. The stability row covers the loop in the channel. ``make corners`` (``doc/crossings.md``): at the hot 3.0 V crossings the preamp gives 11.2 to 11.3 dB and keeps 60 to 67 mV of margin, which is open and listed in ``signoff/pending``.
   * - R7
     - The idle bank plate had no DC path in the wide range, so engaging the bank stepped every node's CM, and control gates saw 3.6 V.
     - Risks startup and every RANGE change
     - A series top-plate switch and a transmission gate that holds the idle bank at VCM. Devices that see AVDD use L of at least 0.6 µm (NMOS) and 0.5 µm (PMOS).
     - The startup row in both ranges. ``benches/review/range_toggle.sp`` is not rerun on this cut.
   * - R8
     - At ff_cold the Gilbert input overdrive fell to 0.086 V, and at 0 dB boost the clipped current cancels only as well as the steering pairs match.
     - Risks im3
     - The slice trim keeps the input overdrive nearly constant.
     - ``make mc`` (``doc/mismatch_runs.md``), ten fixed-seed mismatch samples of the im3 bench at ff_cold on the extracted core: −39.5 to −40.6 dBc, inside the −36 dBc row in all ten and above the −40 dBc stretch row in seven. The same run finds boost_dc_shift at +0.68 and +0.52 dB in two of ten boost samples at tt, outside ±0.5 dB, which is listed in ``signoff/pending`` (mismatch_dc_shift).
   * - S1
     - A full-scale DC bridge signal (+37.5 mV) with BOOST 15 leaves the Vin and V2 Gilbert cells with less gm than the V1 cell, so the highpass no longer cancels.
     - Blocks boost and gdelay at full scale
     - The Vin and V2 cells are cross-wired, VINP against V2P and V2N against VINN (P1).
     - On the extracted core, boost_wide_held: 9.64, 9.47, 9.81 and 9.38 dB at tt, ss_hot, ss_cold and ff_cold. gdelay_wide_held: 3.9, 4.6, 3.8 and 3.9 %.
   * - S2
     - The corner, peak and delay rows are judged on schematics only, so a drawn core with extra wiring load or a swapped Gilbert output would pass.
     - Blocks a release
     - The core is drawn (``layout/filter.tcl``) and signed off on its own by ``signoff/filter.toml``, and every row of ``cumgm.toml`` runs on its extraction. The extracted wiring, 2.0 to 2.7 pF a node, stands in for six MIM units of each bank.
     - ``signoff/filter.toml``: DRC clean, LVS matching 1008 devices and 16 ports, core_boost_wide 9.35 dB worst (ff_cold) on the extracted core. The planted fault ``tests/faults/core_boost_crossed.patch`` (one Gilbert cell's outputs crossed in the layout) fails LVS. The trim rows on the extracted core pick codes 3, 6, 3 and 1.
   * - S3
     - A gm1 larger than gm2 makes the DC gain depend on BOOST.
     - Risks function and boost
     - All gmcells equal, and one VCM for the preamp output and every filter node (H3).
     - boost_dc_shift on the extracted core: +0.44, +0.44, +0.41 and +0.45 dB at tt, ss_hot, ss_cold and ff_cold, inside ±0.5 dB with little margin. The shift comes from the Gilbert cells' output conductance at V3, which falls from 10.2 to 0.76 µS a cell with the steering (``doc/design_notes.md``); ``make mc`` finds it outside ±0.5 dB in two of ten samples, listed in ``signoff/pending``.
   * - S4
     - 1/gm at 10 % of the preamp degeneration cannot fit the output level or the noise.
     - Blocks function at hot corners
     - The rule is dropped. The folded preamp holds 1/gm near a third of the degeneration, for 11.95 to 12.90 dB over the corners.
     - The function rows (R4) and the noise split at ss_hot (H4).
   * - H1
     - The Gilbert load-slice enables were PMOS passing VBPG at 0.74 to 1.11 V, so they never turned on, and the operating point failed at every corner but tt.
     - Blocks every corner
     - The load gates stay on VBPL and each slice enables its loads by PMOS switches at the top of its degeneration resistors, passing AVDD. Every enable follows the switch rule.
     - Every bench reaches its operating point by direct Newton at all four corners in ``signoff run``; none used gmin stepping except the start-up transients from zero supply and the Gilbert capacitance bench on the cell alone.
   * - H2
     - Series-switch midpoints, idle-slice sources and the DA, DB and ST nodes of idle Gilbert slices were held only by leakage.
     - Blocks every corner
     - Every idle gate and midpoint is clamped to its rail, an idle gmcell slice's source is held at an output and its SN pulled up, and an idle Gilbert slice's DA, DB and ST are pulled to AVDD.
     - The trim bench sweeps all eight codes in both ranges at the four corners and in ten mismatch samples, each by direct Newton.
   * - H3
     - The preamp output CM sat only 0.16 V above Vgs,n, so gm1's NMOS tail was in triode and the Vin Gilbert cell's gm differed from the V1 cell's.
     - Blocks boost_dc_shift
     - One VCM from a replica of a gmcell NMOS half, for the preamp output and every filter node: 1.195 V at ff_cold to 1.451 V at ss_hot code 6.
     - boost_dc_shift at every corner (S3); ``make levels`` at every corner, as R2.
   * - H4
     - Input noise at ss_hot extrapolated to 12.9 to 13.3 nV/√Hz from 11.18 at tt.
     - Blocks noise_in
     - Preamp at most 8.0 and filter at most 8.0 nV/√Hz at ss_hot.
     - ``benches/review/noise_split.sp`` at ss_hot, code 6, with the first preamp load: 12.18 nV/√Hz, of which preamp 7.67 (40 %), gmcells 6.32 (27 %), Gilbert quads 6.82 (31 %), Gilbert loads 1.48, CMFB 0.90 and 1/f 3.51 (8 %). The filter part, 9.46, is over its 8.0. Rerun on the schematic with the final preamp load at ss_hot, code 6 (``tclsh scripts/deck.tcl benches/review/noise_split.sp ss_hot OUT search=0 code=6``, then ``noise_split.tcl``): 11.83 nV/√Hz, of which preamp 7.64 (42 %), gmcells 6.02 (26 %), Gilbert quads 6.52 (30 %), Gilbert loads 1.41, CMFB 0.86 and 1/f 3.38 (8 %); the filter part, 9.03, is still over its 8.0, and the total is under 12. The split runs on the schematic only, because it groups the devices by their hierarchical names, which the flat extraction does not keep. The noise_in row on the extracted core gives 9.93, 11.76, 8.26 and 8.54 nV/√Hz at tt, ss_hot, ss_cold and ff_cold (R3).
   * - H5
     - Tying the preamp pair's well to its source lowers its drain limit below VCM.
     - Risks function and im3
     - Superseded by P2.
     - The preamp block deck: least margin 117 to 168 mV at the four corners.
   * - H6
     - IM3 at ff_cold TRIM 0 extrapolated to about −34 dBc from −38.0 at tt.
     - Blocks im3
     - NMOS source degeneration in every gmcell slice.
     - The im3 row (R1).
   * - H7
     - The Gilbert input pair's overdrive gave no range for a held bridge signal.
     - Blocks boost and gdelay at full scale
     - Superseded by P1.
     - boost_wide_held and gdelay_wide_held (S1).
   * - H8
     - The trim steps alternated +12.1 and +7.7 %, because the TRIM[0] current step gave Gm ×1.129.
     - Risks f3db
     - The TRIM[0] current step is 1.23, set for the degenerated cell's Gm ∝ I^0.49. On the extracted core the TRIM[2] slice gave 0.481 of the base cell where 0.496 was meant, and the step from code 3 to 4 was 1.0 to 1.3 % short; the TRIM[2] slice is now 0.512 and the cross slice 0.106.
     - The trim bench prints f3db at every code. On the extracted core the worst step is 0.21, 0.28, 0.86 and 0.43 % from 1.106 at tt, ss_hot, ss_cold and ff_cold, and at most 0.91 % over the ten mismatch samples of ``signoff run``.
   * - H9
     - With CMFB on the NMOS tails only, source stepping stalled at AVDD 1.89 V with V2 at 0.04 V.
     - Risks startup on a slow ramp
     - Each CMFB also drives PMOS up-currents into both sides of its node.
     - The startup row on the extracted core, 1 µs and 100 µs ramps in both ranges: after a 1 µs ramp the last node leaves its 10 mV band for the last time 1.07, 2.37, 1.56 and 0.90 µs after the ramp in the wide range at tt, ss_hot, ss_cold and ff_cold (0.56 to 1.06 µs narrow); after a 100 µs ramp every node is inside its band by the end of the ramp.
   * - H10
     - The capbank switch reached about 23 Ω at ss_cold and 3.0 V.
     - Risks f3db_narrow
     - A 1200 µm NMOS with a 40 µm PMOS.
     - Capbank block deck: R_on at most 3.3, 8.6, 5.2 and 1.7 Ω at tt, ss_hot, ss_cold and ff_cold.
   * - H11
     - VCP sat only 0.16 to 0.21 V above VCMF at ff_cold, so the V1 and V2 Gilbert input pairs were in triode.
     - Risks boost at ff_cold
     - VSTEER from a replica of a Gilbert half at VCM, at 2.5 times the full-steer density.
     - The boost rows at every corner; Gilbert block deck margins (R2).
   * - H12
     - The shared nodesets carried tt values and would have hidden H1 and H2.
     - Blocks every corner
     - No corner-specific guess: every inner node has a guess by class, at the slow end, scaled by its slice's enable bits (``scripts/nodeset.tcl``), and a failed operating point stops the deck.
     - Every bench at every corner, as H1.
   * - P1
     - Widening the Gilbert input range for the held bridge costs 10.7 mW and the noise budget.
     - Blocks power, noise_in or the held rows
     - The Vin and V2 cells are cross-wired.
     - boost_wide_held, gdelay_wide_held and boost_dc_shift (S1, S3).
   * - P2
     - A plain PMOS preamp cannot put its output at VCM with its pair saturated at ss_hot.
     - Blocks function and im3 at full scale
     - The preamp is folded: pair drains near 0.8 V on degenerated sinks, NMOS cascodes, rppd loads at VCM.
     - The preamp block deck at the four corners with input CM 0.55 and 0.65 V and full-scale input (H5).
   * - P3
     - Every bench sweeping sixteen operating points at about 38 s each would take 43 min of CI.
     - Risks the 30 min target
     - Only the trim bench sweeps all codes; the others bisect on the wide corner and walk to the best code. Direct Newton from the class guesses takes a few seconds an operating point.
     - ``.ci/run`` prints its time: 14 min 54 s on a clean clone, with the model bench and three planted circuit faults (14 min 31 s before the model) with an empty HOME, with the drawn core extracted and both configurations signed off side by side. Before the benches moved to ngspice's KLU solver the same run took 55 min 19 s, of which the ss_cold start-up run alone took over 30 min, 90 % of it in the sparse solver's factorization; the two-tone run now settles for 0.5 µs instead of 3 µs (``doc/design_notes.md``).
   * - P4
     - The first cut's 400 µm switches gave 13.7 to 14.7 Ω at ss_cold and 3.0 V.
     - Risks f3db_narrow
     - As H10.
     - As H10, and the trim rows.
   * - P5
     - The IM3 terms added in phase left nothing for the Gilbert residue and the CMFB.
     - Risks im3 at ff_cold
     - gmcells degenerated, preamp at −72 dBc or better.
     - The im3 row (R1). The split by block at ff_cold, TRIM 0 (``make im3split``, extracted core): −34.99 dBc in all on the 2f2 − f1 side, gmcells and CMFB −36.01, preamp −58.66 and Gilbert residue −61.56 dBc, against −36.8, −39, −56 and −56 in the budget; it stays open in ``signoff/pending``.
   * - C1
     - At ss, 3.0 V, 125 °C with res and cap bcs the channel gave 10.47 dB (function), and 10.81 dB at ff, 3.0 V, 125 °C. The preamp's tail was a fixed multiple of IREF and its 1/gm (about 240 Ω) was not small against RS, so its gain fell with temperature and did not follow the rppd corner.
     - Blocks function at a crossing
     - A constant-gm cell referred to a 16 kΩ rppd sets every preamp current, the folding sinks follow it, and a PMOS diode at the pair's density places the fold level; RS is 300 Ω (``doc/design_notes.md``).
     - Preamp block deck (schematic): 11.82 to 12.39 dB over the four corners and six crossings. Function on the extracted core at the six crossings (``make corners``, ``doc/crossings.md``): 11.65, 11.70, 11.55, 11.13, 11.19 and 11.80 dB at ss, 3.0 V, −40 °C; the same with bcs passives; ss, 3.0 V, 125 °C, bcs; ff, 3.0 V, 125 °C; the same with bcs passives; and ff, 3.6 V, −40 °C, wcs. Every one is inside 11–13 dB; the two at ff, 3.0 V, 125 °C are inside the 0.3 dB margin, which stays open in ``signoff/pending``.
   * - C2
     - At the same crossing the peak at BOOST 15 was 8.92 dB wide, still rising at code 15: k was the ratio of an undegenerated Gilbert pair to an rppd-degenerated gmcell.
     - Blocks boost_wide at a crossing
     - The Gilbert input pair carries 152 Ω of rppd at the gmcell's density, its width raised 3.09 times to keep its gm at the same current.
     - Boost on the extracted core at the six crossings (``doc/crossings.md``): 9.63, 9.29, 9.79, 9.93, 9.73 and 9.68 dB wide and 9.79, 9.53, 10.12, 10.17, 10.10 and 9.75 dB narrow, in the order of C1. 9.29 dB at ss, 3.0 V, −40 °C, bcs is inside the row but not its 0.5 dB margin; k_monotonic holds at each.
   * - C3
     - VC_full was IREF·rppd, 445 mV at that crossing against 643 mV at ss_hot TRIM 7, so the steer was incomplete at bcs and overdriven where TRIM[0] was set; the Gilbert Cout change reached 7.7 % at ss_hot.
     - Risks boost; misses the constant-Cout property
     - A replica steering pair in ``boostctl`` held at 98 % steer by a loop on VBU sets VC_full; VCP takes a quarter of VC and VCN the rest, which holds DA where it sits at BOOST 0. The Cin and Cout change rows bind at 5 %.
     - Boost bench: the steer at code 15 is printed, 99.08 to 99.39 % at the six crossings. gcap at TRIM 0 and 7 at the four corners, binding in ``signoff/cumgm.toml``: Cin 4.04 to 4.09 % and Cout 1.01 to 3.86 % at the four corners (clean-clone ``.ci/run`` of this revision). The loop is in the stability and start-up benches.
   * - C4
     - Each quad loaded V3 with 10.2 µS at BOOST 0 and 0.76 µS at full steer, so the DC gain moved +0.44 dB with BOOST, 2 of 10 mismatch samples fell outside ±0.5 dB, and the filter lost 0.74 dB at 1 MHz.
     - Risks function and boost_dc_shift
     - The steering devices stay at L = 2 µm (Q1). A small steered pair in each slice (MX1, MX2) adds back the conductance that the steer removes, and a cross-coupled pair on each slice's tail (MY1, MY2) cancels about 0.6 of what remains.
     - boost_dc_shift at the four corners and the six crossings: −0.23, −0.31, +0.04, +0.44, +0.40 and +0.07 dB at the crossings, in the order of C1. ``make mc``, ten samples at tt (``doc/mismatch_runs.md``): −0.37 to +0.23 dB, all ten within ±0.5 dB.
   * - C5
     - VCM's margin term was IREF·rppd, so the gmcell NMOS tail kept 106 mV at res bcs against 154 mV at res wcs.
     - Margin
     - The term is the Vgs step between two NMOS devices at different densities, one fed from an NMOS sink.
     - Levels deck (schematic core): the gmcell tail keeps 116 to 119 mV at the cold corners and 191 to 204 mV hot. Every device keeps 100 mV at BOOST 0 at every corner and crossing run; at BOOST 15 the Gilbert stack keeps 94.3 mV on the input devices at ss, 3.0 V, 125 °C, bcs and 99.9 mV at ss, 3.0 V, −40 °C, bcs; on the schematic core the deck finds no operating point at ff_cold (code 1) and at ss, 3.0 V, −40 °C (code 3), which stays open in ``signoff/pending``.
   * - C6
     - The core is over its area and its wiring puts 2.0 to 2.7 pF that is not MIM on each filter node, P and N 12 % apart, so the wide/narrow corner split moves with the cap corner.
     - Risks f3db_narrow; misses the area
     - Open: the compact redraw of the core comes with the drawn preamp.
     - ``filter.area_um2`` 0.829 mm² against 0.35 mm²; the trim rows at every corner and crossing (``doc/crossings.md``).
   * - C7
     - ``make corners`` ran only block decks at stand-in levels, so the channel's misses at the crossings looked like 0.08 dB and 0.2 of k.
     - Blocks closing the corners
     - ``make corners`` runs function, trim, noise, boost, gdelay, im3, stability and a 1 µs start-up on the extracted core at six crossings, each with the code it chooses there, and keeps the block decks.
     - ``doc/crossings.md``, from ``make corners`` at this revision.
   * - C8
     - ``im3.tcl`` judged only im3_dbc: small tones or tones off a bin could pass.
     - Risks a false im3 pass
     - The run fails unless each tone is within ±2 % of 150 mVpp and on a bin; the frequencies come from the deck; f1 + f2 and f2 − f1 are printed.
     - ``tests/test_im3.tcl`` cases for each; im3 at every corner and crossing. The f1 + f2 and f2 − f1 products are printed beside im3_dbc; ``doc/design_notes.md`` gives their cause.
   * - C9
     - At that crossing the trim picked code 4 and the input noise read 12.88 nV/√Hz, with the filter at 10.6.
     - Blocks noise_in at a crossing
     - The preamp gain restored and its noise cut to 6.56 nV/√Hz there; the filter's share falls with the gain ahead of it. The steering overdrive is not raised, since the stack has no room (C5).
     - Noise on the extracted core at the six crossings: 8.50, 8.57, 11.59, 11.30, 11.19 and 8.15 nV/√Hz, in the order of C1; 11.59 is inside the 12 of the row but not its 0.5 nV/√Hz margin. The split at ss, 3.0 V, 125 °C, bcs, code 5 (``benches/review/noise_split.sp``): preamp 6.56, gmcells 6.40, Gilbert quads 6.89, Gilbert load sources 1.59, CMFB 1.00 nV/√Hz, 11.62 in all (schematic core); on the extracted core the total is 11.59 with the preamp at 6.56.
   * - C10
     - The model takes its filter parameters from the channel's own nodes and cannot tell a faulty law from a right one.
     - Blocks the model's purpose
     - Open: the model from block decks comes with its own work.
     - The model row at the four corners, as before.
   * - Q1
     - A quad conductance of 0.7 % of Gm a cell needs L ≈ 7–8 µm (internal pole 32–57 MHz) or a cascode that needs 0.25 V the stack lacks.
     - Blocks the plan as written
     - The steering devices stay at L = 2 µm; the BOOST-0 conductance is budgeted in the node loss and its change with the steer is compensated in each slice (C4).
     - As C4. Filter DC loss at 1 MHz at ss, 3.0 V, 125 °C, bcs: 0.27 dB (channel gain 3.780 against the preamp's 3.900, ``noise_split.sp``, extracted core).
   * - Q2
     - A steering pair at 125 °C reaches only 86 % of full steer at √2·Vov; no fixed ratio of Vov serves hot and cold.
     - Risks boost at ss_hot and the crossing
     - VC_full from the replica loop at 98 % steer (C3).
     - Boost at every corner and crossing with the steer printed; the loop's phase margin (stability) and its settling (startup) at every corner and crossing (``doc/crossings.md``).
   * - Q3
     - A constant-gm preamp at the crossing would take its unchanged sinks 60–105 mV into triode.
     - Risks function and im3 at the crossing
     - The sinks follow the same law and the fold level tracks the pair's Vsg through a PMOS diode (C1).
     - Levels deck at every corner and crossing: pair and sinks keep at least 113 mV (schematic).
   * - Q4
     - The filter's noise share had no mechanism, and more Gilbert current for C2 would have raised the noise.
     - Risks noise_in at the crossing and power
     - C2's gm bought by width; the preamp gain restored and its noise cut; the steering overdrive is not raised (C9).
     - As C9; power at tt in ``signoff run``.
   * - Q5
     - The block decks carry 0.12 pF of wire estimate a node while the drawn core carries more.
     - Risks the model row
     - Open: it comes with the model from block decks.
     - None yet.
