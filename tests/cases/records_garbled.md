| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column offset (sigma) | at most 2 | 1.5 mV | tt | met on the schematic |
