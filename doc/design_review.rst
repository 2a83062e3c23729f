Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand. A second reading of the plan added S1 and S2. After the first circuit ran, the landed design was measured one testbench at one corner at a time, which gave V1 to V6, and a reading of the revised plan against that circuit gave R10 to R16. The crossings gave X1 to X5 and the trim reference T1 and T2. The error model, the tone testbenches and the controller's stock flow gave M1 to M6. A reading of the whole circuit across its blocks gave V7 to V9 and the tone clocks of the settle testbench V10, and the model of the trim search T3. The table keeps each failing case, its severity, the fix and the test or run that covers it. A case marked open is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The unswitched A4, D1, D2 and F3 close a delay-free loop between A, D and F, whose slow mode settles three to four times slower than one integrator alone. A settle testbench that holds the far ends of the couplings passes while the filter is unsettled.
     - serious
     - A, D and F are sized, settled and judged together. The OTA comes in three sizes (ota_strong for A and D, ota_medium for F, ota_light for B, E and G) and the unit is 7 um.
     - settle testbench on the whole macro with every coupling live (benches/settle.sp)
   * - R2
     - Two A1 branches on opposite phases give A1(1+z^-1/2): +0.33 dB at 400 kHz, +2.3 dB at 1 MHz, and 29.99 dB of rejection.
     - serious
     - vin is taken once per clock. A direct branch and a ping-pong pair under the qualifier q sample together, and the pair holds vin(n-1) for a clock.
     - chain and reject testbenches, and the ratio tool's test of the input term against a sampled sine (tests/test_ladder.py)
   * - R3
     - A search from the top bit ends up to a whole step below the threshold, so the residual lies in [-s, 0).
     - serious
     - A half step is added once the search has ended, and the step is held between 2.6 and 4.0 mV.
     - trim testbench (offset_mv) and trim_step testbench (trim_step_mv)
   * - R4
     - 60 dB of OTA gain moves the window margin by 0.08 dB, more than the guard leaves, and the cascode gain falls by 6 to 12 dB at ff_hot.
     - serious
     - The OTAs keep 70 dB at the lowest-gain corner by gain-boosted cascodes.
     - stab testbench prints each OTA's DC gain beside its margins
   * - R5
     - Nine whole-macro runs that wait for the 6.9 us pole to settle cost 150 of 160 core-minutes.
     - serious
     - The filter states are preset from the z-domain steady state (shimmer/preset.py), so a tone run lasts a few tone periods.
     - the CPU time of each testbench in the README's results table
   * - R6
     - time_us measured from the 1.08 V crossing of a slow ramp is negative, and a cut start-up device can still start from leakage on a fast ramp.
     - serious
     - time_us counts from the end of the ramp, and a third case starts from a dead state set by .ic.
     - startup testbench, and the planted start-up fault
   * - R7
     - The trim step follows the constant-gm current, which spreads 1.7 to 2.5 times over corners, and the trim testbench fed the slicer from ideal sources.
     - moderate
     - The trim testbench instantiates bias and vref, and the step tracks the latch input pair.
     - trim testbench at every corner, with bias and vref; its pc and p2 still come from a kit-cell pair in the testbench rather than clkgen (open, see signoff/pending)
   * - R8
     - In a frozen clock phase every summing node and CMFB control node touches only capacitors and gates, so the operating point parks them near 0 V.
     - moderate
     - The filter brings its summing and control nodes out as ports, and the stab testbench ties each through 10 MOhm to a servo that holds the DC law. 1 GOhm was tried first, but gate leakage of the wide input pairs moved those nodes by hundreds of mV.
     - stab testbench prints the operating point of each OTA
   * - R9
     - A 40% duty cycle leaves 90 ns of phase.
     - moderate
     - The clock is specified at 45 to 55% duty, so 100 ns of the shortest phase is for settling.
     - settle limit of 100 ns
   * - S1
     - A direct A1 branch that transfers straight from vin must settle through the detector's 20 kOhm. Three-unit A1 capacitors load its 1 pF by 450 fF, so 0.1% takes about 166 ns. A faster OTA cannot help.
     - serious
     - Every A1 capacitor samples vin at the end of p1, is then disconnected from vin, and transfers its held charge in p2 with crossed wires for the sign. The source then settles in p1 only, and the OTA transfer never waits on it.
     - settle testbench (A transfers held charge only), chain testbench (gain against the z-domain response)
   * - S2
     - The phase-margin testbench named no clock phase. In the hold phase A loses A1, A2 and A3 from its summing node and B1 and E2 from its output, so the crossover rises by about 1.5 times and 62 degrees in transfer falls to about 51 in hold.
     - serious
     - The differential and common-mode loops are analysed with the switches frozen in each phase, and the lower margin is reported.
     - stab testbench, both phases at every corner (68.0 degrees or more differential, 85.0 or more common-mode in the CI run of 9d8e6de)
   * - V1
     - Whole-macro runs at reltol 1e-3 stopped with 'timestep too small' at the rising edge of p2, where the strong OTAs slew and their boosters saturate: reject at ss_cold cut to 1.6 us stopped at 0.906 us, and the chain at ss_cold and ff_hot stopped at 11.2 and 3.2 us. Breakpoints of the controller's dac_bridge land near that edge.
     - serious
     - Every bench runs with gear, reltol 1e-4 and KLU, set once in signoff/shimmer_wake.toml, and no deck sets a looser tolerance of its own. A run that still stops is mended at its cause on the shortest deck.
     - chain and reject at tt, ss_cold and ff_hot run to their end in CI; the run times are in the README
   * - V2
     - A, D and F settle with one common exponential of 26.7 ns at tt, 194 ns to 0.1% (253 ns at ss_cold), against 100 ns. A linear model of the coupled transfer gives 23.8 ns, so the tail is the coupled mode at too little gm, with a booster doublet on top.
     - serious
     - A stronger ota_strong, paid for partly by the light OTAs and the bias, with its cascodes kept out of cut-off during the step, and the macro held at 1.8 mW or less at tt.
     - settle (settle_ns) at every corner, stab (pm_dm in both phases), chain (power_mw)
   * - V3
     - The ratio search seeded every population with the paper's initial guess, so all ten seeds converged on A = 13 and stopped at 151 units (no guard) and 171 units (0.1 dB guard), where enumeration finds 133 and 145.
     - moderate
     - The search starts from random populations with Gray-coded genes and fitness sharing, and takes a local step over up to three denominators for the best sets of each generation. It reaches 133 units from nine of ten seeds and 145 units from all ten. Two sets tie at 145 units with the guard, and the average-error term of the cost picks A 14, B 19, D 15, E 17, F 3, G 2 over the plan's A 13, B 18, D 12, E 21, F 2, G 3. make enumerate records the minima in doc/ratio_enumeration.md.
     - tests/test_ratio_search.py (133 units at guard 0), make enumerate
   * - V4
     - The planted start-up fault was held back because leakage restarts the bias at ff_hot.
     - moderate
     - A row fails when any corner fails, so the fault is entered. The dead-state case catches it at ss_cold (startup_time of 40 us) and at tt and ss_cold (startup_alive).
     - [[fault]] bias_startup_cut in signoff/shimmer_wake.toml
   * - V5
     - The trim testbench made pc and p2 from a pair of kit cells instead of clkgen, 3 of 10 ss_cold samples stopped during the supply ramp, the step left the 2.6 to 4.0 mV window (2.41 mV at ss_cold, 4.0006 mV at ff_hot), and its .meas formulas had no known-answer test.
     - serious
     - The step-and-range characterisation is a testbench of its own (trim_step) with a row that holds the step window, and the measurements are include files with known-answer tests. Every generator that drives a kit buffer is a Norton source, which cured the remaining stops. The trim shares one include between two testbenches: benches/trim.sp in CI with a kit-cell clock pair, and benches/trim_clkgen.sp on clkgen with the macro's clock loads, which takes 8 to 11 minutes a sample and runs outside CI (trim_clkgen on signoff/pending). The step window holds at every corner and crossing with the mixed trim reference (T1, X4).
     - trim (slicer_offset, trim_clocks) and trim_step over 10 samples at every corner, tests/test_bench_meas.py
   * - V6
     - The stab command found no operating point for E frozen in p1 at ss_cold, and no booster loop's margin was shown (one earlier booster peaked at 250 MHz with 17 degrees).
     - moderate
     - The operating point is mended at its cause, each OTA's DC gain is printed beside its margins, and each booster loop's margin is printed and held by a row of the project's own configuration.
     - stab at every corner
   * - R10
     - At reltol 1e-4 with KLU the landed testbenches alone take about 182 core-minutes, and the model, agree, the extraction and fault 1 add about 50, so a 2-core machine needs about 116 of CI's 120 minutes.
     - serious
     - The full-length chain and reject are timed at every corner first, the trim step and range are taken out of the mismatch samples, and agree's transistor run is two preset tone periods.
     - the README's run-time column and the CI log
   * - R11
     - A strong OTA of 330 uA settles the coupled A, D and F transfer in 102 to 108 ns at ss_cold by a linear model, and the power sum left out the 317 uA drawn outside the strong OTAs.
     - serious
     - Up to 400 uA each for the strong OTAs (about 385 uA gives 90 ns at ss_cold and 1.78 mW), paid for partly by the light OTAs and the bias.
     - settle at ss_cold, power at tt
   * - R12
     - A 12 uA booster recovers its cascode gate in about 20 ns after a slewing step, and 5 ns would take about 48 uA a booster, which breaks the power row and moves the booster crossover onto the fold pole.
     - serious
     - The cascodes are kept out of cut-off during the step instead, and the design is judged by the measured settle at ss_cold and pm_dm in both phases.
     - settle and stab at every corner
   * - R13
     - The 145-unit set puts the upper transmission zero exactly on 1 MHz (F3/F = 1/2 and F2 G2 = 1), so its 1 MHz point passes by an integer coincidence while its transition band is softer than the ideal set's (15.0 dB at 800 kHz against 22.8 dB).
     - moderate
     - None to the cost, which stays as specified, because the specification names only the 100 kHz and 1 MHz points and the set keeps at least 31.7 dB above 1 MHz. The README gives the transition band beside the ideal one.
     - rejection1m on reject, the README's response figures
   * - R14
     - The evidence for the new simulation settings covered 1.6 us of the reject testbench only, while the recorded stops lay at 3.2 to 11.2 us, and ff_hot had not been run.
     - moderate
     - The full-length decks run to their end at every corner, and the crossings are run by make crossings, before the pending list is updated.
     - chain and reject at every corner in CI, and reject at every crossing in make crossings (doc/crossings.md)
   * - R15
     - G of 3 units raises the kT/C noise at the output by about 16%, to about 0.7 mV.
     - moderate
     - None, because the cost stays as specified. The noise row is a stretch row and is reported as missed with this reason.
     - the model's noise estimate (model testbench, noise_uv), printed as a stretch row and listed on signoff/pending
   * - R16
     - Each half holds five single-unit capacitors, and F1 and F3 both divide F's two units, so a half cannot be common-centroid about one point.
     - moderate
     - The halves are mirrored about the vertical centre line, and every capacitor is centred on the middle row with the single units on it. The layout script checks both rules for the set it draws.
     - the layout script's own placement check, LVS of the array
   * - X1
     - At ff, 1.08 V and 85 C the strong OTA's branches carry 1.9 times their typical current, and with 150 mV on each output the cascodes leave saturation, so A settles in 264 ns. At ss, 1.08 V and 85 C A settles in 100.5 ns. The branch current is the difference of two mirrors (15 to 57 uA over the range) and the fold reference is an I R drop that rises 1.74 times.
     - serious
     - Most of the ff case was the testbench's CMFB preset, which depended on vdd alone and lay 54 mV low there. Each control node is now held, for the operating point only, at the level of a resting copy of its OTA (benches/filter_preset.inc). The strong OTA now lets its common-mode loop trim part of the tail and sets the branch from vcb through fixed tops, and with the new preset it settles in 82.4 ns at ss, 1.08 V, 85 C and 66.8 ns at ff, 1.08 V, 85 C.
     - make crossings (doc/crossings.md)
   * - X2
     - At ff, 1.32 V and -20 C integrator F keeps 59.5 degrees of differential loop margin in its weaker phase, against 60.
     - moderate
     - F's branch current fell to 22 uA there, because it was the difference of two mirrors. The strong OTA's branch is now set by fixed tops from vcb, and F keeps 66.1 degrees.
     - make crossings (doc/crossings.md)
   * - T1
     - The trim step spanned 2.35 to 2.83 mV over the 10 samples at ss_cold, against 2.6 mV. The constant-gm trim current spreads 2.34 times from ss_cold to ff_hot, the latch input pair's gm only 1.58 times, and the beta-multiplier pair's mismatch added about 8%.
     - serious
     - ib_trim mixes a resistor current (vdd - Vgs)/R with the current difference of a small copy of the latch pair, which together follow the latch's gm and share no mismatch with the bias core (X4).
     - trim_step (own row) over 10 samples at every corner
   * - T2
     - Because the trim current follows the supply, a supply that moves after the trim scales the correction with it. A drop from 1.2 to 1.08 V cuts (vdd - Vgs)/R by about 17%, so a 10 mV offset trimmed at 1.2 V would leave about 1.7 mV more residual.
     - moderate
     - benches/trim_drift.sp trims at 1.2 V, steps the supply to 1.08 and 1.32 V with the code held and prints the largest threshold move at the end codes. With the mixed trim reference the step changes by at most 6.6% over that move, against 13% with the resistor alone, and the threshold moves by up to 2.0, 3.0 and 4.0 mV at tt, ss_cold and ff_hot. A supply-independent gate spread for the copy is not built.
     - trim_drift in make crossings (own row, at most 5 mV), trim_supply_drift on signoff/pending
   * - X3
     - At ss, 1.08 V, -20 C with fast passives the trim left 2.75 mV of offset in one of two samples, although the step there is 3.65 mV and the residual should stay under half a step.
     - serious
     - The latch's kickback flowed through the single switch on each slicer input, whose on-resistance mismatch calibration through the cal switches cannot see. Three switches in parallel at every position cut the threshold move on a slicer-only deck from 1.20 to 0.0002 mV.
     - make crossings (doc/crossings.md), crossing_trim on signoff/pending
   * - X4
     - Over 10 samples the trim step reaches 4.0004 mV at ss, 1.08 V, 85 C and falls to 2.57 mV at ff, 1.32 V, -20 C. The resistor trim current centres the sign-off corners but spreads 1.56 times over the crossings, against the window's 1.54.
     - moderate
     - The latch pair's gm falls by 30% from -20 to 85 C while the resistor current stays within 2%. About 40% of the trim current now comes from a copy of the latch pair with its gates spread by vdd/12 around vdd/2, and the step reads 2.79 to 3.72 mV over 10 samples at every sign-off corner and crossing.
     - make crossings (doc/crossings.md), crossing_trim_step on signoff/pending
   * - X5
     - With xtrtol=7 set through the configuration's init commands, the whole-macro reject testbench stopped with 'timestep too small' at two crossings, at the edge where clkgen's gap delay releases the next early phase. With plain resistors in place of clkgen's four rppd delay resistors it ran through. A later run with xtrtol=7 set in .spiceinit ran both crossings to their end with the rppd resistors too, so the cause of the stops is not established.
     - serious
     - xtrtol=7 was withdrawn, so the macro keeps trtol 1 and reject runs to its end at every corner and crossing. A clkgen without rppd resistors saved only 3% of reject's time points, so it was not taken (doc/failures.md).
     - reject in make crossings (doc/crossings.md) and in CI
   * - M1
     - The planted cascode fault cuts the PMOS cascodes of ota_strong from 0.5 to 0.13 um. Gain boosting keeps A, D and F at 71.0 to 73.4 dB over the three corners, the NMOS cascodes cut give 71.3 to 75.3 dB and both pairs cut 71.1 dB at tt (OTA block runs on patched copies at 20ddd2d and 7a504d7), and the model's window margin falls under zero only below about 54 dB, so the fault is not caught in the sign-off run of c454327.
     - moderate
     - None in the design, which keeps its gain. The fault stays in and is listed as a miss with these figures. A second planted fault, the PMOS current sources under those cascodes drawn at 0.13 um instead of 1 um, drops A, D and F to about 20 dB at tt, and the model's window margin reads -14.4 dB at tt and -28.4 dB at ff_hot (0.131 dB at ss_cold, where the OTA still works), in signoff sim runs of the model testbench on a patched copy of eed0133. The sign-off run of c454327 catches it.
     - [[fault]] ota_cascode (listed as shimmer_wake:faults:ota_cascode on signoff/pending) and [[fault]] ota_top_length in signoff/shimmer_wake.toml
   * - M2
     - rst_n reaches the controller's flip-flops without a synchroniser. In the logic testbench's reset-during-search case rst_n rises at the same instant as a rising clock edge, and the routed netlist leaves reset one clock after the RTL. In the macro a release within the recovery window of a rising p2 edge can leave some flip-flops in reset for a clock longer than others.
     - moderate
     - A two-flop reset synchroniser in trim_ctrl, not built yet. The testbench case stays in as a listed miss.
     - flow testbench (gate_differences, row flow_gate), flow_gate and rst_n_sync on signoff/pending
   * - M3
     - The stock flow's DRC reports 15 density and coverage items on the routed controller, all of them rules on the fill of a whole chip or of 800 um tiles, which a 120 um block cannot meet on its own.
     - minor
     - They are printed apart as drc_density and left out of violations, because the fill is placed at the chip level. Every other rule and the router's count are in violations.
     - flow testbench (violations, drc_density)
   * - M4
     - The ratio set was chosen with a 0.1 dB guard before the model existed, and the guard must cover the finite-gain and settling cost plus three sigma of unit mismatch at the worst corner.
     - note
     - None needed. The model puts that cost at 0.035 to 0.039 dB over the three corners, inside the guard.
     - model testbench (guard_needed_db) at every corner
   * - M5
     - chain and reject read the F output on p1's falling edge, where the slicer's kickback moves it with the signal, and the chain's gain distance read 0.005 to 0.044 dB where the held output gives 0.06 dB at tt and 0.21 dB at ss_cold.
     - moderate
     - Every tone testbench reads the output 10 ns before the edge, where it holds its value (shimmer/measure.py).
     - gain400 on chain, rejection1m on reject, agree, tests/test_agree_run.py
   * - M6
     - The transistors lose about 0.21 dB at 400 kHz against the integer-ratio response at ss_cold, and the error model, with the OTAs' DC gain and the coupled settling of the settle testbench, predicts only 0.01 dB of it. agree reads 0.20 dB at ss_cold against 0.3 dB.
     - moderate
     - Not found yet. The settling error 100 ns into the transfer, fitted over the settle testbench's tone clocks, is at most 8.3e-5 at ss_cold. The input sampling through the detector's 20 kOhm is not the cause either: the agree deck with a 50 mV DC input in place of the tone (two changed lines, run at 9415c98 outside the project's testbenches) reads the input 1.2% low at tt and 1.4% low at ss_cold 10 ns before p1 falls, nearly the same at both corners. The model leaves out whatever makes the difference.
     - agree at every corner

   * - V7
     - Each OTA's input offset enters every switched branch of its integrator as a DC input. The ladder's DC response carries it to x5 with gains of +3.27 from E, -4.06 from G and -0.21 from B (zero from A, D and F). The light OTAs carry 1.64 mV rms of offset at tt (24 copies with mismatch in the model's block run at 24f07e9), so x5 holds 25.7 mV of DC at three sigma, ten times slicer_offset's 2.5 mV. The first design trimmed the latch with its inputs shorted to vcmo and so never saw that DC, and no testbench ran the filter with mismatch.
     - serious
     - The whole path is trimmed. Through reset and the search the filter's A inputs sample vcmo (design/input_mux.spice, selected by ready through kit buffers), and the latch reads the F outputs directly with no calibration switches, so the search cancels the filter's DC and the latch's offset together at F's own common mode. It was chosen over offset-compensated B, E and G because those would need offset-storage capacitors (a new array and layout), would have to earn their settling margin again, and would still leave the latch trimmed at vcmo (V8) and the residue of each auto-zero. The cost is a longer minimum reset time (V9) and a larger trim correction: the largest sum of the filter's DC and the latch's offset is 34.2 mV against a trim range of +-48.5 mV at tt. The model puts the offset at the decision after trim at 1.57 mV at most over 400 mismatch samples at tt. The whole macro with mismatch from a dead supply at ss_cold (two seeds, doc/macro_offset.md) read +22.1 and -31.5 mV of DC at x5 before the search and -2.42 and +1.42 mV at the decision after it, the first outside the model's 1.66 mV at ss_cold and not explained yet (macro_offset on signoff/pending). reject and settle now run the top cell without its controller with the input select high, and the chain's tone enters a quiet filter at ready.
     - decision_offset row (model, every corner); trim testbench with the filter's DC drawn over +-30 mV for each sample at F's common mode (benches/trim_slicer.inc); make macro_offset (whole macro with mismatch from a dead supply, doc/macro_offset.md)
   * - V8
     - The latch was trimmed with both inputs at vcmo and used at F's output common mode, 36 mV above vcmo at tt, where its offset and step differ.
     - moderate
     - The whole-path trim of V7 trims the latch at F's own common mode. The trim testbench holds its input 30 mV above vcmo, and the model's latch copies are read there too.
     - trim testbench (slicer_offset), model (decision_offset)
   * - V9
     - No testbench started the filter from a dead supply, so the time that its common modes and vcmo take to recover, and the time that x5's DC takes to settle before the search, were not known, and the minimum reset time given to the user was a guess.
     - moderate
     - The powerup testbench starts the filter, clocks, bias and references from a dead supply with no preset, and prints when vcmo, vcmi and every output common mode stay within 5 mV of their final values (doc/powerup.md). From a 1 us ramp the last of them settles 7.0 us after the ramp at ss_cold and 5.5 us at ff_hot. The model gives the DC settling: three sigma of x5's DC stays within 0.25 mV 24.0 us after the filter starts, at each corner. At tt the powerup testbench stops with 'timestep too small' before its end (powerup_tt_stop on signoff/pending), so tt has no figure. The minimum reset time is therefore 35 us after the supply starts to rise, which the README's port table and the datasheet give, and the model's decision offset is computed with the filter starting 8 us and the search 35 us after the supply.
     - make powerup (outside CI, doc/powerup.md), model (dc_settle_us), make macro_offset
   * - T3
     - The search decides each bit by five votes on x5, and x5 carries the filter's sampled noise, 1.00 mV rms at tt in the model. The model's search with that noise in every vote leaves up to 2.87 mV at the decision over 400 samples at tt (1.09 mV rms), against 1.58 mV without noise (sign-off run of 23d8f96).
     - moderate
     - Not fixed. Seven votes a bit would fit the 40-clock limit (36 clocks) and would need a change of the controller. The figure is printed as the stretch row decision_offset_noise.
     - model (decision_offset_noise), trim_noise on signoff/pending
   * - T4
     - The model's latch offset comes from six latch copies driven by ideal sources at F's common mode and reads 3.4 mV rms at tt. The trim testbench on clkgen reads the untrimmed offset of its ten samples through the detector model's 20 kOhm at up to 20.1 mV (about 9 mV rms, doc/trim_clkgen.md). If the larger figure holds in the macro, the sum of the filter's DC and the latch's offset comes closer to the trim range than the model says.
     - moderate
     - Not explained yet. Every one of the 30 samples on clkgen was trimmed to 1.77 mV or less, with filter DCs over +-28 mV on top of those latch offsets.
     - model (latch offsets), make trim_clkgen, latch_sigma on signoff/pending
   * - V10
     - Equal preset steps excited the A and D slow mode less than tone steps, hiding D's 117 ns at ss_cold.
     - serious
     - settle adds tone clocks. A and D carry 1.4 times the pair current, F less.
     - settle testbench
