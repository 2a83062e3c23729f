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

- **A, D and F take 194 ns to settle at tt and 253 ns at ss_cold.** The tail is one clean exponential of 27 ns (35 ns at ss_cold), the linear slow mode of the A and D loop through A4 and D1, not slewing or ringing. This is still open. A candidate strong OTA was built with its pair at 280 uA (280u/0.18u, 3.25 mS at tt), 50 uA cascode branches (NMOS 50u/0.5u, PMOS 120u/1u, top PMOS 50u), and 12 uA boosters (pair 3u/0.35u, NMOS mirrors 4.5u/1.5u, PMOS mirror 6u/0.35u, one cap_cmim unit on each output). It settled A, D and F in 72, 72 and 60 ns at tt and 60, 60 and 49 ns at ff_hot, kept 61 degrees of margin and 71 dB at ff and 1.08 V, and raised the macro supply to about 1.9 mW at tt. With it the whole-macro chain run stopped at 4.4 us with 'timestep too small', at the same p2 edge as the other numerical stops, so it is not in the design.
- **Candidate: input-pair gm fell at high frequency.** With more pair current but 30 uA cascode branches, gm fell by 30% between 5 and 60 MHz, because 25 MHz boosters let the fold node take the current. 50 uA branches and faster boosters fixed it.
- **Candidate: unloaded boosters peaked at 250 MHz**, leaving 17 degrees of hold-phase margin. One cap_cmim unit on each booster output fixed it.
- **Candidate: boosters saturated on a step at ss_cold.** The step steered the whole pair current into one fold node, the cascode cut off, and the booster output sat near ground for 40 to 50 ns. Boosters at 12 uA with one unit of load recover in about 20 ns. At 20 uA the hold margin fell to 51 degrees.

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
- **Clock generator set the pace of the whole macro.** Its 32 chained delay gates made every clock edge ripple through about forty stages. One RC stage of an rppd resistor and a cap_cmim per delay now gives gaps of 4.1, 5.3 and 7.3 ns at ff_hot, tt and ss_cold and made its own testbench three times faster.

## Measurements

- **Wake release counted as a period.** When the slicer already reads high at ready, releasing wake makes a rising edge that no tone crossing caused, and the first chain run read 2.3125 us. The period is now counted from the first rising edge after wake has fallen once, which reads 2.5 us on the same record.
- **Loop probe read T of 0.04.** The stab testbench connected the clock generator with q after the qualified phases, so in the frozen p1 the qualified switches tied A's summing node to vcmi and the OTA ran open loop. The instance now follows the clkgen port order, and each run checks every clock level of its frozen phase.
- **Summing-node servos closed a positive loop.** The servo law was taken from the single-OTA testbench, whose inputs are not crossed, while the filter OTAs take the n-side summing node on inp. The sign is now set per the filter wiring and tested against each integrator netlist.
- **Some frozen cases failed their operating point.** A nodeset of every state net at vdd/2 and rshunt=1e12 for top plates left floating by the frozen switches fixed them.
- **Stability command timed out in CI.** Its twelve decks took 3.7 minutes alone at ss_cold but over 10 minutes with every other testbench running beside it. It now has 30 minutes.
- **Frozen-phase operating point at ss_cold.** With integrator E frozen in p1 at ss_cold, gmin stepping, source stepping and the transient operating point all fail, so that corner gives no margin. It is open.
