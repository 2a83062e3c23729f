# Design failures

Each entry is a failure met while the design was built, with its cause and the fix.

## OTAs and common-mode feedback

- **Plain folded cascode stayed near 60 dB.** NMOS gm/gds is only 15 to 40 even at long L, so the cascode reached 56 to 63 dB. The NMOS cascodes are now gain-boosted.
- **Boost amplifier ran out of range.** A five-transistor boost amplifier could not drive the cascode gate (fold node plus vgs) at ss_cold and 1.08 V. It was replaced by a current-mirror amplifier whose output swings near both rails.
- **Boost loop above the fold pole.** The boost loop crossed over above the fold-node pole, so the loop gain peaked near 300 MHz and the strong OTA's hold-phase margin was -46 degrees. Capacitors on the cascode gates moved the boost crossover down.
- **Hidden ringing from a mirror pole.** Long-L boost mirrors put a pole near 24 MHz, which gave 50 MHz ringing of 4% in the step response although the ac margin read 72 degrees. The push mirror now uses short L, only the pull-down mirror has L = 2 um, and the boost crossover is about 25 MHz.
- **Gate leakage moved bench-biased nodes.** At ff_hot, gate leakage shifted nodes biased through 1 GOhm by up to 115 mV. The loop testbenches now drive those nodes through 10 MOhm from a servo that holds the circuit's own DC law, whose pole stays far below the crossover.
- **Inner servo loop.** A servo that sensed the driver side of the loop probe formed an inner loop with a 400 kHz resonance. It now senses the load side.
- **Low cascode margin at ff and 1.08 V.** There the bias current is about 1.8 times its typical value, so cascode margins fell to 33 to 42 mV and the gain to 65 to 69 dB. Wider cascodes, PMOS current sources at L = 1 um and rebalanced cascode and fold references brought the gain to 70.5 dB.
- **Light OTA slewed too slowly.** With 7.5 uA branches the light OTA could not follow its steps at ss_cold. It now has 10 uA branches and a 30 uA tail, so it draws 70 uA against a budget of 60 uA.

- **A, D and F took 194 ns to settle at tt and 253 ns at ss_cold.** The tail was one clean exponential of 27 ns (35 ns at ss_cold), the linear slow mode of the A and D loop through A4 and D1, not slewing or ringing. A first candidate with a 280 uA pair (280u/0.18u), 50 uA branches and 12 uA boosters settled in 72 ns at tt, but was set aside while the whole macro still stopped numerically at reltol 1e-3. The strong OTA now has a 240 uA pair of 480u/0.18u (gm/ID about 25, 3.2 mS at tt) and 10 uA boosters with two units on each output, and settles A, D and F within 53 ns at every sign-off corner.
- **Candidate: input-pair gm fell at high frequency.** With more pair current but 30 uA cascode branches, gm fell by 30% between 5 and 60 MHz, because 25 MHz boosters let the fold node take the current. 50 uA branches and faster boosters fixed it.
- **Candidate: unloaded boosters peaked at 250 MHz**, leaving 17 degrees of hold-phase margin. One cap_cmim unit on each booster output fixed it.
- **Candidate: boosters saturated on a step at ss_cold.** The step steered the whole pair current into one fold node, the cascode cut off, and the booster output sat near ground for 40 to 50 ns. Boosters at 12 uA with one unit of load recover in about 20 ns. At 20 uA the hold margin fell to 51 degrees.

- **Booster clamp slowed the step.** A clamp that held each booster output 0.1 V above its fold node raised the ss_cold settling from 105 to 113 ns, because at tt the cascode gate sits only about 0.3 V above its source and the clamp reached the normal gate level. It was removed.
- **Narrow input pair.** A 240u/0.18u pair ran at a gm/ID of only 22 and settled in 105 ns at ss_cold. At 480u the gm rose by 12% and the settling fell to 94 ns.
- **Changes that lengthened the tail at ss_cold.** More sink current (111 ns), faster boosters (97 ns), no booster capacitor (109 ns), 33% more current (105 ns with overshoot), a top PMOS at L 0.5u (97 ns) and a higher fold reference (101 ns) were all worse. The slow tail decays at about 15 ns at ss_cold in every variant, and these changes left more of it after the first 30 ns.
- **PMOS cascode loaded the output.** 120u/1u cascodes were replaced by 60u/0.5u for less output capacitance, which took ss_cold from 94 to 89 ns.
- **Booster next to the main crossover.** With one unit on each booster output the booster crossed at 40 to 50 MHz, beside the main loop's crossover, and F kept only 61 degrees in hold at ss_cold. Two units give 69 degrees and 82 ns, three units 100 ns. A booster that crosses below the main loop's bandwidth is therefore not only a harmless doublet here.
- **Branch current follows the corner.** The fold sinks and the tail are mirrored through different paths with the fold node near 0.18 V, so the branch current is about 30 uA at tt and 15 uA at ss_cold and swells at ff. At ff, 1.08 V and 85 C the cascodes then lose their saturation margin with 150 mV of swing on each side, and A settled in 274 ns there.

- **Settle preset wrong at 1.08 V with fast devices.** The preset of every CMFB control node depended on vdd alone, so at ff, 1.08 V, 85 C it lay 54 mV below the operating point, and A settled in 264 ns. The control node drives about 1 pF of gate against two 75 fF sense capacitors, so the output common mode moves several times any preset error, and it started 200 to 265 mV high. A switch that held each control node at the CMFB's DC law (cmc = vcb + output common mode - vcmo) for the operating point was no better: the common mode still rose by 150 mV within 50 ns at tt, because the OTAs need their control node somewhat above vcb. The testbenches now hold each control node, for the operating point only, at the level of a resting copy of its OTA on its own bias, and the common mode stays within 15 mV of vcmo through the step. With that preset the former OTA settles in 79.0 ns at ff, 1.08 V, 85 C.
- **Branch current was the difference of two mirrors.** The former strong OTA's branch current ran at 15, 30 and 57 uA over the corners and 22 uA at ff, 1.32 V, -20 C, where F kept 59.5 degrees. The OTA now lets the common-mode loop trim part of the tail and sets the branch from vcb through fixed tops (29.7 uA at tt, 17.9 to 39.8 uA over every corner and crossing), and F keeps 66.1 degrees there. Tops at 6 and 5 diode widths lengthened the ss_cold tail to 91.5 and 88.8 ns, because the amplitude of its 15 ns mode changes sign between them, and 5.5 widths gave 77 ns with the former preset and 87.4 ns with the resting-copy preset.

## Bias

- **Start-up lagged a fast ramp.** On the 100 ns ramp at ss_cold the start-up node lagged the supply, and the reference reached only 0.14 uA at the end of the ramp. A 75 fF capacitor from vdd to the start-up node fixed it.
- **A deeper weak-inversion core did not narrow the spread.** The corner spread of the reference comes from the resistor corner and temperature, so the change was reverted.

## Switches and clocks

- **Switch resistance at ss_cold.** An 8u/24u gate with its PMOS well on vdd reached 6.7 kOhm at vdd/2, because both devices sit near threshold there. The PMOS well is now tied to the switch terminal `a`, and the gate is 16u/40u (1.26 kOhm).
- **Switch sized for the wrong branch.** Sizes chosen for 12 units gave a 2.6 ns time constant on the chosen set's 17-unit E1. The 16u/40u gate gives 1.76 ns.
- **Gap margin at ff_hot.** Ten delay gates gave a non-overlap gap of 3.29 ns. Eleven give 3.62 ns.
- **Qualifier edge.** Clocked from the unloaded late core, q changed 30 ps before p2 fell. It is now clocked from the inverse of p2 and changes 0.26 to 0.66 ns after it.

## Whole macro

- **Operating point of the whole macro.** A plain operating point parks every summing node and CMFB control node near 0 V, and source stepping then took minutes. The tone testbenches preset those nodes, the filter states and the ping-pong charge with `.ic` from the z-domain steady state.
- **d_cosim cannot be reset.** A first operating point followed by `alterparam` and `reset` left Icarus stopped ("This VVP simulation has already run"). The presets therefore take the divider levels from the design (vdd/2 and vdd/4) and no circuit is reset.
- **Whole-macro transient too slow.** At reltol 1e-4 with a 1 ns step limit one microsecond of the macro took six minutes. reltol 1e-3, the KLU solver and a 5 ns step limit took 300 ns from 188 s to 12 s.
- **Whole-macro runs stopped at the rising edge of p2.** At reltol 1e-3 the chain stopped with 'timestep too small' at 11.2 us at ss_cold and 3.2 us at ff_hot, and reject at 0.9 us at ss_cold, each 7 to 12 ns after the clock's falling edge. There p2 rises, the strong OTAs slew and their boosters saturate, and Newton failed at that tolerance. Changing adc_bridge delays, thresholds or minbreak moved nothing, and dac_bridge edges of 1 ns or 10 ps only moved the stop. KLU, xtrtol, rshunt, gmin and itl4 were tried at reltol 1e-3 and did not help, and xtrtol=7 moved the sampled output by 3.6 mV. Every bench now runs with gear, reltol 1e-4 and KLU, set once in the sign-off configuration. The full reject deck at ss_cold then ran to its end (31.3 dB, 8.9 minutes).
- **A faster truncation tolerance stopped two crossings.** Any XSPICE device makes ngspice cut trtol from 7 to 1, so chain, reject and trim, which hold the controller's d_cosim, take about 1240 time points a clock against 730 at trtol 7. With xtrtol=7 reject ran 2.2 times faster at tt, its sampled output moved by at most 8 uV on a 24 mV peak, and chain and reject ran to their end at tt, ss_cold and ff_hot. At the crossings, though, reject stopped with 'timestep too small' at ss, 1.08 V, 85 C (1.53 us) and at ff, 1.32 V, -20 C (3.40 us), and at ff, 1.32 V, 85 C with slow passives the rejection read 54.8 dB against 75.8 dB at trtol 1. At trtol 1 all five crossings ran to their end. Both stops fell at the edge where clkgen's gap delay releases the next early phase, and with the four rppd resistors of clkgen's delay lines replaced by plain resistors of the same value, both decks ran to their end at trtol 7. A later run with xtrtol=7 set in .spiceinit instead of the configuration ran both crossings to their end with the rppd resistors too, so the cause of the stops is not established. The setting was withdrawn, and the whole-macro testbenches keep trtol 1.
- **Clock generator set the pace of the whole macro.** Its 32 chained delay gates made every clock edge ripple through about forty stages. One RC stage of an rppd resistor and a cap_cmim per delay now gives gaps of 4.1, 5.3 and 7.3 ns at ff_hot, tt and ss_cold and made its own testbench three times faster.

## Measurements

- **Wake release counted as a period.** When the slicer already reads high at ready, releasing wake makes a rising edge that no tone crossing caused, and the first chain run read 2.3125 us. The period is now counted from the first rising edge after wake has fallen once, which reads 2.5 us on the same record.
- **Loop probe read T of 0.04.** The stab testbench connected the clock generator with q after the qualified phases, so in the frozen p1 the qualified switches tied A's summing node to vcmi and the OTA ran open loop. The instance now follows the clkgen port order, and each run checks every clock level of its frozen phase.
- **Summing-node servos closed a positive loop.** The servo law was taken from the single-OTA testbench, whose inputs are not crossed, while the filter OTAs take the n-side summing node on inp. The sign is now set per the filter wiring and tested against each integrator netlist.
- **Some frozen cases failed their operating point.** A nodeset of every state net at vdd/2 and rshunt=1e12 for top plates left floating by the frozen switches fixed them.
- **Stability command timed out in CI.** Its twelve decks took 3.7 minutes alone at ss_cold but over 10 minutes with every other testbench running beside it. It now has 30 minutes.
- **Frozen-phase operating point at ss_cold.** With a phase frozen, one ping-pong A1 capacitor has both switches open, so its plates had no DC path but the 1 TOhm shunt and sub-picosiemens leakage. Newton returned NaN on the first iteration at ss_cold and every homotopy failed, with no probe in the deck at all. Each such plate is now tied through 1 GOhm to vcmi (top) or vcmo (bottom), with the tolerances and the shunt unchanged, and E frozen in p1 gives 90 degrees at ss_cold.

## Ratio search

- **The search stopped at 138 units.** The 133-unit set differs from the 138-unit one in five denominators, and no single change leads into it. A local step over up to three denominators at a time, applied to the best eight distinct sets of each generation, with fitness sharing, reaches it from nine of ten seeds.
- **The local step was slow.** It took 100 to 200 s. An exact coarse screen on every 40th and then every 8th passband point, memoised steps and a reduced 3 x 3 solve of the ladder brought both guards and ten seeds to about two minutes.

## Array layout

- **Array bench refused.** signoff refused a command testbench that never read $SIGNOFF_HEADER. The window reader now takes the corner's MIM area density from it.
- **Extraction's substrate resistor.** The reader refused the extraction's resistor to the untied substrate. Resistors are now accepted between ground nodes only.
- **Planted fault stopped by the layout script.** The script's own crossing check stopped the build with the miswired unit, and a crash is no catch. Each unit's plates are now recorded under the net that they are wired to.
- **Summing nodes carried eight times the estimate.** Top plates ran on full-width TopMetal2 tracks and TopMetal1 collectors 1.7 um apart, so sap carried 201 fF (133 fF of it to other top nets) against about 26 fF estimated. Wider spacing only moved coupling to ground. Top plates now drop to short 0.3 um Metal3 tracks that end on Metal2 collectors spanning only their own tracks, and the small integrators sit beside the middle row, which brought sap to 83 fF and sfp from 185 to 24 fF.
- **Small Metal2 collectors.** Collectors of one-track nets broke M2.d (area). They are now at least 1 um long.
- **Top stub beside the next row.** With 0.3 um tracks the TopMetal1 stub came within 1.64 um of the next row's top plate (TM1.b). The stub ends 0.42 um beyond its via, with 1.5 um of clearance at the end of the band.
- **Row packing split an integrator.** A first-fit packing spread B over four rows and raised sbp from 79 to 155 fF. It was reverted.

## Slicer trim

- **Clock buffer stop at ss_cold.** About one trim_step sample in ten stopped with 'timestep too small' at a clock edge (1.25 us, inside the input buffer). A 50 Ohm series resistor and a sine source kept the stop. Every generator that drives a kit buffer is now a current source with a 50 Ohm shunt, and 30 trim_step and 27 trim samples then ran to their end.
- **Start-up measurement passed a missing input.** With its current vector missing, the measurement printed time_us = 0, which passes. Each case now starts from failing values (time_us at the 40 us window, iref_ua at 0) and clears its vectors afterwards.
- **Coarse step resolution.** At 2 mV a clock the step was quantised to 0.063 mV. The sweep now moves 1 mV a clock.
- **Step outside its window over corners.** The step spanned 2.35 to 2.83 mV at ss_cold against 2.6 mV. ib_trim was a copy of the constant-gm core, whose current spreads 2.34 times from ss_cold to ff_hot, while the latch input pair's gm, set by vcmo less the threshold, spreads only 1.58 times, and the mismatch of the beta-multiplier pair added about 8%. ib_trim is now a resistor current (vdd - Vgs)/R into the DAC diode, which follows the latch's gm. A 149 kOhm resistor gave 3.05 to 3.84 mV over 10 samples at each corner, and 160 kOhm centres the step at 2.92 to 3.71 mV.
- **Step outside its window at two crossings.** The resistor current stays within 2% over temperature while the latch pair's gm falls by 30% from -20 to 85 C, and the rppd corners add 10% either way, so the step read 4.0004 mV at ss, 1.08 V, 85 C and 2.57 mV at ff, 1.32 V, -20 C. The trim reference now adds to a 256 kOhm resistor current the current difference of a small copy of the latch pair, whose gates are spread by vdd/12 around vdd/2. At 60% resistor current and 40% copy, 10 samples read 2.79 to 3.72 mV at every sign-off corner and crossing. A constant-gm current would rise with temperature, the wrong way, and rsil, the kit's resistor with a positive temperature coefficient, would need about 11 mm of line.
- **A failed measurement vanished from a maximum.** ngspice's max() in a .meas expression skips an argument whose measurement failed, so the supply-drift figure printed 4.5 mV with one threshold ramp missing. Every threshold move is now also added with zero weight, so a failed one fails the figure, and a known-answer test covers it.
- **Clock gap measurement accepted missing phases.** The gap vector started as 0 to 3, so a failed edge search printed 0 ns, or 3 ns when only the last search failed, which passes the 3 ns limit, and a missing p1_b was left out silently. The measurement is now an include file (benches/clkgen_meas.inc) in which every edge starts at a failing value, with known-answer tests.
- **clkgen's delay resistors do not set the pace.** In clkgen alone at ss_cold, without its switch load, plain resistors in place of the four rppd resistors of the delay stages cut the time points from 4862 to 1835 over 8 clocks. On its real switch load at tt the same change gave 4124 time points against 4123, because the edges of the switch gates set the step there. A clkgen whose delays are NOR4 and NAND4 stages with tied inputs (one cap_cmim on each gap stage, no rppd) took reject at tt from 28120 to 27244 time points (8.8 to 8.2 CPU minutes), but left a gap of only 3.11 ns and an early lead of 0.42 ns at ff, 1.32 V, -20 C. Twelve dlygate4sd3 cells met every timing limit but added 49% of time points to reject, and NOR4 stages on a cap_cmim followed by an inverter spread 3.2 times from ss_cold to ff, 1.32 V, -20 C. The rppd stages were kept.
- **Threshold moved at release.** At ss, -20 C with fast passives one sample ended 2.75 mV off although every vote of the search agreed. On a slicer-only deck with a fixed code the threshold read 1.65 mV through the cal switches and 2.85 mV through the input switches, with the common mode matched within 3 mV. The latch's kickback flows through the one switch on each input, and the on-resistance mismatch of the input switches, which calibration through the cal switches cannot see, reads as offset. It is worst at ss_cold, where the switches sit near threshold. Three switches in parallel at every position cut the move to 0.0002 mV. The input common mode, vcmo during calibration against vdd/2 after release in the former testbench, was not the cause, and the testbench now holds its input around vcmo, as the F outputs are.
- **Untrimmed offset read 1.97 or 2.03 mV.** The pre-trim ramp moved 4 mV a clock, and one decision fell exactly on its zero, so any offset under 4 mV read 1.97 or 2.03 mV. The ramp now moves 0.5 mV a clock inside 4 mV, its zero falls halfway between two decisions, and the reading is the midpoint of the input at the first positive decision and one clock earlier. Known-answer tests now place the decisions on the clock, which the former ones did not.
- **Trim on clkgen too slow for CI.** With clkgen and the macro's clock loads, lumped into one gate pair per phase that draws 2% less charge and gives the same gap and edges within 32 ps, a trim sample takes 8 to 11 minutes. CI therefore runs the trim on a kit-cell clock pair, and benches/trim_clkgen.sp runs it on clkgen outside CI.

- **Signal steps left more of the A and D slow mode.** The settle testbench held one preset of equal 90 mV steps, which leaves 0.45 per mille of A's and D's steps at 100 ns at ss_cold. The steps of the chain's tone leave 1.0 to 3.2 per mille, because the share that the slow mode of the A and D loop (about 15.5 ns at ss_cold) carries depends on the whole step vector, and D took 117.4 ns at ss_cold (signoff sim of settle at 005c5ce). settle now adds three held clocks of the tone. Scaling every current of the OTA for A and D gave 96.7 ns at 1.25 times and 78.1 ns at 1.5 times, but cost up to 0.3 mW at tt. Paying for it with F at half size cost F its margins (pm_boost 58.6 degrees at ff, 1.32 V, -20 C), because its smaller cascodes sped up the booster. The fix scales the pair, the tail and the sinks only, by 1.4 for A and D and 0.4 for F (ota_medium), and keeps the cascodes, tops and boosters. D then settles in 83.9 ns and E in 84.4 ns at ss_cold, and pm_dm rises to 76.5 degrees at ff_hot.

## Error model

- **Noise counted twice.** The first noise estimate added kT/C of both phases of every switched branch to the whole output noise of each OTA's transfer-phase .noise run, and read 1261 uV at tt. The .noise run already holds the thermal noise of the transfer-phase switches, and only the charge that the switched branches take away stays in the state, a share Rs/(1 + Ru + Rs) of the OTA's output noise. The model now adds kT/C of the sampling phase only and that share of the OTA noise, and reads 557 uV at ss_cold and 763 uV at ff_hot.
- **Planted cascode fault not caught.** With the PMOS cascodes of the former ota_strong, which F shared, cut from 0.5 to 0.13 um, A, D and F kept 73.4, 71.0 and 72.8 dB at tt, ss_cold and ff_hot, because the boosted NMOS side and the fold sinks set much of the output resistance. The NMOS cascodes cut give 73.5, 75.3 and 71.3 dB, both pairs cut 71.1 dB at tt, and the booster mirrors cut to 0.13 um 70.1 dB at tt (OTA block runs on patched copies at 20ddd2d and 7a504d7). The model's window margin stays at about 0.125 dB with A, D and F at 71 dB and falls under zero only below about 54 dB. The design keeps its gain, so the fault stays in as a listed miss. A length slip in the PMOS current sources under the cascodes (1 um drawn as 0.13 um) does collapse the gain, to about 20 dB at tt, and the model reads -14.4 dB of window margin at tt and -28.4 dB at ff_hot, with 0.131 dB at ss_cold, where the OTA still works (signoff sim runs of the model testbench on a patched copy of eed0133). It is planted as well, and the sign-off run of c454327 catches it. With the present ota_strong, used by A and D only, the cascode cut leaves 74.7 dB at tt (signoff sim of stab on a patched copy of 34786c9).
- **Two block runs side by side.** signoff sim refuses a second run in the same build folder, so runs beside each other take their own --out folder.
- **Duplicate element names.** The OTA block decks named the detector's resistor and the DC servo's resistor both rsp, and ngspice stopped. The servo elements are now rservo and bservo.
- **KLU and .noise.** The corner header sets KLU, which ngspice refuses for .noise. The noise decks include a copy of the header without it.

## Trim controller flow

- **Kit cell models seemed not to compile in Icarus.** A pipe into head ended iverilog early. Compiled on their own, the models work, and their edge-sensitive delay warnings are harmless because every delay is zero.
- **Gate-level run one clock late after reset.** In the logic testbench's reset-during-search case rst_n rises at the same instant as a rising clock edge. The RTL leaves reset on that edge and the routed netlist, whose rst_n passes through buffers, one clock later, so the decisions differ at two clocks. rst_n reaches the flip-flops without a synchroniser, so a release near a rising p2 edge is a recovery hazard in the macro too. The case stays in and flow_gate stays on signoff/pending until a reset synchroniser is built.

## Tone testbenches

- **Gain read on the p1 edge.** chain and reject read the F output at the crossing of p1's falling edge, where the slicer's kickback moves it by up to 0.5 mV with the signal. The reading then sat 0.11 to 0.18 dB above the held value, so the chain's distance from the integer-ratio gain read 0.005 to 0.044 dB where the held value is 0.06 dB at tt and 0.21 dB at ss_cold. Both testbenches, and agree, now read the output 10 ns before the edge, where it holds. The held reading is stable from 1 to 60 ns before the edge.
- **Chain stop at ff_hot with the relaxed truncation tolerance.** With xtrtol=7 set in the configuration, the chain with the strong OTA of A and D and the medium OTA of F stopped with 'timestep too small' (cause unrecorded) at 5.40 us at ff_hot, 6.5 ns after a falling clock edge, where p2 rises during the trim search (sign-off run of 376c779). The chain deck cut to 5.6 us is the shortest deck found, and it stops at the same instant. At ngspice's own trtol of 1 for decks with XSPICE devices it runs past that point to its end. xtrtol=7 is withdrawn again, as after X5, and the cause of the sensitivity is not found.
- **Agree stop at ss_cold.** The agree deck with a 2 ns print step stopped with 'timestep too small' at 2.906 us at ss_cold, on a node inside clkgen's clock buffer, with ngspice's default trtol. With the 1 ns step that chain uses it runs to its end, and a 2 ns step with trtol 1 gives the same gain within 0.001 dB. The deck keeps 1 ns. The stop was not reduced to a shorter deck.
- **Short tone runs and the preset.** A plain tone fit over two periods moved by up to 0.03 dB with the start of the fit window, because the preset leaves the filter's own modes ringing. agree fits the tone together with an offset and the ladder's own modes, which holds the figure within about 0.003 dB for fit windows starting 0.1 to 1.0 us in.

## Whole-path trim

- **Block decks on the slicer's former ports.** The stability and OTA block decks instantiated the slicer with its calibration ports after they were removed, and ngspice stopped with an incomplete netlist. The decks now use the slicer's new ports.
- **Settle step missing at A.** With rst_n held low the input select samples vcmo, so the settle testbench's input step no longer reached A. settle, like reject and agree, now runs the top cell without its controller, with the input select high from kit cells.
- **Chain gain in a ringing filter.** With the tone entering a quiet filter at ready, a plain tone fit over the chain's window read the filter's own transient and gave -2.23 dB at tt. The chain now fits the tone together with the ladder's modes, as agree does, which reads 0.116 dB from the integer-ratio gain at tt, against 0.064 dB from the steady-state preset of the former chain (c454327).
- **Latch block run too slow.** Twelve latch copies on a 1 mV-a-clock ramp took 8 minutes of the model's run at tt. Six copies on a 2 mV-a-clock ramp at 8 MHz from a DC supply take about a minute, and read the same thresholds within one ramp step.
- **Noise in the search.** The model's first decision offset counted the filter's sampled noise at x5 (1.02 mV rms at tt) in every vote and read 2.69 mV at tt over 400 samples. The offset that the trim leaves from mismatch is printed as decision_offset, and the search with noise as the stretch row decision_offset_noise. More votes narrow the tail only slowly (over 2000 samples at tt the largest is 3.48 mV with five votes, 2.70 mV with seven and 2.32 mV with fifteen), and fifteen would break the 40-clock limit, so T3 stays open.
- **Stops at tt in long filter runs.** With the input select built from sw_tg cells, whose PMOS wells sit on the driven side, the power-up testbench at tt stopped with 'timestep too small' at 19.76 us, just after p1 fell, and the agree deck run for 12 us instead of 5.5 us stopped at 11.53 us, just before p1 rose. A select with its PMOS wells on vdd (caf40df) ran that 12 us agree deck to its end at tt, but the power-up testbench then stopped at 10.0 us at node sel, and the chain at tt in the sign-off run of 1628452 stopped at 10.40 us ('cause unrecorded'). The power-up testbench held sel's buffer input with an ideal 0 V source, and with a 50 Ohm Norton source in its place it ran past that point (a 10.5 us run). The select is back on sw_tg cells (ee61a79), with which the chain at tt and ss_cold had run to its end, and the power-up testbench keeps the Norton source. With both, the power-up testbench at tt stops at 6.26 us at node vinp, the well of the select's off PMOS. The sign-off run of ee61a79 then stopped the reject testbench at ss_cold at 0.657 us at node vinp, the shortest deck found, and Norton sources on the select buffers' inputs only moved that stop to 0.531 us. The cause of the stops is not found, and powerup_tt_stop stays on signoff/pending.
