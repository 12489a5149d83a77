| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, least from 1 to 20 GHz | at least 9 | 9.7296 | dB | slow | 9.7296 | 13.733 | met |
| Largest S21 difference between the model and the transistors from 1 to 20 GHz | at most 1 |  | dB |  |  |  | not measured |
| Trim current at code 0 over code 7, at a fixed IREF | at most 0.7 | 0.68896 |  | slow | 0.68699 | 0.68896 | met on the schematic |
