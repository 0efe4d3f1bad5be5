# Design notes

Each entry is a failure met while the channel was brought up, with its cause and the fix that went in. The second cut, which rebuilt every leaf for the corners, comes first. Figures are from schematic runs at tt unless a corner is named.

## Corner crossings

**The V1 common-mode loop kept only 38.8° at ss, 3.0 V, 125 °C with the passives at bcs (code 4), and 35.7° there at TRIM 7.** `make corners` at commit f3a65ae found it; every locked corner had kept at least 47.6°. The sense network is 1 MΩ of rhigh a side with a 54 fF MIM bypass, and the error pair (40/1 µm) loaded the sense node with about 0.2 pF. The pole and zero of that divider sit a few MHz up, and with rhigh low (bcs, hot) they reach the loop's 5.7 to 7 MHz crossover. Degenerating the pair to halve the crossover gained only 7°. The pair is now 6/0.5 µm and the bypass 8 × 8 µm (96 fF a side), which gives 51.9° at that crossing over TRIM 0, 7 and the chosen code and 52.0° at ff, 3.0 V, 125 °C with bcs passives (stability bench, extracted core). CT rises by about 0.12 V with the shorter pair and the tail keeps 0.48 V above its Vdsat at ss_hot. The larger bypass adds 42 fF of MIM to each side of V1, V2 and V3.

**The preamp gain fell with temperature and did not follow the rppd corner (C1).** Its tail was a fixed multiple of IREF, and 1/gm (about 240 Ω) was not small against RS, so the preamp gave 11.22 dB alone at ss, 3.0 V, 125 °C with bcs passives. A constant-gm cell now sets every preamp current: MGA is one finger at the pair's density, MGK eight of them in their own well, and RB is 16 kΩ of rppd at RS's width. The tail carries 636 µA at tt and 893 µA at that crossing. The preamp block deck gives 11.82 to 12.39 dB over the four corners and six crossings (schematic).

**The constant-gm currents moved the fold level (Q3).** A cascode replica made of I·R took the fold level from 0.68 V at tt to 0.84 V hot, which put the pair 40 mV into triode at ss, 3.0 V, 125 °C, bcs and left it 9 mV at ff, 3.0 V, 125 °C, bcs. A PMOS diode at the pair's density (MFP) now sits under the replica, so the level tracks the pair's Vsg (0.71 to 0.91 V) and pair and sinks keep at least 113 mV.

**With RS at 400 Ω the preamp noise reached 7.35 to 7.42 nV/√Hz at ss, 3.0 V, 125 °C, bcs.** RS gave 31 % of it, the sink degeneration 27 % and the pair 23 %. RS is now 300 Ω (gm·RS 1.37 at tt), the load scaled to keep the gain, and the cascode current cut to 58 µA, which gives 6.56 nV/√Hz there. The preamp's IM3 rose from −70 to −75 dBc to −59 to −64 dBc, against its −56 dBc share.

**The output CM error reached 28 to 43 mV after the cascode current was cut.** The load mirror kept its ratio of 18 while the error pair's current fell. MDA and MDB are now 4.2 µm wide, a ratio of 14.3.

**The gain drifted by ±7 % over temperature with the cell's own gm·RB.** The cell's gm·RB reads 1.83 at tt, 1.75 at ss, 3.0 V, 125 °C, bcs and 1.93 at ff, 3.6 V, −40 °C, wcs. A ratio of 4 left 0.82 dB of spread over the corners and crossings, 4 µm NMOS mirrors 0.68 dB, a PMOS diode to equalise MGK's Vds 0.64 dB, a ratio of 6 0.61 dB, and a ratio of 8 0.57 dB, which is kept. Ratios of 2 and 3, and MGA at twice or four times the pair's density, were worse.

**The preamp deck found no operating point at ss, 3.0 V, −40 °C, bcs once the cell was added.** The tail node stood at 56 V in the failure dump. Generic guesses for the cell's nodes (`ibias`, `pg`, `gs`, `gd`) in the block deck cured it. The channel converged without new guesses.

**VCM's margin term followed the rppd corner (C5).** It was IREF·rppd, so the gmcell tail kept 106 mV at res bcs against 154 mV at res wcs. The term is now the Vgs step between MF at I_T and MD1 at 1/13 of its density, with MF's current from an NMOS sink (MK) rather than a resistor. The step grows from about 0.12 V cold to 0.20 V hot, and the tail keeps 116 to 119 mV at the cold corners, whatever the res corner, and 191 to 204 mV hot (levels deck, schematic). VCM then lies between 1.19 and 1.48 V.

**The peak at BOOST 15 fell to 8.92 dB at ss, 3.0 V, 125 °C with bcs passives, still rising at code 15 (C2, C3).** k was the ratio of an undegenerated Gilbert pair to an rppd-degenerated gmcell, and VC_full was an IREF·rppd drop, so the steer was incomplete where the rppd was low. The Gilbert input pair now carries 152 Ω of rppd at the gmcell's density, with its width raised 3.09 times to keep its gm at the same current, and a replica steering pair in `boostctl` (MQP, MQN, MQT) is held at 98 % steer by a loop on VBU, which sets the DAC's unit current. The boost bench on the extracted core reads 10.07 dB wide and 10.19 dB narrow at that crossing with 99.0 % steer, and 9.76 to 10.22 dB wide at the other corners and crossings that were run.

**The Gilbert Cout change reached 7 % at ss_hot.** The on-device's source (DA) rose about 80 mV at full steer and brought the device near triode, which raised its drain capacitance. VCP now takes a quarter of VC and VCN the rest (14 and 42 kΩ), which holds DA where it sits at BOOST 0, and the Cout change reads 1.3 to 4.5 % at the four corners (gcap, schematic cell).

**The DC gain rose by 0.67 dB from BOOST 0 to 15 once VSTEER was raised (C4, Q1).** Each quad's output conductance falls from about 14 µS to 1 µS over the steer, against 0.5 mS of gm5. A small steered pair in each slice (MX1, MX2, about 0.7 % of the input pair, gates on the outputs) adds back what the steer removes, and follows the trim because it sits in the slice. The boost bench reads +0.03 dB at tt and −0.28 to +0.38 dB over ten mismatch samples, against +0.44 dB and two samples outside ±0.5 dB before. The conductance now stays at about 14 µS at every code, which costs about 0.2 dB of gain at BOOST 0.

**The boost control's loop did not converge from direct Newton at tt and ss_hot, and the channel's operating point failed at ss, 3.0 V, −40 °C and at tt with code 6.** VBU was held only by two output conductances, and the RZ guess (0.5 V) was stale. The loop's setpoint is now a diode on VBU (MQR), the RZ guess is 0.65 V, and the block decks may step gmin as the channel benches do. The loop keeps 90.8 to 92.6° at 0.39 to 0.67 MHz in the block deck and 91.5° in the channel's stability bench at tt.

**With VSTEER raised for the input pair's swing, the steering devices kept only 26 mV at BOOST 15 at ff, 3.0 V, 125 °C with bcs passives.** The stack below the output has room for about 0.2 V over both Vdsats there, and an offset of 14.8 kΩ gave nearly all of it to the input pair. The offset is now 7.9 kΩ, which leaves 99.0 mV on the steering devices there and 97.6 mV on the input devices at ss, 3.0 V, 125 °C, bcs (levels deck, schematic core). Both are under the 0.1 V asked, and no offset serves both crossings.

**The channel gave 11.03 dB at ss, 3.0 V, 125 °C with bcs passives, 0.03 dB inside the function row and short of its 0.3 dB margin (C4, Q1).** The preamp gives 11.82 dB there, and the filter lost 0.79 dB at 1 MHz, most of it at V3, where each quad keeps about 14 µS at every code once MX1 and MX2 hold it. Each Gilbert slice now carries a cross-coupled NMOS pair on its tail (MY1, MY2, 15/1 µm times the slice's scale, each side degenerated by 87 kΩ of rhigh), whose negative conductance is about 0.6 of the quad's at BOOST 0 at tt and far below gm5, so V3 keeps a positive conductance at every code. It sits in the slice, so it follows the trim, and an idle slice holds its tail at AVDD, which turns the pair off. At that crossing the function bench reads 11.56 dB against 11.03 dB before, the peak 9.77 dB wide and 9.92 dB narrow (10.07 and 10.19 dB before, since the peak is read against the higher DC gain), the DC shift −0.13 dB, and the trim picks code 5 instead of 4; IM3 at ff_cold, TRIM 0 reads −38.68 dBc with and without the pair (extracted core). Newton found no operating point at ff_cold, TRIM 0 until the pair's source nodes (YA, YB) had guesses in `scripts/nodeset.tcl`.

**The Gilbert stack keeps 98.5 to 98.7 mV, not 0.1 V, at BOOST 15 at the hot 3.0 V crossings.** The room between V3 and DA is about the input device's threshold less the steering device's Vdsat, and VSTEER's offset only moves it between the two devices. At 14.8 kΩ the steering devices kept 26 mV at ff, 3.0 V, 125 °C, bcs; at 7.9 kΩ they keep 99.0 mV there and the input devices 97.6 mV at ss, 3.0 V, 125 °C, bcs; with the cross-coupled pair, which takes part of the tail current, the figures are 98.5 mV (steering, ff) and 98.7 mV (input, ss) (levels deck, schematic core). Wider steering devices would lower their Vdsat, but they would also lower the quad's internal pole, which reads 194 MHz at ss_hot against the 200 MHz asked, and raise the quad's noise, which binds at the same crossing. The shortfall is listed in `signoff/pending`.

**The input noise reads 11.58 nV/√Hz at ss, 3.0 V, 125 °C with bcs passives, inside the 12 of noise_in but short of its 0.5 nV/√Hz margin (C9, Q4).** With the preamp's noise cut to 6.56 nV/√Hz and its gain restored, the filter's share there is 9.5 nV/√Hz against its 9.0 budget (extracted core, code 5). On the schematic core at the same code the split reads preamp 6.56, gmcells 6.40, Gilbert quads 6.89, Gilbert load sources 1.59 and CMFB 1.00 nV/√Hz, 11.62 in all; flicker noise is 3.77 of it (`benches/review/noise_split.sp`). The quads' share would fall with a higher steering overdrive, but the same overdrive sets the steering devices' Vdsat, and the stack has no room left for it. The schematic core picks code 2 there, not 5, because it lacks the drawn core's wiring capacitance, and reads 12.83 nV/√Hz; the channel's rows are judged on the extracted core.

**The trim bench read −7.66 % wide and −1.39 % narrow at tt and +8.25 % narrow at ss, 3.0 V, 125 °C with bcs passives.** The wide and narrow corners had moved 6.3 points apart at tt (4.4 at ss_hot, 11.3 at that crossing), against 2.3 points when the core was first drawn. The Gilbert input pairs, 3.09 times wider since C2, and MX1, MX2, MY1 and MY2 add capacitance that sits on the nodes in both ranges, so the narrow range's ratio to the wide one fell below 4. Each side's bank now takes 31 unit MIMs instead of 28: the three inner dummies of each side in the array are bank units. The trim bench then reads +1.68 and +2.44 % at tt (code 4), −3.01 and +1.63 % at that crossing (code 5), +2.00 and +5.11 % at ff_cold, +4.66 and +3.00 % at ss_cold, and +0.90 and −1.82 % at ff, 3.6 V, −40 °C with wcs passives (extracted core). The split still moves with the cap corner, which is the core's wiring that is not MIM (C6).

**The schematic core found no operating point at ff_cold (code 1) and at ff, 3.6 V, −40 °C with wcs passives (code 3) after the Gilbert input pair was degenerated.** Newton, gmin stepping and the sparse solver all failed there, and more Newton iterations made it fail at code 3 as well, while the extracted core converged. The degenerated sources SA and SB had no guesses. With SA and SB guessed at 0.46 V in an enabled slice and at AVDD in an idle one (`scripts/nodeset.tcl`), the levels deck converges at ff_cold and the extracted core's figures are unchanged (function at ff, 3.6 V, −40 °C, wcs: 11.805 dB before and after).

**Single operating points failed at crossings and corners that had converged before: noise at ff, 3.0 V, 125 °C (code 5, sparse solver) and boost at ff_cold (BOOST 2).** Direct Newton from the generic guesses and gmin stepping both failed, and small changes (a guess added elsewhere, another Gilbert size) moved the failure from one code to another, so the guesses alone do not make the channel's operating point robust. The benches now fall back on a 50 µs transient from rest, in 100 ns steps, when Newton and gmin stepping fail, as the plan allows; the channel settles within 3 µs of a 1 µs supply ramp at every corner and crossing (startup bench). With it, noise at ff, 3.0 V, 125 °C reads 11.29 nV/√Hz. In `make corners` at 5162a2a every channel bench at ff, 3.0 V, 125 °C with bcs passives reached code 4's wide operating point only through this transient (run logs in `build/corners/*_ff_3p0_125_bcs_0`); the code each bench chose there, 5, was reached by gmin stepping, and no run of the clean-clone `.ci/run` at b0b7fa7 used the transient. At ff_cold, BOOST 2, the transient itself stopped on a time step too small on that revision; the revision after it converges there by Newton.

**The peak at BOOST 15 read 9.07 dB at ff_cold and 9.08 dB at ss, 3.0 V, −40 °C with bcs passives, and the DC shift −0.55 dB at ss_cold, once the cross-coupled pair had raised the DC gain.** The peak is read against the DC gain, so cancelling part of V3's loss took 0.3 to 0.5 dB off it. The Gilbert input pair is now 1.14 times wider, with its degeneration cut from 152 to 142 Ω so that 1/gm stays about 3.9 times the degeneration, which raises k by about 7 % at the same current; MX1 and MX2 are 0.8 times their former width, which moves the DC shift about 0.18 dB up. At ff_cold the peak reads 9.29 dB and the shift −0.04 dB, at ss_cold 9.73 dB and −0.37 dB, at tt 9.71 dB and −0.09 dB, at ss_hot 9.98 dB and +0.01 dB, and at ff, 3.0 V, 125 °C 9.93 dB and +0.44 dB (boost bench, extracted core). The wider input devices have a lower Vgs, so the stack's room at ss, 3.0 V, 125 °C, bcs falls: the input devices keep 94.3 mV at BOOST 15 there, and the steering devices 100.5 mV at ff, 3.0 V, 125 °C, bcs (levels deck, schematic core).

**The noise bench found no operating point at ff_cold (code 3) in a clean-clone `.ci/run`, and its transient fallback ran for 25 min on the sparse solver before it stopped on a time step too small.** The same guesses converge on KLU at that code, and raising gmin or the Newton iteration limit did not help the sparse solver. With a pivot threshold of 0.01 (`.option pivrel=1e-2`) it converges, and the bench reads 8.10 nV/√Hz there. The decks that run on the sparse solver (noise, sim, the model's noise deck and the noise split) now set it.

## Model

**The DC gain rose by 0.44 dB from BOOST 0 to 15, which left little room for mismatch (compensated since by MX1 and MX2; see Corner crossings).** The Gilbert block deck gives each cell 10.2 µS of output conductance at BOOST 0, where balanced steering leaves the quad without cascode gain, and 0.76 µS at full steer (tt, code 4). The three cells on V3 thus shed 28 µS, 5.8 % of the gmcell Gm of about 0.49 mS, and with V3's other losses near 7 % of Gm (the model bench fits 0.066 at BOOST 0) the DC gain rises by 20·log10(1 + 0.058/1.07), +0.46 dB, against +0.44 dB from the boost bench. Under mismatch the shift spreads by about ±0.2 dB (`doc/mismatch_runs.md`). Lengthening the steering devices would lower the conductance at BOOST 0 but takes the internal pole below 200 MHz.

**Fitted at 2 MHz, the model read 3.0 dB high at BOOST 4 and 1.7 dB high at BOOST 15 at the corner (tt).** At 2 MHz the highpass P − V1 − V2 is only a few per cent of the input, so small differences between the Gilbert cells' weights dominated it, and k read 4.7 at full boost against 3.4 from the same nodes at 10 MHz. The node terms moved with frequency too (V2's stray conductance 0.008 at 2 MHz against 0.027 at 10 MHz), because the cells' excess phase shows as conductance. Every filter parameter is now read at 10 MHz, next to the corner where the row compares, and the worst difference at tt is 0.16 dB.

**Read at 10 MHz, V3's loss gave the model a DC gain shift of 0.79 dB from BOOST 0 to 15, against 0.44 dB from the transistors.** The Gilbert cells' output conductance carries their excess phase at 10 MHz. V3's loss at BOOST 0 and 15 is now read at 100 kHz, with k from 10 MHz: 0.074 and 0.018 at tt, which gives the model +0.46 dB, and the worst gain difference at the corner fell from 0.16 to 0.07 dB at tt, ss_cold and ff_cold and rose from 0.15 to 0.19 dB at ss_hot.

**A tanh boost law missed k at BOOST 4 by a factor of 1.6.** k rises linearly with the DAC code and stops where the steering is complete (1.75, 3.07, 3.17 and 3.18 at codes 4, 8, 12 and 15 at tt), which k_full·tanh(x·code/15)/tanh(x) cannot follow. The law is now k_sat·u/(1 + u^n)^(1/n) with u = code/c_sat, which meets the fitted k within 0.012 at every code and corner.

## Drawn core

**The drawn core makes sum and difference products of −42.3 and −46.6 dBc at ff_cold (open).** The schematic core gives −76.3 and −99.8 dBc there (im3 bench, code 1). The extraction couples V1N, V2N and OUTN into VBP, the gmcells' shared PMOS bias, by 190, 106 and 54 fF, and the P sides by nothing, so VBP carries the signal and modulates every cell's current. OUTP and OUTN couple unequally into VCP and VCN as well. Grounding those couplings in a scratch copy of the run deck moved the sum product to −58.8 dBc and the difference product to −51.7 dBc, and left IM3 at −39.9 dBc. The fix is in the layout: VBP, VCP and VCN routed symmetrically between the halves, or shielded.

**IM3 at ff_cold, TRIM 0 reads −36.2 dBc on the drawn core against −42.2 dBc on the schematic (open).** V1 swings 99 and 111 mVpp on the extracted core against 61 and 68 mVpp on the schematic with the same tones at the output, so the gmcells' part, what is left of the total in phase, is −36.9 dBc against its −39 dBc budget (`make im3split`). Grounding every coupling from V1 and V2 left V1 at 108 mVpp, so the cause is not the coupling; the wiring capacitance that is not MIM on V1 and V2 is suspected and is not proven.

**The guard rings of the kit's MOS generator broke pSD.j1 and pSD.i1.** With the gate contact at one end only, the ring sits 0.3 µm from the bare gate end of a thick-oxide device, where the deck wants 0.4 µm. Gate contacts at both ends move the ring out, so `mos` draws them both and takes the gate from the lower strip.

**A finger width whose half is off the 5 nm grid left the generator's gate strip unconnected.** LVS then found floating gates on the Gilbert steering halves. Finger widths are rounded to 10 nm in `mos` and `fingers`, and via centres are snapped to the grid, because a via of 0.195 µm gets no cut in the GDS.

**Magic writes no EXTBlock on rppd and rhigh, and no nSD on rhigh.** LVS then finds no resistor. `res` writes a marker cell with those layers as GDS, reads it back read-only and places it over every segment, so Magic copies it unchanged.

**A track per net in every channel put 2.0 to 2.7 pF of wiring on each filter node.** The extracted core read 2.3 pF on V1P, of which 0.67 pF is to V1N, against the 0.12 pF estimated for the schematic, so the corner fell by a quarter and ss_hot needed a code above 7. The wiring now stands in for MIM: each capbank keeps 6 fixed units on V1 and V2 and 3 on V3, with units of 21.46 µm, and six inner units of the array are dummies. The trim codes are back to 3 (tt), 6 (ss_hot), 3 (ss_cold) and 1 (ff_cold) on the extracted core.

**The extracted core simulated nine times slower than the schematic.** Magic extracts every finger as its own device, 1683 of them, and its 5700 coupling capacitors fill the matrix; the function bench took 14.5 min at tt. `scripts/reduce.tcl` merges parallel fingers into one device of the summed width and areas and grounds each coupling capacitor under 10 fF at both ends, which keeps every node's total and 80 % of the coupling. The bench then takes 2.7 min. Sign-off checks that the reduced netlist matches the schematic and holds Magic's capacitance.

**Most of each run went into factoring the matrix, and the ss_cold start-up run took over 30 min.** ngspice's default sparse solver spent 117 s of a 136 s transient (the first 3 µs of the ss_cold fast ramp) in factorization, against 13 s loading the devices. With KLU (`.option klu`) the same transient takes 12 s and reads the same settling time, 1.55472 µs. Every bench now runs on KLU except the noise analyses, which ngspice runs only on its sparse solver, so the decks that hold one end their options with `sparse`. Two more stay on the sparse solver: on KLU the core bench found no operating point of the filter alone at tt, code 3, and the capbank block deck found its matrix singular at a switch's noise node at three crossings. At tt on the extracted core the function, trim, boost, gdelay, power and stability figures are the same to the digits printed, and the Gilbert capacitance bench moves by 0.005 %.

**The two-tone run spent 3 µs settling.** The run starts from the operating point, so only the filter's own transient has to die out. At ff_cold a 0.5 µs settle with steps of 1 ns reads IM3 at −39.95 dBc, against −39.96 dBc after 3 µs with steps of 0.5 ns, so the bench now runs 2.5 µs and analyses the last 2 µs, one beat of the two tones.

**On the extracted core the trim step from code 3 to 4 was 1.0 to 1.3 % short of 1.106.** The trim bench's f3db at each code, read as Gm ratios against code 0, gave the TRIM[2] slice (0.496 of the base) only 0.480 to 0.482 of the base cell at all four corners, and the cross slice (0.110) 0.112 to 0.118, so code 4 was short and the step from 5 to 6 long (+1.33 % at ss_cold). The schematic reads the same 0.480 and hid it, because there the TRIM[1] slice was short too. The TRIM[2] slice is now 0.512 and the cross slice 0.106, in the gmcells and the Gilbert cells alike, and the worst step on the extracted core is 0.21, 0.28, 0.86 and 0.43 % at tt, ss_hot, ss_cold and ff_cold (trim bench of `signoff run`). The shortfall is not in Gm: on the cell alone the 0.496 slice gave 0.496 of the base Gm, and an enabled slice adds its input devices' gate capacitance to the nodes it reads. The cell alone now steps up to 1.22 % long (ss_cold, code 3 to 4) in the biasgen deck.

**A nodeset on a missing node with an expression value stops ngspice.** The flat extraction names a node `xgm1_x0_sp` where the schematic has `xgm1.x0.sp`, and a `.nodeset` line that names a missing node with a `{...}` value fails with a syntax error. `benches/nodeset.inc` holds both sets under `.if (tree == 1)`, and `scripts/deck.tcl` sets `tree` for the schematic.

**The core is 0.514 mm², against 0.35 mm² in the plan.** Measured on `build/layout/filter.gds` with KLayout: the five rows take 0.426 mm² (capbanks 0.156, Gilbert cells 0.123, CMFBs 0.026, the two gmcell rows 0.061 each), and the staircase that lets each row's pins drop clear of the rows below, with the gaps between rows, takes the other 0.088 mm². One Gilbert cell is 0.037 mm² and one gmcell 0.018 mm², against the plan's 0.05 mm² for all devices, because every device has its own guard ring and every slice routes one Metal3 track per net. The plan's figure cannot be reached by compacting the stack alone; it would also need the MIM arrays (0.12 mm²) over the active rows, with a grounded Metal4 shield under them. Neither has been tried yet, and the row stays in `signoff/pending`.

## Second cut: operating point

**Direct Newton went to NaN in the channel although every leaf converged alone.** The PSP model has no step limiting, so a device that starts well below its operating Vgs, or a node that starts far from its level, sends the first iterations to NaN. Gmin stepping then found the operating point at every corner, but took 1700 iterations of a 7600-equation circuit, about 20 s alone and 60 s with eight runs sharing the machine, and source stepping and a 50 µs transient operating point both failed. `benches/nodeset.inc`, written by `scripts/nodeset.tcl`, now guesses every inner node by class. Every gate guess sits where its device is slightly more on than at the slowest corner, and each slice's guesses are scaled by its enable bits, so an idle slice starts at the rails its clamps force. No guess depends on the corner. Newton then converges directly at every corner, trim code, boost code and range that was tried, and every deck keeps gmin stepping as the fallback and stops on a failed operating point.

**Guesses at the typical levels broke the slow corners.** The first class guesses were rounded tt levels. At ss_cold and ss_hot (3.0 V), direct Newton failed, and at ss_cold code 3 gmin stepping failed as well. The Gilbert load bias VBPL spans 0.95 V at ss_hot to 2.07 V at ff_cold, and a 1.64 V guess started the loads 0.7 V less on than they run at ss_hot. The guesses were moved to the side where the devices are more on.

**Each operating point starts again from the guesses.** ngspice keeps no earlier solution between analyses, so a guess that suits one code does not carry to the next. The trim code now moves through its parameter and a reset, and the slice guesses follow it, which costs one parse of about 4 s a code.

**The levels deck could not name the devices.** ngspice's `show` cuts device names to 21 characters, so the margins could not be told apart. `scripts/devices.tcl` now lists every MOS device of the channel from the netlists, and the deck prints each one's Vds, Vdsat and current by its full name.

**The ff_cold start-up run passed signoff's 30 min limit.** A transient's time step is also its largest step, so the 160 µs runs of the slow ramp took at least 8000 steps of 20 ns each, and with other simulations sharing the machine the ff_cold run did not finish. The slow ramp now takes steps of up to 100 ns. The fast ramp keeps 20 ns, because 50 ns steps read its settling at ff_cold as 0 µs where 20 ns steps read 0.91 µs, and the watch window stays 60 µs so that a node that never settles still reads over the 50 µs limit.

**The start-up bench never set its ramp.** `$ramp_us.0e-6` is not expanded by ngspice, so the ramp parameter and the settling origin were empty. Both are now computed as vectors.

## Second cut: leaves

**The Gilbert load enables never turned on (H1).** The first cut passed VBPG, 0.74 to 1.11 V at 3.0 V, through PMOS switches with their well at AVDD. The load gates now stay on VBPL, made inside each Gilbert cell by a 1/18 replica of a half slice from VBN, and each slice enables its loads by two series PMOS switches at the top of its degeneration resistors, passing AVDD.

**Idle-slice nodes were held only by leakage (H2).** An idle gmcell slice now has its tail gates clamped behind two series switches with a clamp on each midpoint, its common source SP held at an output by transmission gates, and its SN pulled to AVDD. An idle Gilbert slice has DA, DB and ST pulled to AVDD and its tail gate and midpoint to AVSS.

**A plain mirror into the Gilbert load diode left the loads 10 % off the tails.** The mirror ran at 1.6 V Vds against 0.5 V for the tails. The replica of a half slice now sits at the tails' Vds.

**Tying the Gilbert load wells to their sources broke convergence.** The wells stay at AVDD.

**Gate-switched DAC units failed Newton in boostctl.** The units keep their gates on the references and hang their sources on the bit inverters, so an idle unit is cut off by its own source.

**PMOS and NMOS DAC units did not match, so VSTEER moved 30 to 40 mV with the code.** The NMOS units copy the PMOS unit current through a four-unit diode, which leaves about 20 mV.

**A VSTEER replica at the balanced steering density sat 0.1 V high at ff_cold (H11).** The steering replica runs at 2.5 times the full-steer density, so its overdrive follows the steering overdrive over corners.

**A plain gmcell pair missed the IM3 budget at ff_cold code 0 (H6).** It read −39.0 dBc for one cell at 86 mV a tone. A 1.05 kΩ rppd in each NMOS source leg gives −40.1 dBc, and its body sits on the tail node so that Newton overshoot cannot drive the resistor model to NaN. Gm then goes as I^0.49, so the TRIM[0] current step is 1.23 for a Gm step of 1.106 (H8).

**The gmcell pairs lagged about 0.5° at 10 MHz.** Two 51 fF MIMs from each input to the opposite-sign output cancel the lag, and the cell's excess phase is at most 0.20° at any corner and code.

**A 200 µm PMOS in the bank switch moved the narrow capacitance by 0.23 pF with VCM.** The switch is now a 1200 µm NMOS with a 40 µm PMOS, which keeps R_on at 8.6 Ω at ss_hot, 3.0 V (H10, P4).

**The preamp gain spread with temperature.** Its pair's 1/gm rises about 35 % from −40 to 125 °C. Holding 1/gm near a third of the degeneration keeps the spread to 0.95 dB, centred in 11.3 to 12.7 dB. A tail that held gm constant would need 1.9 times the current hot, which the sinks' headroom at ss_hot does not allow.

**The folded preamp's pair ran out of headroom at ss_hot.** The sinks were widened to 369 µm and the folding level lowered to 0.77 V, so the pair and the sinks keep at least 113 mV. The cascodes were widened to 100 µm, because their Vgs moved the folding nodes by ±50 mV at full scale.

**The preamp CM loop had a phase margin of −1°.** The CMO pole and the sense pole sat near 25 and 45 MHz. Shorter devices and 50 fF across each sense resistor give 54 to 57°.

**The first CMFB acted on the NMOS tails alone, so a node that started low could stay there (H9).** Each CMFB now also drives PMOS up-currents into both sides of its node through CTP, and at V3 the Gilbert load share as well.

## First cut

### Operating point

**The channel's operating point fell back to ngspice's transient solution.** Gmin and source stepping both failed, and the transient fallback left the idle capacitor banks still charging, so VCMF read 1.19 V instead of 1.65 V. Three causes were found. The TRIM[0] leg in `biasgen` left its drain floating when off, so the leg is now steered to AVDD instead. The 10 µA reference flows into 100 MΩ in the testbench, which starts Newton near 1000 V, so the IREF node has a nodeset. The default limit of 100 direct Newton iterations was just short of the 109 the channel needs, so every deck sets `itl1=400`. The nodesets live in `benches/nodeset.inc` and scale with the supply. Nodesets on the TRIM decoder outputs were taken out again, because a guess that fits one code pulls Newton away at the others.

**The channel's operating point converges only at tt.** At ss_hot, ss_cold and ff_cold, and at tt with the supply at 3.0 V, direct Newton iterations from the nodesets fail, and so do gmin and source stepping, except at ff_cold, where gmin stepping succeeds after about 7000 iterations (an hour for one bench). At tt the supply can be stepped down from 3.3 V to 3.10 V in 10 mV steps with every node moving smoothly, so no state is lost there, but 50 mV steps already fail. At ss_cold a 20 µs transient from power-on comes within 10 mV of the expected levels, and Newton still fails from that state. Each leaf converges on its own at ss_cold, and linear resistors in place of the kit's, a shunt of 10 MΩ to 10 GΩ on every node and the KLU solver made no difference. A further run narrowed it down. Each `op` in ngspice starts again from the nodesets, not from the last solution, so the nodesets decide everything. With nodesets written by `wrnodev` from a 40 µs power-on transient at ss_cold and code 4, the first operating point converges in 78 iterations. The other TRIM codes still fail from those nodesets, even with gmin stepping. Nodesets for every corner and code are the next step: a generator that settles the channel at each of the 32 combinations, and a trim search that sets the code by parameter and reset so that the nodesets follow it. A first try stopped at ss_hot, where the power-on transient itself failed with "timestep too small" on the RANGE node. Until this is done, the trim search stops a deck with an error when its first operating point fails in direct iterations, and ngspice's transient fallback is off, because its 10 µs run left VCMF and the idle banks unsettled and gave figures of a circuit that was not at rest (the narrow corner read 5.3 MHz at ss_hot). Every row at ss_hot, ss_cold and ff_cold is therefore unmeasured and stands in `signoff/pending`.

**Switching BOOST from 0 to 15 made the operating point fail.** Every `op` in ngspice starts again from the nodesets, so after an `alter` of the BOOST pins Newton started from the balanced state, with VCN 0.6 V away. BOOST now moves through its parameter and a reset, and the VCN nodeset follows it (57 mV a code). An earlier version stepped BOOST one bit at a time with `alter`, which gained nothing for this reason.

**With a 300 kΩ VCMF divider the filter latched with V2 at the rail.** Drain leakage of the 400 µm bank switches at 2.7 V across them pulled VCMF down, which lowered V1 and cut off gm3's NMOS pair. The divider was stiffened to 100 kΩ a side, and later to 30 kΩ so that the idle banks recharge within a few µs at start-up.

### Common-mode loops

**The CMFB amplifiers ran their tails into triode.** The error pair was degenerated by 20 kΩ and sized at 10 µm, so its sources sat 0.25 V below AVDD at 3.3 V. The pair is now 40 µm wide with no degeneration. The V1 and V2 common-mode errors fell from 60 mV to 11 mV and 4 mV.

**The V3 common mode sat 61 mV high.** The CMFB share of the Gilbert loads (MC1, MC2) was sized for 13 µA a side, but the fixed loads already return 97 % of the tail current, so the loop had to hold the share almost off. The share is now 4 µA, and the V3 error is 24 mV.

### Node losses

**The Gilbert cells loaded V3 with 25 µS each at 0 dB boost.** With balanced steering, each output sees two steering drains whose sources are held by the other half of the quad, so the quad gives no cascode gain. The steering devices were lengthened from 0.5 µm to 1.5 µm, which brings the conductance to 7 µS a cell. The extra gate capacitance puts the steering pole lower, and the boost path has 1.5° of extra phase at 10 MHz.

**The filter loses 1.06 dB at DC.** The biquad gives 0.96 and the real pole 0.92. All six gmcells are equal, so the loss is made up in the preamp gain rather than by sizing gm1 or gm4 apart, which would make the DC gain depend on BOOST.

**The DC gain falls by 2.2 dB at full boost.** With a converged operating point at BOOST 15, the boost bench reads 9.51 dB at 100 kHz against 11.67 dB at BOOST 0. At DC the highpass Vin − V1 − V2 should vanish, but the V2 node loses 4 % and the Vin Gilbert cell runs at the preamp's 1.11 V common mode while the V1 and V2 cells run at VCMF, so the three weights differ. The residue, times k of about 3.5, comes off the output. The peak figure is taken against the DC gain at the same setting, so it reads high by the same amount. Not fixed yet: the Vin cell needs the same input common mode as the others, or its own weight.

### Preamp

**The preamp gave 9.8 dB instead of 12 dB.** The n-well of the input pair is at AVDD, so body effect raises |Vtp| by about 0.5 V and gm/I at 0.4 mA is only 5 /V. The rule of 1/gm at 10 % of the degeneration cannot be met within the headroom: 1/gm is now 40 % of the degeneration. The load was raised to 5.2 kΩ to reach 12.7 dB, and 60 % of each branch current is taken by degenerated NMOS bleed sinks, so the load drops 0.83 V and the return node stays at 0.25 V.

**The preamp bandwidth is 36 MHz, not 100 MHz.** The 5.2 kΩ loads against the pair's drain capacitance and the filter's input set the pole. Trim centres the corner with this pole in place, and group delay does not depend on it. The shortfall is open.

### Testbench control code

**The start-up bench ran the wide range twice.** It set RANGE with an `alter` of the source's dc value, but a transient takes the source's pulse levels, so the second run was wide as well and printed the same settling times node for node. It also started the ramp from a powered circuit, because a transient's operating point takes VDD's dc value. RANGE now moves through its parameters and a reset, and VDD's dc value is zero for the ramp. Benches that only run AC or noise are not affected, because their operating points take the dc values.


**make sim never applied BOOST or RANGE.** It kept them in `.csparam` vectors, but the trim search's reset evaluates every `.csparam` again with the parameters then set to 0, so the channel ran at BOOST 0 in the wide range whatever was asked (a BOOST 15 run read a peak of 0.07 dB). The settings are now copied into shell variables before the search.

**The power measure read 0 mW for a window past the end of the run.** ngspice's `meas avg` clips the window to the record and returns 0. `benches/power_measure.inc` now stops the deck when the window ends after the run or is empty, and `tests/test_power.tcl` holds both cases.

**The Gilbert deck's input-range points found no operating point at ss_cold and ff_cold.** Each point was a fresh operating point with the inputs 1.2 V apart, and at 0.6 V apart one failed at tt as well. The range now comes from a DC sweep of INP, each point starting from the last.

**The CMFB deck stopped at ff, 3.6 V, −40 °C with res and cap wcs.** Its nodesets put the CMFB's own tail node at a fixed 2.1 V; without guesses on the CMFB's inner nodes it converges at every locked corner and crossing, with the same figures where it ran before.

**The im3 bench found both tones missing at ff_cold once it sized them itself.** ngspice 45 runs `ac lin 2 f1 f2` at f1 alone. The sizing now runs `ac lin 3` and takes the first and last points.

**The peak measure read 0 dB for a window above the sweep.** A stand-in then gave a peak of −12.04 dB without an error. `benches/peak.inc` now stops the deck when its window or its low point lies outside the sweep.

**Comparisons inside `let` were read as redirections.** ngspice takes `>` there as output to a file. The measures spell them `gt` and `lt`.

**The boost law's top codes rise by only a few thousandths of a dB.** At tt, codes 10 to 15 add 0.04 dB in all and single steps 0.006 dB, so a floor of 0.01 dB on each step read the law as not monotonic. The check keeps the strict rise, and its flat stand-in gives the same peak twice.

**The delay change and its swapped ratio read nearly the same at ωτ = 1.** Its stand-in moved to τ = 10 ns, where they read 34.9 % and 25.9 %.

**Trim search results vanished between analyses.** Each ngspice analysis opens a new plot, and vectors from `meas` belong to it. The search keeps its results in shell variables and moves the TRIM and RANGE pins with `alter`, which saves a reset and a new parse for each code. Each operating point still starts from the nodesets, not from the previous solution.
