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

The OTA currents are copies of a constant-gm beta multiplier. In the strong OTAs (A, D and F) the common-mode loop trims part of the input pair's tail, and fixed tops from the bias set the branch current. The trim current is about 60% a resistor current, (vdd - Vgs)/R, and 40% the current difference of a small copy of the latch input pair with its gates spread by vdd/12, so that it follows the latch pair's gm over process and temperature and the trim step stays in its window at every corner and crossing.
```

## Results

Every figure below comes from the sign-off run of commit 9d8e6de (`bash .ci/run` on a clean clone beside ../shared with an empty HOME, which leaves its table in build/signoff/shimmer_wake/spec/table.md and the figures of each run in spec/values.csv). Later commits change documents, the open items of signoff/pending, the crossings page and the measurement tests' shared ngspice runner. The chain, reject, settle and stab testbenches simulate the extracted unit array with every other block as a schematic, and the other testbenches use schematics only. The whole run took 34.4 minutes on this project's 8-core machine, with three low-priority reject runs beside it for part of the time. Its core-minutes were not summed; the run of f6e64d6, with the same whole-macro testbenches, took 170. The time column comes from separate `signoff sim` runs of each testbench at the corner named, on the same machine with other runs beside it.

| Row | Limit | tt | ss_cold | ff_hot | Testbench, time of one run |
|---|---|---|---|---|---|
| function_tt, wake period | 2.45 to 2.55 us | 2.50 us | | | chain, 31.1 min at ff_hot |
| function, wake period | 2.45 to 2.55 us | 2.50 us | 2.50 us | 2.50 us | chain, 32.6 min at ss_cold |
| gain400, distance from the z-domain gain | at most 0.5 dB | 0.024 dB | 0.026 dB | 0.062 dB | chain |
| power | at most 2 mW | 1.72 mW | | | chain |
| rejection1m | at least 30 dB | 76.2 dB | 70.6 dB | 71.5 dB | reject, 8.6 min at tt |
| settle, worst integrator | at most 100 ns | 72.5 ns | 83.5 ns | 60.8 ns | settle, 1.0 to 1.3 min a corner |
| pm_dm, worst integrator and phase | at least 60 deg | 68.8 deg | 68.0 deg | 69.3 deg | stab, 2.9 to 3.8 min a corner |
| pm_cm, worst integrator and phase | at least 45 deg | 86.2 deg | 85.0 deg | 86.3 deg | stab |
| pm_boost, worst booster loop (own row) | at least 60 deg | 67.1 deg | 69.5 deg | 64.4 deg | stab |
| startup_time | at most 20 us | 0.029 us | 0.028 us | 0.023 us | startup, 0.2 min |
| startup_alive | at least 2 uA | 5.04 uA | 3.29 uA | 7.60 uA | startup |
| slicer_offset, 10 mismatch samples | at most 2.5 mV | 1.75 mV | 2.25 mV | 1.75 mV | trim, 0.9 min a sample at ss_cold |
| slicer_offset_pre (printed, reads 1.97 or 2.03 mV for any offset under 4 mV) | none | 1.98 to 10.0 mV | 1.97 to 6.03 mV | 1.99 to 10.0 mV | trim |
| trim_clocks | at most 40 | 25.5 | 25.5 | 25.5 | trim |
| trim_step, 10 mismatch samples (own row) | 2.6 to 4.0 mV | 2.92 to 3.08 mV | 2.95 to 3.14 mV | 3.52 to 3.71 mV | trim_step, 0.3 min a sample |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | | logic (Icarus), under 0.1 min |

The array configuration (signoff/cap_array.toml) ends in SIGNOFF PASS in the same run: DRC and LVS are clean, the planted wiring fault is caught by LVS, and the window margin of the extracted array stays above zero at every corner. Both planted faults of the macro (the cut start-up device and the reversed trim bit order) are caught. The strong OTA keeps 74.5 dB of DC gain at ff_hot in this run, and at ff, 1.08 V, 85 C the OTAs keep 70.5 to 71.4 dB in make crossings (stab, printed beside the margins).

The chosen set has a window margin of 0.149 dB, 0.049 dB inside the guarded window, and 32.8 dB of attenuation at 100 kHz. F3/F = 1/3, F2/F = 4/3 and G2/G = 1/2 put the upper transmission zero exactly on 1 MHz, so rejection1m is met by an integer coincidence, as the 70 to 76 dB above show. The transition band is softer than the ideal set's: 20.1 dB at 800 kHz and 31.2 dB at 900 kHz, against 22.8 and 54.7 dB. Above 1 MHz the set keeps at least 35.7 dB. Because G holds only 2 units, its kT/C noise is higher than with the plan's 3 units, so the noise stretch row is expected to be missed. These figures are printed by shimmer/ratio_search.py in the same run.

The crossings of the supply, temperature and passive ranges are in doc/crossings.md, from `make crossings` at commit 46bc030, which has the same circuit. Every testbench, the whole-macro reject among them, ran to its end at every crossing. Six results miss there. The settle testbench reads 263.6 ns at ff, 1.08 V, 85 C, mostly because its CMFB preset depends on vdd alone and lies 54 mV low there (78.2 ns with the right preset), and 100.5 ns at ss, 1.08 V, 85 C. F keeps 59.5 degrees of differential margin at ff, 1.32 V, -20 C. The trim left 2.75 mV in one of two samples at ss, 1.08 V, -20 C with fast passives, and the trim step reaches 4.0004 mV at ss, 1.08 V, 85 C and 2.57 mV at ff, 1.32 V, -20 C. These and every other open item are listed with their reasons in signoff/pending, which CI prints.

![z-domain response of the chosen set](doc/response.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | analog in | from the envelope detector (20 kOhm and 1 pF per side in every testbench), common mode vdd/2, 100 mVpp differential |
| clk | digital in | 4 MHz, 45 to 55% duty |
| rst_n | digital in | low at power-up, released once the bias has started |
| wake | digital out | slicer decision, low until ready |
| ready | digital out | high once the trim has finished |

## Getting started

Two commands set up and run everything on a fresh machine of this project's kind. The first runs the tests, and the second builds everything from source (tables, the capacitor set and its netlist, the drawn array, the controller model, the testbench presets) and signs off each configuration in signoff/:

```
make test
make signoff
```

CI runs both through `bash .ci/run`, which also prints signoff/pending. The packages come from PyPI (numpy, scipy, gdstk, pytest, matplotlib). ngspice, Icarus Verilog, KLayout (with its Python module), Magic, netgen and the IHP SG13G2 PDK under $PDK_ROOT come with the machine.

Two targets run outside CI and record their results in doc/: `make enumerate` evaluates every ratio set up to 150 units (about a minute), and `make crossings` runs each block's shortest testbench at five crossings of the supply, temperature and passive ranges (signoff/crossings/crossings.toml, about an hour on one core).

The project needs the `signoff` command, which judges what the project has built. Only a run whose last line reads SIGNOFF PASS is signed off. While items stay open on signoff/pending, a run ends in SIGNOFF OPEN.

While you work, run one testbench at one corner, for example `signoff sim signoff/shimmer_wake.toml chain --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one hand-written SPICE subcircuit each (cap_array.spice is generated by shimmer/cap_netlist.py, devices only) |
| design/ | integrators, filter, slicer, trim controller co-simulation and the top cell shimmer_wake |
| rtl/ | trim_ctrl.sv |
| benches/ | ngspice testbenches and the logic testbench |
| shimmer/ | ratio search and enumeration, z-domain ladder, array plan and window reader, testbench presets and the measurement scripts |
| tools/ | gm/ID and gate delay sweeps, the MIM unit and array layout, the own LU.b and wide-metal rule check, crossing runs, controller build, plots |
| signoff/ | the sign-off configurations of the macro and the array, their locked limits, the crossings configuration and the pending list |
| doc/ | design review table, design failures, crossing results, ratio enumeration and plots |
