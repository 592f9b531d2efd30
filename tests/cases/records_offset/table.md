| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column offset (sigma) | at most 2 | 1.5 | mV | tt, sigma of 3 samples | 1.5 | 1.5 | met on the schematic |
| Offset, each sample | no limit | 9 | mV | tt sample 1 | 9 | 13.5 | measured on the schematic (stretch) |
| Offset, mean | no limit | 11 | mV | tt, mean of 3 samples | 11 | 11 | measured on the schematic (stretch) |
