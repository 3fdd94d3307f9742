| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read sensitivity after calibration (extracted core) | at least 0.15 | 0.32 |  | ss_cold | 0.32 | 0.43 | met on the schematic |
| Active power of the analog blocks (transistors) | at most 150 | 143.4 | uW | tt | 143.4 | 143.4 | met on the schematic |
| Read sensitivity at VCELL 0.9 V (model) | at least 0.15 |  |  |  |  |  | not measured (stretch) |
| DC trip of the sensing inverter below VDD (schematic) | at least 0.2, at most 0.8 | 0.75 | V | ss_cold | 0.55 | 0.75 | met |
