Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand. A second reading of the plan added S1 and S2. The table keeps each failing case, its severity, the fix and the test or run that covers it. A case marked open is on signoff/pending.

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
     - A, D and F are sized, settled and judged together. The OTA comes in two sizes (ota_strong, ota_light) and the unit is 7 um.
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
     - trim testbench (offset_mv, trim_step_mv)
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
     - stab testbench, both phases: 84 degrees or more (dm) and 86 degrees or more (cm) at tt and ff_hot; at ss_cold one frozen case has no operating point yet (open, see signoff/pending)
