# shimmer-wake

shimmer-wake is the baseband of an always-on wake-up receiver on IHP SG13G2. The envelope detector, which stays outside the macro, drives a fully differential sixth-order elliptic switched-capacitor band-pass filter with a 200 to 600 kHz passband at a 4 MHz clock. A StrongARM slicer decides the sign of the filter output on every clock, trims its own offset at power-up, and then drives the wake output. The macro runs from one supply of 1.08 to 1.32 V over -20 to 85 C and uses sg13_lv devices only.

The filter is a doubly terminated ladder built from six Euler integrators, after "Using a Genetic Algorithm to Optimize Capacitance Ratio Approximations in SC Filters" (Circuits, Systems and Signal Processing), Section 2.1. Every capacitor is an integer count of one 7 um x 7 um cap_cmim unit. The denominators are chosen by the genetic search of that paper's Section 3 with a 0.1 dB guard, and the numerators by rounding.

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
 bias ──► OTA and trim currents          vref ──► vcmo (vdd/2), vcmi (vdd/4)
```

## Results

Every figure below comes from the sign-off run of commit 9741688 (`bash .ci/run` on a clean clone, which leaves its table in build/signoff/shimmer_wake/spec/table.md and the per-corner figures in each testbench's run log). Later commits change only documents and the wording of signoff/pending. All are simulated on the schematic, with estimated wire loads and plate parasitics, because no block is drawn yet. The time column comes from separate `signoff sim ... --corner tt` runs of each testbench with the same netlists, one thread each on this project's 8-core machine with other runs beside it.

| Row | Limit | tt | ss_cold | ff_hot | Testbench, time at tt |
|---|---|---|---|---|---|
| function_tt, wake period | 2.45 to 2.55 us | 2.50 us | | | chain, 21.6 min |
| function, wake period | 2.45 to 2.55 us | 2.50 us | stops at 11.2 us | stops at 3.2 us | chain |
| gain400, distance from the z-domain gain | at most 0.5 dB | 0.0015 dB | stops | stops | chain |
| power | at most 2 mW | 1.01 mW | | | chain |
| rejection1m | at least 30 dB | 33.1 dB | stops at 0.9 us | 33.7 dB | reject, 6.5 min |
| settle, worst integrator | at most 100 ns | 194 ns (A) | no operating point | 156 ns (A) | settle, 1.7 min |
| pm_dm, worst integrator | at least 60 deg | 84.2 deg | no operating point (E, p1) | 83.9 deg | stab, 3.2 min |
| pm_cm, worst integrator | at least 45 deg | 86.5 deg | no operating point (E, p1) | 86.7 deg | stab |
| startup_time | at most 20 us | 0.026 us | 0.031 us | 0.024 us | startup, 0.3 min |
| startup_alive | at least 2 uA | 5.04 uA | 3.01 uA | 7.60 uA | startup |
| slicer_offset, 10 mismatch samples | at most 2.5 mV | 1.42 mV | 3 of 10 samples stop | 1.58 mV | trim, 1.8 min a sample |
| slicer_offset_pre (printed) | none | 1.97 to 6.03 mV | | 1.98 to 10.0 mV | trim |
| trim_clocks | at most 40 | 25.5 | 25.5 where finished | 25.5 | trim |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | | logic (Icarus), under 0.1 min |

"stops" means ngspice ended the run with "timestep too small" before the figure could be measured. Every such stop falls 7 to 12 ns after the falling clock edge, where p2 rises and the co-simulated trim controller updates. The rows that are not met, and the parts not built yet (error model, OpenROAD flow, drawn array), are listed with their reasons in signoff/pending, which CI prints.

The sampled F output at tt follows the integer-ratio z-domain response (shimmer/ladder.py) within 0.0015 dB at 400 kHz. The chosen set has 171 units, a window margin of 0.107 dB, and 43.7 and 33.7 dB of attenuation at 100 kHz and 1 MHz. The ideal ratios give 32.2 and 32.9 dB.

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

Two commands set up and run everything on a fresh machine of this project's kind. The first runs the tests, and the second builds everything from source (tables, the capacitor set and its netlist, the controller model, the testbench presets) and signs off each configuration in signoff/:

```
make test
make signoff
```

CI runs both through `bash .ci/run`, which also prints signoff/pending. The packages come from PyPI (numpy, scipy, gdstk, pytest, matplotlib). ngspice, Icarus Verilog and the IHP SG13G2 PDK under $PDK_ROOT come with the machine.

The project needs the `signoff` command, which judges what the project has built. Only a run whose last line reads SIGNOFF PASS is signed off. While items stay open on signoff/pending, a run ends in SIGNOFF OPEN.

While you work, run one testbench at one corner, for example `signoff sim signoff/shimmer_wake.toml chain --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one hand-written SPICE subcircuit each (cap_array.spice is generated by shimmer/cap_netlist.py) |
| design/ | integrators, filter, slicer, trim controller co-simulation and the top cell shimmer_wake |
| rtl/ | trim_ctrl.sv |
| benches/ | ngspice testbenches and the logic testbench |
| shimmer/ | ratio search, z-domain ladder, testbench presets and the measurement scripts |
| tools/ | gm/ID and gate delay sweeps, controller build, datasheet plot |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | design review table and design failures |
