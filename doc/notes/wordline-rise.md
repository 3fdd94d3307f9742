# Wordline rise through the pass-gate enable

The wordline enable now reaches the rows through one transmission gate a row, set by the static row select, so a ring cycle toggles only the enable line, the sixteen gate junctions on it and the selected wordline. That took the wordline driver from 64 uW (first circuit, 262 MHz) to about 21 uW. It also put the enable line's RC and a minimum pass gate in series with the wordline, and the rise (10 to 90%, `wldrv`) now misses its 150 ps budget.

| Enable driver (PMOS / NMOS, um) | NOR input NMOS (um) | Pass gate (um) | tt (ps) | ss_cold (ps) | sf_cold (ps) |
|---|---|---|---|---|---|
| 2 / 1.5 | 0.84 | 0.42 | 231 | 355 | |
| 4 / 2 | 0.84 | 0.42 | 159 | | |
| 2 / 1.5 | 0.84 | 0.84 | 254 | | |
| 6 / 2 | 1.5 | 0.42 | 135 | 210 | 198 |
| 8 / 2 | 2 | 0.42 | | 192 | 180 |

The figures come from the `wldrv` deck of `signoff sim signoff/readringmonitor.toml wldrv --corner C`, rerun with the enable stage's sizes changed in its cell file. A larger enable driver helps until the pass gate and the enable wire dominate. A wider pass gate is slower, because its junctions load the enable line sixteen times.

## Status

The row stays unmet at the first line's sizes. A small buffer in each row behind its pass gate would meet the budget, but it adds about 4 uW at the tt code, which is the whole margin left under the power limit (note "Active power with the logic-rule cell"). The slow rise delays the asserted discharge by about 0.2 ns, which the sensitivity and the calibration already include, and the wordline still reaches VDD well inside the discharge.
