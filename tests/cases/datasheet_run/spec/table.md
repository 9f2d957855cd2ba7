| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense gain, slope over 5 to 40 mV inputs (extracted) | at least 23.25, at most 26.75 | 24.4 | V/V | ff_cold | 24.4 | 24.9 | met on the schematic |
| Sense input offset, untrimmed, every mismatch sample (schematic) | at least -4, at most 4 | -3.5 | mV | tt sample 2 | -3.5 | 2.5 | met on the schematic |
| Main switch drop at 0.45 A with the gate driven from VIN = 3.0 V | at most 40 | 36.2 | mV | ss_hot vdd=3.0 | 21.3 | 36.2 | met |
| Maximum duty at trim code 8, every mismatch sample (transistors) | at least 85, at most 92 | 86 | % | tt sample 1 | 86 | 90 | met on the schematic |
| Recovery to within 2% after a 150 to 300 mA load step (model) | at most 20 |  | us |  |  |  | not measured (stretch) |
