# Slicer trim on the clock generator

The testbench benches/trim_clkgen.sp runs the same start-up trim as CI's trim testbench, with the same slicer, controller, references and measures (benches/trim_slicer.inc and benches/trim_meas.inc). In place of CI's kit-cell clock pair, the slicer clock pc and the controller clock p2 come from clkgen, whose phases carry the macro's filter switches, lumped per phase, and the clock wires of the top cell. Each sample draws its own device mismatch and a filter DC (vfdc, uniform over +-30 mV) that appears at F's output after reset release, on top of F's common mode, so the search trims the filter's DC and the latch's offset together.

A sample takes 10 to 25 minutes when four run at once, so the testbench runs outside CI as the bench trim_clkgen of signoff/crossings/crossings.toml. Each corner runs the samples 1 to 10. The sample number is the seed, so these are the same draws as the samples of CI's trim rows.

## Running

You start every corner with `make trim_clkgen`. It runs ff_hot beside ss_cold and then tt, two samples at a time each, so four samples run at once, each corner into its own folder build/signoff/trim_clkgen_CORNER. It then writes this page with tools/trim_clkgen_doc.py, which refuses to write it unless every sample of every corner has its figures. The whole target takes about two and a half hours.

| Corner | Conditions | Commit | Command | Exit code |
|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | 8519a6d | `signoff sim -j 2 --out build/signoff/trim_clkgen_tt signoff/crossings/crossings.toml trim_clkgen --corner tt --samples 10` | 0 |
| ss_cold | ss, 1.08 V, -20 C, slow passives | 8519a6d | `signoff sim -j 2 --out build/signoff/trim_clkgen_ss_cold signoff/crossings/crossings.toml trim_clkgen --corner ss_cold --samples 10` | 0 |
| ff_hot | ff, 1.32 V, 85 C, fast passives | 8519a6d | `signoff sim -j 2 --out build/signoff/trim_clkgen_ff_hot signoff/crossings/crossings.toml trim_clkgen --corner ff_hot --samples 10` | 0 |

signoff sim exits 1 when a row is missed.

## Worst sample at each corner

| Row | Limit | Unit | Corner | Worst | Sample | Status |
|---|---|---|---|---|---|---|
| slicer_offset_clkgen | at most 2.5 | mV | tt | 1.2695 | 10 | met on the schematic |
| slicer_offset_clkgen | at most 2.5 | mV | ss_cold | 1.2242 | 5 | met on the schematic |
| slicer_offset_clkgen | at most 2.5 | mV | ff_hot | 1.7655 | 5 | met on the schematic |
| trim_clocks_clkgen | at most 40 | clocks | tt | 25.54 | 3 | met on the schematic |
| trim_clocks_clkgen | at most 40 | clocks | ss_cold | 25.554 | 3 | met on the schematic |
| trim_clocks_clkgen | at most 40 | clocks | ff_hot | 25.532 | 3 | met on the schematic |

Every row is met at every corner.

## Samples

offset_mv is the offset after trim, offset_pre_mv the untrimmed offset with rst_n low, and trim_clocks the clocks from reset release to ready. vfdc_mv is the filter DC that the sample drew.

| Corner | Sample | offset_mv | offset_pre_mv | trim_clocks | vfdc_mv |
|---|---|---|---|---|---|
| tt | 1 | 1.269 | 4.954 | 25.54 | 23.59 |
| tt | 2 | 0.269 | 8.143 | 25.54 | -1.44 |
| tt | 3 | 0.270 | 4.795 | 25.54 | -16.83 |
| tt | 4 | 0.731 | 20.142 | 25.54 | -27.43 |
| tt | 5 | 0.269 | 4.955 | 25.54 | -11.31 |
| tt | 6 | 0.269 | 11.860 | 25.54 | -13.66 |
| tt | 7 | 0.769 | 7.855 | 25.54 | 28.31 |
| tt | 8 | 0.230 | 4.958 | 25.54 | 23.69 |
| tt | 9 | 1.269 | 4.954 | 25.54 | -10.96 |
| tt | 10 | 1.269 | 8.142 | 25.54 | 18.53 |
| ss_cold | 1 | 0.224 | 4.985 | 25.55 | 23.59 |
| ss_cold | 2 | 0.224 | 8.202 | 25.55 | -1.44 |
| ss_cold | 3 | 0.777 | 4.760 | 25.55 | -16.83 |
| ss_cold | 4 | 0.276 | 16.201 | 25.55 | -27.43 |
| ss_cold | 5 | 1.224 | 2.526 | 25.55 | -11.31 |
| ss_cold | 6 | 0.224 | 7.807 | 25.55 | -13.66 |
| ss_cold | 7 | 0.276 | 4.761 | 25.55 | 28.31 |
| ss_cold | 8 | 0.723 | 4.988 | 25.55 | 23.69 |
| ss_cold | 9 | 0.276 | 4.985 | 25.55 | -10.96 |
| ss_cold | 10 | 0.724 | 3.025 | 25.55 | 18.53 |
| ff_hot | 1 | 1.266 | 8.108 | 25.53 | 23.59 |
| ff_hot | 2 | 0.734 | 8.110 | 25.53 | -1.44 |
| ff_hot | 3 | 0.234 | 7.890 | 25.53 | -16.83 |
| ff_hot | 4 | 1.234 | 20.112 | 25.53 | -27.43 |
| ff_hot | 5 | 1.765 | 8.111 | 25.53 | -11.31 |
| ff_hot | 6 | 0.734 | 11.893 | 25.53 | -13.66 |
| ff_hot | 7 | 1.234 | 7.890 | 25.53 | 28.31 |
| ff_hot | 8 | 1.266 | 8.111 | 25.53 | 23.69 |
| ff_hot | 9 | 1.234 | 8.108 | 25.53 | -10.96 |
| ff_hot | 10 | 1.266 | 12.110 | 25.53 | 18.53 |

Only the three corners above were run with this testbench. The crossings of doc/crossings.md use CI's trim testbench.
