| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias reference within 5% of its final value after the supply ramp | at most 20 | 0.028104 | us | tt | 0 | 0.028104 | met on the schematic |
| Bias reference current at the end of the supply ramp | at least 2 | 1.5 | uA | tt | 1.5 | 5.1609 | missed on the schematic |
