# shimmer-wake datasheet

shimmer-wake is the baseband of an always-on wake-up receiver on IHP SG13G2. You drive it from an envelope detector, and it tells you, on every clock, whether the detector's output carries energy in the 200 to 600 kHz band. A fully differential sixth-order elliptic switched-capacitor band-pass filter, built as a doubly terminated ladder of six Euler integrators on integer counts of one 7 um cap_cmim unit, feeds a StrongARM slicer. The slicer trims its own offset once after reset and then drives the wake output. The macro runs from one supply of 1.08 to 1.32 V over -20 to 85 C and uses sg13_lv devices only.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | analog in | detector output, common mode vdd/2, up to 100 mVpp differential in band |
| clk | digital in | 4 MHz, 45 to 55% duty |
| rst_n | digital in | low for at least 35 us after the supply starts to rise with the clock running, then high to start the trim |
| wake | digital out | slicer decision, held low until ready |
| ready | digital out | high once the trim has finished |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Clock | 4 MHz, 45 to 55% duty, through a kit buffer |
| Source impedance of the detector | about 20 kOhm and 1 pF per side (every testbench drives the input through this) |
| Input common mode | vdd/2 |

## Using the macro

Hold rst_n low for at least 35 us after the supply starts to rise, with the clock running. Until ready rises, the filter's inputs sample vcmo instead of vinp and vinn, so the filter carries only its own DC offset to its F output, and the latch reads that output as it will in use. When rst_n rises, the controller searches a 5-bit trim code from the top bit, taking the majority of five slicer decisions for each bit, adds half a step and raises ready, about 25.5 clocks after the release. The search therefore cancels the filter's DC offset and the latch's offset together, at F's own common mode. From ready on the filter's inputs pass the detector's outputs and wake follows the sign of the filter output, sampled once a clock at the end of the A, D and F transfer phase. A 400 kHz tone of 100 mVpp makes wake toggle with a period of 2.5 us.

The minimum reset time covers two things. From a dead supply ramped in 1 us, vcmo, vcmi and every output common mode of the filter settle within 5 mV of their final values 7.0 us after the ramp at ss_cold and 5.5 us at ff_hot (powerup testbench, doc/powerup.md, run with the former OTAs of A, D and F and not yet again with the present ones). The filter's DC offset at the F output then settles through the ladder's slowest mode, whose time constant is 6.5 us, and three sigma of it lies within 0.25 mV of its final value 24 us later (the error model's dc_settle_us). A release earlier than 35 us lets the search start on a DC that is still moving, and the offset left after the trim grows.

The filter's passband is 200 to 600 kHz at the 4 MHz clock, and its response scales with the clock. The filter does not reject input near 4 MHz and its multiples (by the hand calculation of the design review, an input near 4 MHz passes at about -0.2 dB), so the detector's own filtering must remove them.

## Performance

Each figure names its source. Transistor figures come from ngspice runs of the schematic with the extracted unit array (chain, reject, settle, stab) or of the schematic alone (every other testbench). Model figures come from the error model (shimmer/model.py), whose parameters come from block simulations at the same corner in the same run: each OTA's DC gain and .noise in its transfer phase, the coupled settling of the settle testbench's tone clocks, and the trim step, with the ratios read from the extracted array.

The error model builds the ladder's z-domain equations from the extracted capacitances and adds, for each integrator, the finite DC gain of its OTA (the summing node sits at -x/A at the end of a transfer), the share of each transfer's step still missing 100 ns into the phase (fitted by least squares over the tone clocks, because in the coupled A, D and F transfer that share follows the whole step vector), and the per-clock noise that kT/C of the sampling phase and the OTA's transfer-phase .noise leave in the state. Unit mismatch of 1% over the square root of the unit area in um2 is drawn unit by unit over 400 fixed-seed samples. The model's noise figure is an estimate, because ngspice has no periodic noise analysis. The residual slicer offset after trim is half the trim step at most, from a trim step run at the corner.

The offset at the decision comes from the model too. Block runs at the corner with the kit's mismatch models give the input offsets of 16 strong, 8 medium and 24 light OTA copies in unity feedback and the thresholds of six latch copies at F's common mode. The model draws each integrator's offset from the rms of its kind and carries it to the F output along the ladder's DC response (+3.27 from E, -4.06 from G, -0.21 from B, zero from A, D and F), adds the latch's offset, and runs the controller's search on that sum from the release of rst_n at 35 us. decision_offset is the largest offset left over 400 samples, and decision_offset_noise the same with the filter's sampled noise in every vote.

The tables and curves below are still those of the sign-off run of c454327, made before the whole-path trim. The sign-off run of the present design (ee61a79) lost its reject run at ss_cold to a simulator stop, so tools/datasheet.py, which needs every corner's tone gains for the response curve, could not write them again. That run's figures are in the README, and the decision offset of this design is 1.58, 1.66 and 1.80 mV at tt, ss_cold and ff_hot (model, the same run).

<!-- results: generated by tools/datasheet.py, do not edit below -->

The figures below come from the sign-off run of 23d8f96 (bash .ci/run on a clean clone with an empty HOME). Each value is the worst of its corner, with the spread of the mismatch samples, or of the integrators, phases or cases, where the row has several. The margin is the distance of the worst value of all corners from the nearer limit. The source says whether a figure comes from the error model, the schematic or the extracted array.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Margin | Source |
|---|---|---|---|---|---|---|---|
| function_tt | at least 2.45, at most 2.55 | us | 2.5 |  |  | 0.05 | schematic, extracted array |
| function | at least 2.45, at most 2.55 | us | 2.5 | 2.5 | 2.5 | 0.05 | schematic, extracted array |
| gain400 | at most 0.5 | dB | 0.1135 | 0.2151 | 0.0916 | 0.2849 | schematic, extracted array |
| rejection1m | at least 30 | dB | 70.6 | 64.5 | 72.37 | 34.5 | schematic, extracted array |
| settle | at most 100 | ns | 56.64 (29.49 to 56.64, 6 values) | 84.44 (41.46 to 84.44, 6 values) | 41.31 (22.98 to 41.31, 6 values) | 15.56 | schematic, extracted array |
| pm_dm | at least 60 | deg | 77.27 (77.27 to 101.4, 6 values) | 77.68 (77.68 to 104.5, 6 values) | 76.52 (76.52 to 98.45, 6 values) | 16.52 | schematic, extracted array |
| pm_cm | at least 45 | deg | 86.27 (86.27 to 101.8, 6 values) | 84.53 (84.53 to 101.4, 6 values) | 86.31 (86.31 to 101, 6 values) | 39.53 | schematic, extracted array |
| startup_time | at most 20 | us | 0.02589 (0 to 0.02589, 2 values) | 0.02568 (0 to 0.02568, 2 values) | 0.02434 (0 to 0.02434, 2 values) | 19.97 | schematic |
| startup_alive | at least 2 | uA | 5.04 (5.04 to 5.207, 2 values) | 3.289 (3.289 to 3.316, 2 values) | 7.596 (7.596 to 7.834, 2 values) | 1.289 | schematic |
| slicer_offset | at most 2.5 | mV | 1.246 (0.2464 to 1.246, 10 samples) | 1.246 (0.2459 to 1.246, 10 samples) | 1.253 (0.2466 to 1.253, 10 samples) | 1.247 | schematic |
| slicer_offset_pre | stretch, printed | mV | 16.02 (4.865 to 16.02, 10 samples) | 16.02 (2.004 to 16.02, 10 samples) | 20.01 (4.885 to 20.01, 10 samples) |  | schematic |
| trim_clocks | at most 40 | clocks | 25.51 (25.51 to 25.51, 10 samples) | 25.51 (25.51 to 25.51, 10 samples) | 25.51 (25.51 to 25.51, 10 samples) | 14.49 | schematic |
| power | at most 2 | mW | 1.822 |  |  | 0.1781 | schematic, extracted array |
| model_window | at least 0 | dB | 0.132 | 0.1333 | 0.1288 | 0.1288 | model, extracted array |
| model_stop | at least 30 | dB | 33.01 | 32.99 | 33.03 | 2.995 | model, extracted array |
| model_agree | at most 0.3 | dB | 0.07828 | 0.1885 | 0.05255 | 0.1115 | model against the filter's schematic, extracted array |
| model_dev | stretch, at most 0.25 | dB | 0.04126 | 0.03925 | 0.04283 | 0.2072 | model, extracted array |
| noise | stretch, at most 500 | uV | 641.5 | 554.9 | 758.6 | -258.6 | model, extracted array |
| logic_bench | at most 0 | failures | 0 |  |  | 0 | RTL in Icarus |
| logic_reset | at most 0 | outputs | 0 |  |  | 0 | RTL in Icarus |
| flow_setup | at least 0 | ns | 3.67 |  |  | 3.67 | routed layout, its netlist in Icarus |
| flow_hold | at least 0 | ns | 0.1319 |  |  | 0.1319 | routed layout, its netlist in Icarus |
| flow_violations | at most 0 | violations | 0 |  |  | 0 | routed layout, its netlist in Icarus |
| pm_boost | at least 60 | deg | 68.27 (68.27 to 72.06, 12 values) | 70.93 (70.93 to 75.1, 12 values) | 64.48 (64.48 to 68.65, 12 values) | 4.48 | schematic, extracted array |
| trim_step | at least 2.6, at most 4 | mV | 2.953 (2.953 to 3.207, 10 samples) | 3.048 (3.048 to 3.302, 10 samples) | 3.651 (3.429 to 3.651, 10 samples) | 0.349 | schematic |
| decision_offset | at most 2.5 | mV | 1.578 | 1.66 | 1.801 | 0.6989 | model, extracted array |
| decision_offset_noise | stretch, printed | mV | 2.866 | 2.478 | 3.526 |  | model, extracted array |
| flow_gate | at most 0 | clocks | 2 |  |  | -2 | routed layout, its netlist in Icarus |

Rows not run: none.

### Crossings

Each block's shortest testbench and the model at the crossings of the supply, temperature and passive ranges, copied from doc/crossings.md and doc/crossings_model.md, which name the runs that made them.

| Testbench | Crossing | Row | Limit | Worst | Unit | Status | Minutes |
|---|---|---|---|---|---|---|---|
| startup | ss_hot_low | Bias reference within 5% of its final value after the supply ramp | at most 20 | 0.02759 | us | met on the schematic | 0.3 |
| startup | ss_hot_low | Bias reference current at the end of the supply ramp | at least 2 | 4.8495 | uA | met on the schematic | 0.3 |
| startup | ff_hot_low | Bias reference within 5% of its final value after the supply ramp | at most 20 | 0.023034 | us | met on the schematic | 0.4 |
| startup | ff_hot_low | Bias reference current at the end of the supply ramp | at least 2 | 6.8978 | uA | met on the schematic | 0.4 |
| startup | ff_cold_high | Bias reference within 5% of its final value after the supply ramp | at most 20 | 0.023301 | us | met on the schematic | 0.3 |
| startup | ff_cold_high | Bias reference current at the end of the supply ramp | at least 2 | 5.3104 | uA | met on the schematic | 0.3 |
| startup | ss_cold_fastrc | Bias reference within 5% of its final value after the supply ramp | at most 20 | 0.015988 | us | met on the schematic | 0.3 |
| startup | ss_cold_fastrc | Bias reference current at the end of the supply ramp | at least 2 | 3.7003 | uA | met on the schematic | 0.3 |
| startup | ff_hot_slowrc | Bias reference within 5% of its final value after the supply ramp | at most 20 | 0.029329 | us | met on the schematic | 0.3 |
| startup | ff_hot_slowrc | Bias reference current at the end of the supply ramp | at least 2 | 5.8985 | uA | met on the schematic | 0.3 |
| clkgen | ss_hot_low | Non-overlap gap between the phases, each block's crossing run | at least 3 | 7.0632 | ns | met on the schematic | 1.2 |
| clkgen | ff_hot_low | Non-overlap gap between the phases, each block's crossing run | at least 3 | 4.5061 | ns | met on the schematic | 1.1 |
| clkgen | ff_cold_high | Non-overlap gap between the phases, each block's crossing run | at least 3 | 4.0813 | ns | met on the schematic | 1.3 |
| clkgen | ss_cold_fastrc | Non-overlap gap between the phases, each block's crossing run | at least 3 | 5.4323 | ns | met on the schematic | 1.1 |
| clkgen | ff_hot_slowrc | Non-overlap gap between the phases, each block's crossing run | at least 3 | 5.8744 | ns | met on the schematic | 1.1 |
| settle | ss_hot_low | Settling of each integrator to 0.1% on its real load | at most 100 | 63.836 | ns | met on the schematic | 3.9 |
| settle | ff_hot_low | Settling of each integrator to 0.1% on its real load | at most 100 | 56.298 | ns | met on the schematic | 3.8 |
| settle | ff_cold_high | Settling of each integrator to 0.1% on its real load | at most 100 | 49.965 | ns | met on the schematic | 4.4 |
| settle | ss_cold_fastrc | Settling of each integrator to 0.1% on its real load | at most 100 | 60.367 | ns | met on the schematic | 4.1 |
| settle | ff_hot_slowrc | Settling of each integrator to 0.1% on its real load | at most 100 | 60.33 | ns | met on the schematic | 3.7 |
| stab | ss_hot_low | OTA differential loop phase margin, each integrator | at least 60 | 78.58 | deg | met on the schematic | 8.6 |
| stab | ss_hot_low | OTA common-mode loop phase margin, each integrator | at least 45 | 86.63 | deg | met on the schematic | 8.6 |
| stab | ss_hot_low | Booster loop phase margin of each OTA, p-side booster, both frozen phases | at least 60 | 70.02 | deg | met on the schematic | 8.6 |
| stab | ff_hot_low | OTA differential loop phase margin, each integrator | at least 60 | 77.43 | deg | met on the schematic | 8.4 |
| stab | ff_hot_low | OTA common-mode loop phase margin, each integrator | at least 45 | 87.04 | deg | met on the schematic | 8.4 |
| stab | ff_hot_low | Booster loop phase margin of each OTA, p-side booster, both frozen phases | at least 60 | 66.55 | deg | met on the schematic | 8.4 |
| stab | ff_cold_high | OTA differential loop phase margin, each integrator | at least 60 | 75.9 | deg | met on the schematic | 8.0 |
| stab | ff_cold_high | OTA common-mode loop phase margin, each integrator | at least 45 | 85.8 | deg | met on the schematic | 8.0 |
| stab | ff_cold_high | Booster loop phase margin of each OTA, p-side booster, both frozen phases | at least 60 | 65.49 | deg | met on the schematic | 8.0 |
| stab | ss_cold_fastrc | OTA differential loop phase margin, each integrator | at least 60 | 76.99 | deg | met on the schematic | 10.0 |
| stab | ss_cold_fastrc | OTA common-mode loop phase margin, each integrator | at least 45 | 83.53 | deg | met on the schematic | 10.0 |
| stab | ss_cold_fastrc | Booster loop phase margin of each OTA, p-side booster, both frozen phases | at least 60 | 69.41 | deg | met on the schematic | 10.0 |
| stab | ff_hot_slowrc | OTA differential loop phase margin, each integrator | at least 60 | 77.47 | deg | met on the schematic | 15.6 |
| stab | ff_hot_slowrc | OTA common-mode loop phase margin, each integrator | at least 45 | 86.34 | deg | met on the schematic | 15.6 |
| stab | ff_hot_slowrc | Booster loop phase margin of each OTA, p-side booster, both frozen phases | at least 60 | 67.01 | deg | met on the schematic | 15.6 |
| trim | ss_hot_low | Slicer input offset magnitude after start-up trim, fixed-seed mismatch | at most 2.5 | 0.74588 | mV | met on the schematic | 2.0 |
| trim | ss_hot_low | Slicer input offset before trim, printed | no limit | 4.8901 | mV | measured on the schematic (stretch) | 2.0 |
| trim | ss_hot_low | Clocks from reset release until the wake output is released | at most 40 | 25.508 | clocks | met on the schematic | 2.0 |
| trim | ff_hot_low | Slicer input offset magnitude after start-up trim, fixed-seed mismatch | at most 2.5 | 0.75361 | mV | met on the schematic | 1.9 |
| trim | ff_hot_low | Slicer input offset before trim, printed | no limit | 4.886 | mV | measured on the schematic (stretch) | 1.9 |
| trim | ff_hot_low | Clocks from reset release until the wake output is released | at most 40 | 25.507 | clocks | met on the schematic | 1.9 |
| trim | ff_cold_high | Slicer input offset magnitude after start-up trim, fixed-seed mismatch | at most 2.5 | 0.75335 | mV | met on the schematic | 2.0 |
| trim | ff_cold_high | Slicer input offset before trim, printed | no limit | 4.8815 | mV | measured on the schematic (stretch) | 2.0 |
| trim | ff_cold_high | Clocks from reset release until the wake output is released | at most 40 | 25.507 | clocks | met on the schematic | 2.0 |
| trim | ss_cold_fastrc | Slicer input offset magnitude after start-up trim, fixed-seed mismatch | at most 2.5 | 1.2459 | mV | met on the schematic | 1.8 |
| trim | ss_cold_fastrc | Slicer input offset before trim, printed | no limit | 4.8893 | mV | measured on the schematic (stretch) | 1.8 |
| trim | ss_cold_fastrc | Clocks from reset release until the wake output is released | at most 40 | 25.508 | clocks | met on the schematic | 1.8 |
| trim | ff_hot_slowrc | Slicer input offset magnitude after start-up trim, fixed-seed mismatch | at most 2.5 | 1.2534 | mV | met on the schematic | 1.9 |
| trim | ff_hot_slowrc | Slicer input offset before trim, printed | no limit | 8.0122 | mV | measured on the schematic (stretch) | 1.9 |
| trim | ff_hot_slowrc | Clocks from reset release until the wake output is released | at most 40 | 25.507 | clocks | met on the schematic | 1.9 |
| trim_step | ss_hot_low | Trim step, the span between the codes 00000 and 11111 with the half step over 31.5 steps, fixed-seed mismatch. The range printed beside it is 15.75 steps. | at least 2.6, at most 4 | 3.7147 | mV | met on the schematic | 7.0 |
| trim_step | ff_hot_low | Trim step, the span between the codes 00000 and 11111 with the half step over 31.5 steps, fixed-seed mismatch. The range printed beside it is 15.75 steps. | at least 2.6, at most 4 | 3.0796 | mV | met on the schematic | 6.9 |
| trim_step | ff_cold_high | Trim step, the span between the codes 00000 and 11111 with the half step over 31.5 steps, fixed-seed mismatch. The range printed beside it is 15.75 steps. | at least 2.6, at most 4 | 2.7938 | mV | met on the schematic | 7.4 |
| trim_step | ss_cold_fastrc | Trim step, the span between the codes 00000 and 11111 with the half step over 31.5 steps, fixed-seed mismatch. The range printed beside it is 15.75 steps. | at least 2.6, at most 4 | 3.6194 | mV | met on the schematic | 7.8 |
| trim_step | ff_hot_slowrc | Trim step, the span between the codes 00000 and 11111 with the half step over 31.5 steps, fixed-seed mismatch. The range printed beside it is 15.75 steps. | at least 2.6, at most 4 | 3.2065 | mV | met on the schematic | 7.8 |
| trim_drift | ss_hot_low | Largest threshold move at the codes 00000 and 11111 when the supply steps from 1.2 V to 1.08 V and to 1.32 V after the trim, fixed-seed mismatch | at most 5 | 3.0002 | mV | met on the schematic | 8.4 |
| trim_drift | ff_hot_low | Largest threshold move at the codes 00000 and 11111 when the supply steps from 1.2 V to 1.08 V and to 1.32 V after the trim, fixed-seed mismatch | at most 5 | 3.9998 | mV | met on the schematic | 8.2 |
| trim_drift | ff_cold_high | Largest threshold move at the codes 00000 and 11111 when the supply steps from 1.2 V to 1.08 V and to 1.32 V after the trim, fixed-seed mismatch | at most 5 | 2.9998 | mV | met on the schematic | 8.0 |
| trim_drift | ss_cold_fastrc | Largest threshold move at the codes 00000 and 11111 when the supply steps from 1.2 V to 1.08 V and to 1.32 V after the trim, fixed-seed mismatch | at most 5 | 3.0013 | mV | met on the schematic | 8.1 |
| trim_drift | ff_hot_slowrc | Largest threshold move at the codes 00000 and 11111 when the supply steps from 1.2 V to 1.08 V and to 1.32 V after the trim, fixed-seed mismatch | at most 5 | 3.4999 | mV | met on the schematic | 7.5 |
| reject | ss_hot_low | Rejection at 1 MHz relative to the 400 kHz gain | at least 30 |  | dB | not measured | 2.5 |
| reject | ff_hot_low | Rejection at 1 MHz relative to the 400 kHz gain | at least 30 | 69.411 | dB | met on the schematic | 7.5 |
| reject | ff_cold_high | Rejection at 1 MHz relative to the 400 kHz gain | at least 30 |  | dB | not measured | 3.9 |
| reject | ss_cold_fastrc | Rejection at 1 MHz relative to the 400 kHz gain | at least 30 | 61.094 | dB | met on the schematic | 7.9 |
| reject | ff_hot_slowrc | Rejection at 1 MHz relative to the 400 kHz gain | at least 30 | 69.906 | dB | met on the schematic | 7.9 |

| Testbench | Crossing | Row | Limit | Worst | Unit | Status | Minutes |
|---|---|---|---|---|---|---|---|
| model | ss_hot_low | Model response inside the +0.25 to -0.75 dB window from 200 to 600 kHz, extracted ratios and block parameters | at least 0 | 0.12865 | dB | met on the schematic | 7.6 |
| model | ss_hot_low | Model attenuation at 100 kHz and at 1 MHz relative to the 400 kHz gain | at least 30 | 32.993 | dB | met on the schematic | 7.6 |
| model | ss_hot_low | Passband deviation from the integer-ratio response, 200 to 600 kHz, after extraction | at most 0.25 | 0.041514 | dB | met on the schematic (stretch) | 7.6 |
| model | ss_hot_low | Output noise over 200 to 600 kHz, differential rms, estimate from .noise and kT/C | at most 500 | 674.94 | uV | missed on the schematic (stretch) | 7.6 |
| model | ss_hot_low | Offset at the slicer's decision after the power-up trim, referred to x5, largest of the model's mismatch samples | at most 2.5 | 1.8359 | mV | met on the schematic | 7.6 |
| model | ss_hot_low | Offset at the decision after trim with the filter's noise in every vote of the search, largest of the model's samples, printed | no limit | 3.0443 | mV | measured on the schematic (stretch) | 7.6 |
| model | ff_hot_low | Model response inside the +0.25 to -0.75 dB window from 200 to 600 kHz, extracted ratios and block parameters | at least 0 | 0.12452 | dB | met on the schematic | 6.9 |
| model | ff_hot_low | Model attenuation at 100 kHz and at 1 MHz relative to the 400 kHz gain | at least 30 | 33.03 | dB | met on the schematic | 6.9 |
| model | ff_hot_low | Passband deviation from the integer-ratio response, 200 to 600 kHz, after extraction | at most 0.25 | 0.049847 | dB | met on the schematic (stretch) | 6.9 |
| model | ff_hot_low | Output noise over 200 to 600 kHz, differential rms, estimate from .noise and kT/C | at most 500 | 757.82 | uV | missed on the schematic (stretch) | 6.9 |
| model | ff_hot_low | Offset at the slicer's decision after the power-up trim, referred to x5, largest of the model's mismatch samples | at most 2.5 | 1.6378 | mV | met on the schematic | 6.9 |
| model | ff_hot_low | Offset at the decision after trim with the filter's noise in every vote of the search, largest of the model's samples, printed | no limit | 2.8568 | mV | measured on the schematic (stretch) | 6.9 |
| model | ff_cold_high | Model response inside the +0.25 to -0.75 dB window from 200 to 600 kHz, extracted ratios and block parameters | at least 0 | 0.13335 | dB | met on the schematic | 7.7 |
| model | ff_cold_high | Model attenuation at 100 kHz and at 1 MHz relative to the 400 kHz gain | at least 30 | 33.035 | dB | met on the schematic | 7.7 |
| model | ff_cold_high | Passband deviation from the integer-ratio response, 200 to 600 kHz, after extraction | at most 0.25 | 0.053796 | dB | met on the schematic (stretch) | 7.7 |
| model | ff_cold_high | Output noise over 200 to 600 kHz, differential rms, estimate from .noise and kT/C | at most 500 | 621.41 | uV | missed on the schematic (stretch) | 7.7 |
| model | ff_cold_high | Offset at the slicer's decision after the power-up trim, referred to x5, largest of the model's mismatch samples | at most 2.5 | 1.4788 | mV | met on the schematic | 7.7 |
| model | ff_cold_high | Offset at the decision after trim with the filter's noise in every vote of the search, largest of the model's samples, printed | no limit | 2.7977 | mV | measured on the schematic (stretch) | 7.7 |
| model | ss_cold_fastrc | Model response inside the +0.25 to -0.75 dB window from 200 to 600 kHz, extracted ratios and block parameters | at least 0 | 0.13162 | dB | met on the schematic | 7.7 |
| model | ss_cold_fastrc | Model attenuation at 100 kHz and at 1 MHz relative to the 400 kHz gain | at least 30 | 33.034 | dB | met on the schematic | 7.7 |
| model | ss_cold_fastrc | Passband deviation from the integer-ratio response, 200 to 600 kHz, after extraction | at most 0.25 | 0.048382 | dB | met on the schematic (stretch) | 7.7 |
| model | ss_cold_fastrc | Output noise over 200 to 600 kHz, differential rms, estimate from .noise and kT/C | at most 500 | 617.29 | uV | missed on the schematic (stretch) | 7.7 |
| model | ss_cold_fastrc | Offset at the slicer's decision after the power-up trim, referred to x5, largest of the model's mismatch samples | at most 2.5 | 1.765 | mV | met on the schematic | 7.7 |
| model | ss_cold_fastrc | Offset at the decision after trim with the filter's noise in every vote of the search, largest of the model's samples, printed | no limit | 2.8876 | mV | measured on the schematic (stretch) | 7.7 |
| model | ff_hot_slowrc | Model response inside the +0.25 to -0.75 dB window from 200 to 600 kHz, extracted ratios and block parameters | at least 0 | 0.13095 | dB | met on the schematic | 7.0 |
| model | ff_hot_slowrc | Model attenuation at 100 kHz and at 1 MHz relative to the 400 kHz gain | at least 30 | 32.993 | dB | met on the schematic | 7.0 |
| model | ff_hot_slowrc | Passband deviation from the integer-ratio response, 200 to 600 kHz, after extraction | at most 0.25 | 0.036767 | dB | met on the schematic (stretch) | 7.0 |
| model | ff_hot_slowrc | Output noise over 200 to 600 kHz, differential rms, estimate from .noise and kT/C | at most 500 | 681.06 | uV | missed on the schematic (stretch) | 7.0 |
| model | ff_hot_slowrc | Offset at the slicer's decision after the power-up trim, referred to x5, largest of the model's mismatch samples | at most 2.5 | 1.6721 | mV | met on the schematic | 7.0 |
| model | ff_hot_slowrc | Offset at the decision after trim with the filter's noise in every vote of the search, largest of the model's samples, printed | no limit | 2.7683 | mV | measured on the schematic (stretch) | 7.0 |

<!-- end of generated results -->

## Curves

![Filter response: integer ratios, the model's mismatch band at each corner, and the transistor tone points](datasheet_response.png)

![Coupled settling of A, D and F in the tone clock where D settles last](datasheet_settling.png)

![Slicer offset before and after trim over the mismatch samples](datasheet_trim.png)

![The drawn unit array](cap_array.png)

## Known limits

These limits of the current design are known and are listed on signoff/pending or in doc/design_review.rst.

- The output noise over 200 to 600 kHz misses the 500 uV stretch row. The model's estimate is given in the table above. The 7 um unit, chosen for power, and G's two units set it.
- The upper transmission zero lies exactly on 1 MHz, because F3/F = 1/3, F2/F = 4/3 and G2/G = 1/2. The transition band is therefore softer than the ideal set's, with 20.1 dB at 800 kHz and 31.2 dB at 900 kHz against 22.8 and 54.7 dB, as printed by shimmer/ratio_search.py.
- The filter does not reject signals near 4 MHz and its multiples.
- Simulations of the filter with its input select stop now and then with 'timestep too small' near a clock edge: the reject testbench at ss, 1.08 V, 85 C and at ff, 1.32 V, -20 C (make crossings at 34786c9), and the power-up testbench at tt. The cause is not found yet.
- The search decides each bit on five votes, and the filter's own noise at the F output (about 1 mV rms by the model) moves some of those votes. The model's search with that noise leaves up to 2.5 to 3.5 mV at the decision over 400 samples, against 1.6 to 1.8 mV without it (decision_offset_noise and decision_offset in the table above). More votes would narrow that tail only slowly (review case T3).
- A supply that moves by 0.12 V after the trim moves the latch threshold at the end codes by up to 4.0 mV (benches/trim_drift.sp, make crossings).
- rst_n is not synchronised to the clock inside the macro. A release within the recovery window of a rising p2 edge can leave some of the controller's flip-flops in reset for one clock longer than others.
- The error model reads about 0.2 dB more gain at 400 kHz than the transistor run at ss_cold (agree), and the mechanism of that difference has not been identified.
