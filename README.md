# shimmer-wake

shimmer-wake is the baseband of an always-on wake-up receiver on IHP SG13G2. The envelope detector, which stays outside the macro, drives a fully differential sixth-order elliptic switched-capacitor band-pass filter with a 200 to 600 kHz passband at a 4 MHz clock. A StrongARM slicer decides the sign of the filter output on every clock, trims its own offset at power-up, and then drives the wake output. The macro runs from one supply of 1.08 to 1.32 V over -20 to 85 C and uses sg13_lv devices only.

The filter is a doubly terminated ladder built from six Euler integrators, after "Using a Genetic Algorithm to Optimize Capacitance Ratio Approximations in SC Filters" (Circuits, Systems and Signal Processing), Section 2.1. Every capacitor is an integer count of one 7 um x 7 um cap_cmim unit. The denominators are chosen by the genetic search of that paper's Section 3 with a 0.1 dB guard, and the numerators by rounding. The search reaches the fewest units that an enumeration of every set finds (doc/ratio_enumeration.md): 133 without guard, which is the paper's own set, and 145 with the guard. The chosen set is A 14, B 19, D 15, E 17, F 3 and G 2 (298 units in both halves, with A1 three times). The array is drawn by tools/draw_array.py and signed off in signoff/cap_array.toml, and every filter testbench simulates its extraction.

```
 vinp ─┐               six Euler integrators (one fully differential ladder)
 vinn ─┴─► A ──► B ──► D ──► E ──► F ──► G        A D F  inverting, transfer in p2
           ▲ ◄──── ▲ ◄──── ▲ ◄──── ▲ ◄──── ▲      B E G  non-inverting, delayed, transfer in p1
           └──────────── couplings of the ladder ────┘
                                        │ x5 (F output)
                                        ▼
 clk ──► clkgen ── p1 p2 p1e p2e q ──► switches   strongarm ◄── trimdac ◄── trim_ctrl ──► wake, ready
                   pc ─────────────────────────────┘                         ▲
 rst_n ──────────────────────────────────────────────────────────────────────┘
 bias ──► OTA currents, trim current      vref ──► vcmo (vdd/2), vcmi (vdd/4)
```

The slicer trims the whole signal path. Through reset and the trim search the filter's inputs sample vcmo (design/input_mux.spice, selected by ready), and the latch reads the F outputs directly, so the search cancels the filter's own DC offset at x5, which the offsets of the E, G and B amplifiers leave there, together with the latch's offset, at F's own common mode. rst_n must therefore stay low for 35 us after the supply starts, until the filter's common modes have recovered and its DC has settled.

The OTA currents are copies of a constant-gm beta multiplier. A, D and F transfer together through the unswitched A4, D1, D2 and F3, and the slowest mode of that coupled transfer, in which A and D move against each other, follows the input-pair gm of A and D. A and D therefore use the strong OTA (a 670u/0.18u pair, 360 uA at tt), F, with 9 units on its summing node against 41 on that of A, the medium OTA (a 200u/0.18u pair, 100 uA), and B, E and G the light OTA. In the strong and medium OTAs the common-mode loop trims part of the input pair's tail, and fixed tops from the bias set the branch current, with the same cascodes, tops and boosters in both. The trim current is about 60% a resistor current, (vdd - Vgs)/R, and 40% the current difference of a small copy of the latch input pair with its gates spread by vdd/12, so that it follows the latch pair's gm over process and temperature and the trim step stays in its window at every corner and crossing.
```

An error model (shimmer/model.py) rebuilds the filter's response from the extracted capacitances with each OTA's DC gain and transfer-phase noise, the coupled settling of the settle testbench's tone clocks and the trim step, all simulated at the same corner by the model testbench itself, and draws unit mismatch unit by unit over fixed seeds. It also carries each OTA's input offset and the latch's offset, from block mismatch runs at the corner, through the ladder's DC response into the controller's search, and prints the offset left at the decision. The agree testbench compares its 400 kHz gain with a preset transistor run of the filter alone. The trim controller is placed and routed by the kit's stock OpenROAD flow (tools/flow.sh), timed at the slow and fast Liberty corners with a 5% derate, and its routed netlist runs the logic testbench in Icarus. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row at every corner and crossing with the run that made it.

## Results

Every figure below comes from the sign-off run of commit 23d8f96: `bash .ci/run` on a clean clone beside ../shared with an empty HOME, which leaves its table in build/signoff/shimmer_wake/spec/table.md and the figures of each run in spec/values.csv. The run exited 0. The array configuration ended in SIGNOFF PASS and the macro configuration in SIGNOFF OPEN, because flow_gate and the planted fault ota_cascode are still open on signoff/pending. The chain, reject, settle, stab, model and agree testbenches simulate the extracted unit array with every other block as a schematic, and the other testbenches use schematics only. The model rows come from the error model with block parameters simulated at the same corner in the same run. The run took 54.2 minutes on this project's 8-core machine and 306 core-minutes (user and system time from `/usr/bin/time`), against a target of 150 and a ceiling of 200 (ci_budget on signoff/pending).

| Row | Limit | tt | ss_cold | ff_hot | Testbench |
|---|---|---|---|---|---|
| function_tt, wake period | 2.45 to 2.55 us | 2.50 us | | | chain |
| function, wake period | 2.45 to 2.55 us | 2.50 us | 2.50 us | 2.50 us | chain |
| gain400, distance from the z-domain gain | at most 0.5 dB | 0.114 dB | 0.215 dB | 0.092 dB | chain |
| power | at most 2 mW | 1.82 mW | | | chain |
| rejection1m | at least 30 dB | 70.6 dB | 64.5 dB | 72.4 dB | reject |
| settle, worst integrator, run and clock | at most 100 ns | 56.6 ns | 84.4 ns | 41.3 ns | settle |
| pm_dm, worst integrator and phase | at least 60 deg | 77.3 deg | 77.7 deg | 76.5 deg | stab |
| pm_cm, worst integrator and phase | at least 45 deg | 86.3 deg | 84.5 deg | 86.3 deg | stab |
| pm_boost, worst booster loop (own row) | at least 60 deg | 68.3 deg | 70.9 deg | 64.5 deg | stab |
| startup_time | at most 20 us | 0.026 us | 0.026 us | 0.024 us | startup |
| startup_alive | at least 2 uA | 5.04 uA | 3.29 uA | 7.60 uA | startup |
| slicer_offset, 10 mismatch samples with a filter DC over +-30 mV | at most 2.5 mV | 0.25 to 1.25 mV | 0.25 to 1.25 mV | 0.25 to 1.25 mV | trim |
| slicer_offset_pre (printed) | none | 4.87 to 16.0 mV | 2.00 to 16.0 mV | 4.88 to 20.0 mV | trim |
| trim_clocks | at most 40 | 25.5 | 25.5 | 25.5 | trim |
| trim_step, 10 mismatch samples (own row) | 2.6 to 4.0 mV | 2.95 to 3.21 mV | 3.05 to 3.30 mV | 3.43 to 3.65 mV | trim_step |
| decision_offset (own row) | at most 2.5 mV | 1.58 mV | 1.66 mV | 1.80 mV | model |
| decision_offset_noise (own row, printed) | none | 2.87 mV | 2.48 mV | 3.53 mV | model |
| model_window | at least 0 dB | 0.132 dB | 0.133 dB | 0.129 dB | model |
| model_stop | at least 30 dB | 33.0 dB | 33.0 dB | 33.0 dB | model |
| model_agree | at most 0.3 dB | 0.078 dB | 0.188 dB | 0.053 dB | agree |
| model_dev (stretch) | at most 0.25 dB | 0.041 dB | 0.039 dB | 0.043 dB | model |
| noise (stretch, missed) | at most 500 uV | 642 uV | 555 uV | 759 uV | model |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | | logic (Icarus) |
| flow_setup, flow_hold | at least 0 ns | 3.67 ns, 0.132 ns | | | flow |
| flow_violations | 0 | 0 | | | flow |
| flow_gate (own row, missed) | 0 clocks | 2 clocks | | | flow |

The chain's tone now enters a quiet filter at ready, because the filter's inputs sample vcmo until then, and its gain is fitted together with the ladder's own modes. Its gain400 figures are therefore 0.005 to 0.05 dB above those of the former chain, which started from the steady state. The reject, settle and agree testbenches run the top cell without its controller, held as after ready. chain and trim, which hold the controller's d_cosim, run at trtol 1, to which ngspice cuts its default of 7 when an XSPICE device is present, and the other testbenches at 7.

The array configuration (signoff/cap_array.toml) ends in SIGNOFF PASS in the same run: DRC and LVS are clean, the planted wiring fault is caught by LVS, and the window margin of the extracted array stays above zero at every corner. Three of the macro's four planted faults are caught: the cut start-up device, the reversed trim bit order, and the strong OTA's PMOS current sources drawn at the kit's minimum length, which the model's window figure reads. The fourth, the strong OTA's PMOS cascodes drawn at the minimum length, is not caught, because gain boosting keeps A and D near 75 dB at tt and the window figure needs them below about 54 dB. It stays in as a listed miss. pytest passed in the same run (385 passed, 1 listed miss, the A1 sign flip).

The settle testbench runs two presets, each with every coupling live. One clock of equal steps of about 90 mV on every output tests the large steps, and three held clocks of the chain's 400 kHz tone, those where A's and D's steps are largest, test the steps that a signal makes. The tone's steps leave more of the slow A and D mode, and D's step of 11 mV in the third tone clock is the one that settles last at ss_cold (83.9 ns), beside E's 155 mV equal step (84.4 ns).

The whole-path trim is checked outside CI too. From a dead supply the common modes settle 7.0 us after a 1 us ramp at ss_cold and 5.5 us at ff_hot (doc/powerup.md), and the powerup testbench stops at tt (powerup_tt_stop on signoff/pending). The trim on clkgen met both rows at all 30 samples (doc/trim_clkgen.md). The whole macro with mismatch from a dead supply ran at ss_cold only, and read -2.42 and +1.42 mV at the decision for its two seeds, the first outside the model's 1.66 mV (doc/macro_offset.md, macro_offset on signoff/pending). The power-up and whole-macro runs were made with the former OTAs, before A and D moved to the strong OTA and F to the medium one, and have not been run again (outside_stale on signoff/pending).

The model puts the guard that the chosen set needs (the finite-gain and settling cost plus three sigma of unit mismatch) at 0.036 to 0.038 dB over the three corners, inside the 0.1 dB guard of the ratio search, and 400 mismatch samples at each corner all pass the window and the stopband. At the five crossings the model reads 0.125 to 0.134 dB of window margin and 33.0 dB of stopband (doc/crossings_model.md). At ss_cold the transistors lose about 0.21 dB at 400 kHz against the integer-ratio response while the model predicts 0.01 dB of it, and the cause is not found yet (doc/design_review.rst, M6).

The trim controller's stock flow meets setup and hold with a 5% derate at both Liberty corners, with no router or DRC violation. The flow's DRC also reports 15 density and coverage items, which judge the fill of a whole chip and are printed apart as drc_density. The routed netlist gives the RTL's decisions in the logic testbench except in its reset-during-search case, where rst_n rises at the same instant as a clock edge and the netlist leaves reset one clock later. rst_n is not synchronised inside the macro, which is on signoff/pending.

The trim testbench in CI makes the slicer clock and the controller clock from a kit-cell pair. The same trim on clkgen and the macro's clock loads (benches/trim_clkgen.sp) takes 10 to 25 minutes a sample, so it runs outside CI (`make trim_clkgen`). Over CI's ten trim seeds at tt, ss_cold and ff_hot every sample met both rows: at most 1.27, 1.22 and 1.77 mV after trim in 25.5 clocks, with filter DCs of -27.4 to +28.3 mV (doc/trim_clkgen.md, runs at 8519a6d at trtol 1, whose slicer, controller and trim testbench are those of this design).

In clocked operation the CMFB holds each output common mode within a few tens of mV of vcmo. The former chain read F's output 36 mV above vcmo at tt (2cb5fd6), while the whole-macro runs with mismatch read it 0.7 mV below to 2.2 mV above vcmo at ss_cold (doc/macro_offset.md), and the trim testbench still assumes 30 mV (trim_common_mode on signoff/pending). The testbenches preset each CMFB control node at the level that a resting copy of its OTA settles to, so a frozen-clock settling run starts at its operating point.

The chosen set has a window margin of 0.149 dB, 0.049 dB inside the guarded window, and 32.8 dB of attenuation at 100 kHz. F3/F = 1/3, F2/F = 4/3 and G2/G = 1/2 put the upper transmission zero exactly on 1 MHz, so rejection1m is met by an integer coincidence, as the 64.5 to 72.4 dB above show. The transition band is softer than the ideal set's: 20.1 dB at 800 kHz and 31.2 dB at 900 kHz, against 22.8 and 54.7 dB. Above 1 MHz the set keeps at least 35.7 dB. These figures are printed by shimmer/ratio_search.py in the same run.

The crossings of the supply, temperature and passive ranges are in doc/crossings.md and, for the model, doc/crossings_model.md, written by `make crossings` (tools/crossings.py) from runs at 34786c9, whose circuit and testbenches are those of this design. At that commit xtrtol=7 was still set, so the trim crossings, whose testbench holds the controller's d_cosim, ran at trtol 7, where CI now runs trim at 1. Every row is met at every crossing where its testbench ran to its end, but for the noise stretch row. The reject testbench stopped with 'timestep too small' at node vinp at ss, 1.08 V, 85 C (1.41 us) and at ff, 1.32 V, -20 C (2.40 us), the input select's open fault that rejection1m lists. The worst figures are 63.8 ns of settling at ss, 1.08 V, 85 C, 75.9 degrees of differential margin and 65.5 degrees of booster margin at ff, 1.32 V, -20 C, 1.25 mV after trim, a trim step of 2.79 to 3.71 mV over 10 samples, 61.1 dB of rejection at ss, 1.08 V, -20 C with fast passives and 0.125 dB of model window margin at ff, 1.08 V, 85 C. There F's OTA keeps 70.1 dB of DC gain and the light OTAs 70.5 dB, the least of any crossing. The supply-drift testbench moves the supply by 0.12 V after the trim, and the threshold then moves by up to 4.0 mV at the end codes, which is on signoff/pending with every other open item and its reason. CI prints that list.

![z-domain response of the chosen set](doc/response.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | analog in | from the envelope detector (20 kOhm and 1 pF per side in every testbench), common mode vdd/2, 100 mVpp differential |
| clk | digital in | 4 MHz, 45 to 55% duty |
| rst_n | digital in | low at power-up, released at least 35 us after the supply starts to rise, with the clock running (the common modes settle 7.0 us after a 1 us ramp at ss_cold in doc/powerup.md, and the filter's DC 24 us later by the model's dc_settle_us) |
| wake | digital out | slicer decision, low until ready |
| ready | digital out | high once the trim has finished |

## Getting started

Two commands set up and run everything on a fresh machine of this project's kind. The first runs the tests, and the second builds everything from source (the capacitor set and its netlist, the drawn array, the controller model, the testbench presets) and signs off each configuration in signoff/:

```
make test
make signoff
```

CI runs both through `bash .ci/run`, which also prints signoff/pending. The packages come from PyPI (numpy, scipy, gdstk, pytest, matplotlib). ngspice, Icarus Verilog, KLayout (with its Python module), Magic, netgen, OpenROAD with OpenSTA and Yosys, the OpenROAD flow scripts under $FLOW_HOME and the IHP SG13G2 PDK under $PDK_ROOT come with the machine.

Five targets run outside CI and record their results in doc/: `make enumerate` evaluates every ratio set up to 150 units (about a minute), `make crossings` runs each block's shortest testbench and the model at five crossings of the supply, temperature and passive ranges (signoff/crossings/crossings.toml, about an hour on one core), `make powerup` starts the filter and its references from a dead supply at the three sign-off corners (signoff/outside/powerup.toml, about 42 minutes a corner, doc/powerup.md), `make trim_clkgen` runs the slicer trim on clkgen over CI's ten trim seeds at each sign-off corner (doc/trim_clkgen.md, about two and a half hours), and `make macro_offset` runs the whole macro with mismatch from a dead supply at the three sign-off corners and writes the filter's DC at x5 and the offset at the decision to doc/macro_offset.md (signoff/outside/macro.toml, two samples a corner one after the other, each corner on its own core). `make flow` places and routes the trim controller alone (about a minute), and `make datasheet RUN=...` writes the datasheet's tables and curves from the last sign-off run in build/signoff/shimmer_wake.

The project needs the `signoff` command, which judges what the project has built. Only a run whose last line reads SIGNOFF PASS is signed off. While items stay open on signoff/pending, a run ends in SIGNOFF OPEN.

While you work, run one testbench at one corner, for example `signoff sim signoff/shimmer_wake.toml chain --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one hand-written SPICE subcircuit each (cap_array.spice is generated by shimmer/cap_netlist.py, devices only) |
| design/ | integrators, filter, slicer, trim controller co-simulation and the top cell shimmer_wake |
| rtl/ | trim_ctrl.sv |
| benches/ | ngspice testbenches and the logic testbench |
| shimmer/ | ratio search and enumeration, z-domain ladder, array plan and window reader, error model and its OTA block runs, agree and stability testbenches, testbench presets, flow report reader and the measurement scripts |
| tools/ | gm/ID and gate delay sweeps, the MIM unit and array layout, the own LU.b and wide-metal rule check, crossing runs, controller build, the controller's stock flow (tools/flow.sh and tools/flow/), datasheet and plots |
| signoff/ | the sign-off configurations of the macro and the array, their locked limits, the crossings configuration and the pending list |
| doc/ | datasheet, design review table, design failures, crossing results, ratio enumeration and plots |
