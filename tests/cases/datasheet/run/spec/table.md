| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read sensitivity after calibration (extracted core) | at least 0.15 | 0.32 |  | ss_cold | 0.32 | 0.43 | met on the schematic |
| Active power of the analog blocks (transistors) | at most 150 | 143.4 | uW | tt | 143.4 | 143.4 | met on the schematic |
| Read sensitivity at VCELL 0.9 V (model) | at least 0.15 |  |  |  |  |  | not measured (stretch) |
| DC trip of the sensing inverter below VDD (schematic) | at least 0.2, at most 0.8 | 0.75 | V | ss_cold | 0.55 | 0.75 | met |
| Logic power over the asserted window of a default run (routed logic, simulated activity) | at most 60 | 31.6 | uW | tt | 31.6 | 31.6 | met |
| Logic power while idle with clk stopped (routed logic, simulated activity) | at most 50 | 6.2 | nW | tt | 6.2 | 6.2 | met |
