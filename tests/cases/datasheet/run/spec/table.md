| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read margin | at least 50 | 100 | mV | ss, 3sigma of 40 samples | 100 | 400 | met on the schematic |
| Spread | at most 10 | 12 | mV | ss, 3sigma of 40 samples | 5 | 12 | missed on the schematic |
| Idle current | at most 2 | 0.75 | uA | ff | 0.25 | 0.75 | met on the schematic |
| Access | at most 4 | 2.5 | ns | ss temp=-40 | 2.25 | 2.5 | met on the schematic (stretch) |
| March | at least 160 |  | reads |  |  |  | not measured |
