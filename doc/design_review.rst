Design review
=============

The plan was reviewed before design work, and a second set of cases was worked through it later. This table keeps each finding that held, with the fix that went into the plan or the first cut and the run that covers it. Results are from schematic runs at tt unless a corner is named. A run marked "not run yet" is written but has not been run at that corner. The decks and their full results are in ``doc/review_runs.md``, and each leaf's own testbench is in ``doc/block_runs.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run, and result
   * - R1
     - A trim that moves only current moves each cell's overdrive as C/β, from 0.56× of tt at ff_cold to 1.83× at ss_hot. No single overdrive then meets IM3 at ff_cold and headroom at ss_hot.
     - Blocks im3 and the corner at ss_hot
     - TRIM[2:1] switch parallel slices in width and TRIM[0] scales current, so overdrive moves only as 1/√β.
     - ``benches/review/gm_twotone.sp``: one gmcell at TRIM 0, 86 mV a tone, gives −40.1 dBc at tt. ``benches/review/levels.sp`` prints each cell's overdrive. The im3 row gives −38.0 dBc at tt and is not measured at the other corners, where the channel's operating point does not converge.
   * - R2
     - Headroom binds at ss_hot with TRIM 7. A stacked Gilbert cell loses its input device's saturation when the steering overdrive at full steer is too large, and a replica on untrimmed current sets VSTEER low.
     - Risks boost, gdelay and the corner at ss_hot
     - Steering overdrive at most 0.22 V at tt; the boostctl replica runs from the trimmed Gilbert tail line at the Gilbert's density, biased at VCMF.
     - ``benches/review/levels.sp`` at BOOST 0 and 15 prints Vds − Vdsat of every tail, input and steering device. At tt the V1 Gilbert input pair keeps only 26 to 37 mV above Vdsat and gm1's NMOS tail sits at Vdsat, so the case is not closed. Corners not run yet.
   * - R3
     - Input noise budgeted at 27 °C misses 12 nV/√Hz at ss_hot once kT, rppd, the Gilbert current sources and the NMOS 1/f noise are counted.
     - Blocks noise_in
     - Budget at ss_hot, Gilbert DC current returned through degenerated loads, NMOS gate area at least 20 µm² in each gmcell at mid code.
     - The noise row (11.18 nV/√Hz at tt, not measured at the other corners) and ``benches/review/noise_split.sp``: the preamp gives 58 % of the output noise power, the Gilbert devices 22 %, the gmcells 17 %, and 1/f 10 %. A run at ss_hot that used ngspice's transient fallback read 13.9 nV/√Hz, so the row is expected to miss there.
   * - R4
     - The filter's DC loss was not budgeted, and node losses put the channel near 11 dB at tt and below it at ss_hot.
     - Blocks function and function_tt
     - Sense resistors of 1 MΩ a side, steering devices lengthened for output resistance, all gmcells equal, and the loss made up in the preamp gain (S3).
     - ``benches/review/nodeloss.sp`` at tt: G2/Gm 4.1 % and G3/Gm 8.5 %, so the filter loses 1.06 dB at DC, against a budget of 2 % a node. The function_tt row is met at 11.67 dB. Node losses are still over budget.
   * - R5
     - Excess phase of the cells and of the bank switch moves the two ranges' corners apart, and the trim span missed the corners' spread.
     - Blocks f3db_wide and f3db_narrow
     - Complementary cells with no inner node on the signal path, a 12 Ω bank switch, and a trim step of 10.6 % (span 2.03).
     - The trim bench prints f3db at all eight codes in both ranges: at tt code 4 gives +2.3 % and +2.1 %. ``benches/review/excess_phase.sp`` at tt: gmcell −0.52° at TRIM 0 and −0.41° at TRIM 7 at 10 MHz, bank switch −0.28° at 2.5 MHz, both just over their budgets.
   * - R6
     - With the preamp load current from a fixed IREF, its output CM spans 1.24 to 1.52 V, so gm1's NMOS tail or the PMOS pair leaves saturation at a crossing.
     - Blocks function at a crossing
     - A CM loop on the load return holds the output CM at gm1's NMOS Vgs + 0.2 V. The loop is in the stability row.
     - The stability row: the preamp CM loop has 84° at tt after a 2 pF Miller capacitor was added. ``benches/review/levels.sp`` prints the pair's margin. The full-scale transient at the crossings is not run yet.
   * - R7
     - The idle bank plate had no DC path in the wide range, so engaging the bank stepped every node's CM, and control gates saw 3.6 V.
     - Risks startup and every RANGE change
     - A series top-plate switch and a shunt that holds the idle bank at VCMF. Devices that see AVDD use L of at least 0.6 µm (NMOS) and 0.5 µm (PMOS).
     - The startup row: 13.1 µs in the wide range and 3.0 µs in the narrow one at tt. ``benches/review/range_toggle.sp`` at tt: switching wide to narrow 10 µs after power-up moves V2's CM by 247 mV for 0.9 µs, from a settled start by 41 mV; the largest switch gate voltage is 3.32 V.
   * - R8
     - At ff_cold the Gilbert input overdrive fell to 0.086 V, and at 0 dB boost the clipped current cancels only as well as the steering pairs match.
     - Risks im3
     - The slice trim keeps the input overdrive at 0.12 V or more.
     - A fixed-seed mismatch run of the im3 bench at ff_cold, outside CI: not run yet.
   * - S1
     - A full-scale DC bridge signal (+37.5 mV) with BOOST 15 leaves the Vin and V2 Gilbert cells with less gm than the V1 cell, so the highpass no longer cancels and the peak and delay move.
     - Risks boost and gdelay
     - None yet. The boost and gdelay benches also print the peak and the delay change with the bridge held at +37.5 mV, against the same limits.
     - ``peak_wide_held_db`` in the boost bench and ``change_wide_held_pct`` in the gdelay bench, at every corner in ``signoff run``.
   * - S2
     - The corner, peak and delay rows must hold on the extracted core, but only schematics are judged, so a wiring load or a swapped Gilbert output in the drawn core would pass.
     - Blocks a release
     - A configuration of kind analog for the filter, with DRC, LVS and these rows on the channel with the extracted core, comes with the layout. It stands in ``signoff/pending`` until then.
     - Not built yet.
   * - S3
     - Enlarging gm1 to recover DC loss makes the DC gain depend on BOOST, because the Gilbert cells weight Vin, V1 and V2 equally.
     - Risks function and boost
     - All six gmcells are equal, and the loss is made up in the preamp gain.
     - ``dc_shift_db`` in the boost bench: the DC gain falls by 2.16 dB from BOOST 0 to 15 at tt. The case holds in another form: the Vin Gilbert cell works at the preamp's 1.11 V common mode and the V1 and V2 cells at VCMF, so their weights differ, and the V2 node loss leaves a highpass residue at DC. Still open.
   * - S4
     - With 1/gm at 10 % of the degeneration a gain of 4 needs load drops beyond the supply, and the noise target needs a gm the current cannot give.
     - Blocks function at hot corners
     - The 10 % rule was dropped: 1/gm is 40 % of the degeneration, 60 % of each branch current goes to degenerated bleed sinks, so the 5.2 kΩ loads drop 0.83 V. A bias with constant gm·R_deg over temperature is not built yet.
     - The function row at all corners in ``signoff run``.
