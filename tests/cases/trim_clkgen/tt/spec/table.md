| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slicer input offset magnitude after start-up trim on the clock generator, fixed-seed mismatch | at most 2.5 | 1.23 | mV | tt sample 1 | 0.48 | 1.23 | met on the schematic |
| Clocks from reset release until the wake output is released, on the clock generator | at most 40 | 26.5 | clocks | tt sample 2 | 25.5 | 26.5 | met on the schematic |
