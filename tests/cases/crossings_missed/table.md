| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| verify range: trip, with mismatch | at least 60, at most 160 | 161.2 | kOhm | b_hot, 3sigma of 30 samples | 70.1 | 161.2 | missed on the schematic |
| word line rise | at most 1 | 0.41266 | ns | a_cold | 0.24 | 0.41266 | met |
| stretch: verify trip between 80 and 125 kOhm | at least 80, at most 125 | 161.2 | kOhm | b_hot, 3sigma of 30 samples | 70.1 | 161.2 | missed on the schematic (stretch) |
