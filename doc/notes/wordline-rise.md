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

## Status of the pass-gate enable

The row stayed unmet at the first line's sizes. A small buffer in each row behind its pass gate would meet the budget, but it adds about 4 uW at the tt code, which looked like the whole margin left under the power limit (note "Active power with the logic-rule cell"). The slow rise delayed the asserted discharge by about 0.2 ns, which the sensitivity and the calibration included.

## Per-row buffer

The enable line now carries en_b, the NOR of wlg and whost, and each row's pass gate feeds its own inverter, which drives the wordline. A PMOS on the select holds the inverter's input at VDD in every unselected row, so those wordlines sit at vss through their inverter's NMOS. Only the selected row's pass gate, inverter and wordline toggle, as before, and the shared enable inverter is gone.

| Device | W/L (um) | Reason |
|---|---|---|
| NOR PMOS on whost | 8 / 0.15 | static while the ring runs, at the supply end so en_mid stays charged |
| NOR PMOS on wlg | 3 / 0.15 | pulls the enable line up, which ends the wordline |
| NOR NMOS on wlg | 0.84 / 0.15 | pulls the enable line down, which starts the wordline |
| NOR NMOS on whost | 0.42 / 0.15 | static host access |
| Pass gate, select inverter, hold PMOS | 0.42 / 0.15 | carry only the buffer's gate |
| Buffer PMOS (hvt) | 1.2 / 0.15 | wordline rise |
| Buffer NMOS | 0.84 / 0.15 | wordline fall |

The wordline load is the two 0.42/0.15 access gates of one cell and the 2 fF wire estimate.

| Corner | Rise, 10 to 90% (ps) | Rise before (ps) | Fall (ps) | wlg to wl delay (ps) | Unselected WL (mV) |
|---|---|---|---|---|---|
| tt | 68.7 | 231 | 57.1 | 197 | 0.001 |
| ss_cold | 99.2 | 355 | 64.6 | 299 | 0.0003 |
| ff_hot | 60.8 | 178 | 48.9 | 150 | 0.013 |
| sf_cold | 95.0 | 343 | 89.2 | 232 | 0.0003 |
| fs_hot | 62.9 | 186 | 51.3 | 185 | 0.014 |

The figures come from `signoff sim signoff/readringmonitor.toml wldrv --corner C`, one corner at a time. The earlier figures at ff_hot, fs_hot and sf_cold come from the same deck on the pass-gate driver.

| Figure at tt | Pass-gate enable | Per-row buffer |
|---|---|---|
| Wordline driver power (uW) | 21.8 | 18.2 |
| Drive power (uW) | 64.9 | 65.9 |
| Active power (uW) | 143.4 | 141.1 |
| Wordline driver power-down current (nA) | 0.56 | 0.16 |
| Power-down current (nA) | 11.6 | 11.2 |
| Calibrated code | 14 | 14 |
| f_off / f_on (MHz) | 100.3 / 176.6 | 100.3 / 177.2 |
| Sensitivity | 0.432 | 0.434 |

The power figures come from `signoff sim signoff/readringmonitor.toml power --corner tt` and the trim figures from `signoff sim signoff/readringmonitor.toml trim --corner tt --samples 0`. The host writes of 0 and 1 and the read hold in `cell` at tt still pass.

### What set the sizes

The buffer costs less than the note above expected, because the enable line no longer charges the wordline and the shared inverter's gates are gone. What the driver costs instead is delay on the wordline's fall. The wordline now falls through the NOR, the pass gate and the inverter, and every picosecond it stays on after wlg falls lets the precharge draw through the cell. We found this with a first cut (NOR as before, buffer PMOS 2 um), whose fall came 290 ps after wlg against 157 ps on the pass-gate driver. That cost the drive block 4.9 uW and took the total to 147.5 uW, although the driver itself drew less.

- Moving the whost PMOS to the supply end and widening it to 8 um took most of that back, since en_mid no longer toggles and the stack's resistance falls.
- The wlg PMOS stays at 3 um. A 5 um PMOS brought the fall delay to 155 ps at tt but raised the load on wlg to 6 um of gate, which the sensing NOR's 0.5 um pull-down must discharge.
- A standard 1 um buffer PMOS made the driver leak about 0.9 uA at ff_hot and 5 nA at tt, with 15 idle buffers holding their PMOS off. The hvt PMOS of 1.2 um rises within 13 ps of it at tt, ss_cold and ff_hot and leaks less than the pass-gate driver did.
- Two inverters behind the pass gate, with the shared enable inverter kept, and a shared inverter pair in front of a single row inverter were both 40 ps or more slower on at least one edge and took 15 to 55% more energy a cycle.

The wordline still falls 181 ps after wlg at tt (157 ps before) and 316 ps at ss_cold (236 ps before). The extra 24 ps at tt is the likely cause of the 1 uW rise in the drive block's power, since f_on moved by only 0.3%.

## Enable gate on pd_n and snsb

The NOR on wlg is now the driver's own enable gate, en_b = !(whost | wl_en & pd_n & snsb), with a three-high NMOS stack (pd_n 1.5 um at the line, snsb 1.5 um, wl_en 2 um at the rail) and the 3 um PMOS on snsb in two fingers behind the 8 um PMOS on whost. The `wldrv` deck drives pd_n and snsb through the restore block's driver and first inverter. At commit f946dda it gives a rise of 75.8 ps at tt and 108.4 ps at ss_cold and 207 ps from pd_n to the wordline at half VDD at tt (`signoff sim signoff/readringmonitor.toml wldrv --corner tt,ss_cold`), against 68.7 and 99.2 ps for the NOR on wlg, whose stack is one device lower.
