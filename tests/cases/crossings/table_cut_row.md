| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias reference current at the end of the supply ramp | at least 2 | 1.5 | uA
