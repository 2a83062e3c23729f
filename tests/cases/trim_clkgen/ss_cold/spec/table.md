| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slicer input offset magnitude after start-up trim on the clock generator, fixed-seed mismatch | at most 2.5 | 1.75 | mV | ss_cold sample 2 | 0.27 | 1.75 | met on the schematic |
| Clocks from reset release until the wake output is released, on the clock generator | at most 40 | 27.5 | clocks | ss_cold sample 2 | 25.5 | 27.5 | met on the schematic |
