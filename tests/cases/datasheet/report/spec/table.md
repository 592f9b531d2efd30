| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge transfer, high gain | at least 99 | 99.2 | % | ss_cold | 99.2 | 99.85 | met on the schematic |
| Charge transfer, binning | at least 99 | 99.9 | % | tt | 99.9 | 99.95 | met on the schematic |
| Settling, high gain | at most 2 | 1.3 | us | ss_hot | 0.9 | 1.3 | met on the schematic |
| INL, high gain | at most 0.5 | 0.04 | % FS | ff_cold | 0.01 | 0.04 | met on the schematic |
| INL, binning | at most 0.5 | 0.014 | % FS | ff_cold | 0.011 | 0.014 | met on the schematic |
| Phase margin, high gain | at least 60 | 89.4 | deg | ss_hot | 89.4 | 89.9 | met on the schematic |
| Phase margin, binning | at least 60 | 89.3 | deg | ss_hot | 89.3 | 90.1 | met on the schematic |
| Noise, high gain (estimate) | at most 1000 | 673.09 | e- rms | ss_hot | 540.18 | 673.09 | met on the schematic |
| Offset sigma | at most 2 | 0.8 | mV | tt, sigma of 3 samples | 0.8 | 0.8 | met on the schematic |
| Power | at most 2.5 | 1.155 | mW | tt | 1.155 | 1.155 | met on the schematic |
| Reset pedestal | at least -30, at most 30 | -12 | mV | ff_cold | -12 | 6 | met on the schematic |
| Hold droop | at most 0.2 | 0.019 | mV | ss_hot | 0.001 | 0.019 | met on the schematic |
| Model gain error | at most 1 |  | % |  |  |  | not measured |
| Charge transfer, high gain (stretch) | at least 99.5 | 99.2 | % | ss_cold | 99.2 | 99.85 | missed on the schematic (stretch) |
| Charge transfer, binning (stretch) | at least 99.5 | 99.9 | % | tt | 99.9 | 99.95 | met on the schematic (stretch) |
| Dynamic range, high gain (stretch) | at least 66 |  | dB |  |  |  | not measured (stretch) |
| Charge transfer, middle range | at least 99 | 99.7 | % | ss_cold | 99.7 | 99.8 | met on the schematic |
| Settling, middle range | at most 2 | 1.4 | us | ss_hot | 1.05 | 1.4 | met on the schematic |
| Settling, binning | at most 2 | 0.9 | us | ss_hot | 0.7 | 0.9 | met on the schematic |
| INL, middle range | at most 0.5 | 0.03 | % FS | ss_cold | 0.02 | 0.03 | met on the schematic |
| Phase margin, middle range | at least 60 | 78.9 | deg | ff_cold | 78.9 | 81.2 | met on the schematic |
| Channel gain, middle range | at least 0.8, at most 1.15 | 1 |  | ss_cold | 0.98 | 1 | met on the schematic |
| Channel gain, middle range, typical | at least 0.9, at most 1.05 | 0.99 |  | tt | 0.99 | 0.99 | met on the schematic |
| Range ratio, high gain over middle range | at least 1.96, at most 2.04 |  |  |  |  |  | not measured |
| Charge transfer, middle range (stretch) | at least 99.5 | 99.7 | % | ss_cold | 99.7 | 99.8 | met on the schematic (stretch) |
| Core area | no limit | 12346 | um2 | the bounding box of csa | 12346 | 12346 | measured (stretch) |
