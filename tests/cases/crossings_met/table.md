| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| normal range: margin, with mismatch | at least 2 | 3.3258 | x | b_hot, 3sigma of 30 samples | 3.3258 | 4.9 | met on the schematic |
| DOUT of a read, every mismatch sample (reads 1) | at least 1 | 1.62 | V | a_cold sample 2 | 1.62 | 1.98 | met on the schematic |
| word line rise | at most 1 | 0.41266 | ns | a_cold | 0.24 | 0.41266 | met |
| stretch: access of 35 ns or less | at most 35 | 30.95 | ns | a_cold | 30.4 | 30.95 | met on the schematic (stretch) |
