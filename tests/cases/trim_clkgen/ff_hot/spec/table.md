| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slicer input offset magnitude after start-up trim on the clock generator, fixed-seed mismatch | at most 2.5 | 2.61 | mV | ff_hot sample 2 | 0.9 | 2.61 | missed on the schematic |
| Clocks from reset release until the wake output is released, on the clock generator | at most 40 | 25.5 | clocks | ff_hot sample 1 | 25.5 | 25.5 | met on the schematic |
