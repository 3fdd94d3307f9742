# Charge of an asserted cycle

The active power is the mean over an asserted window, so most of it is charge drawn once per asserted cycle. The power bench now prints each block's power and its charge per asserted cycle, Q = P / (VDD f_on), beside the asserted frequency. We counted where that charge goes and cut what carries no signal, then spent part of what was freed on the spreads of the R squared equation (note "R squared of sensitivity against read current").

## Charge by block

Every figure is from `signoff sim signoff/readringmonitor.toml power --corner tt` and `... trim --corner tt --samples 0` on the extracted drawn cells. The columns are the landed design (commit 2c1d15d), the wordline enable gate moved into the driver (commit f946dda, with the sense block's own wordline gate held still), the smaller sensing NMOS alone (commit f155811), both together with the sense block's gate removed (commit ea49dd5 with the timer's commit 48955b1 reverted) and, last, the doubled precharge timer (commit ea49dd5). The host bias is a DC current and is given as its share of a cycle.

| Block, tt (fC per asserted cycle) | Landed | Enable gate in the driver | Sensing NMOS 0.72/1 | Both | Both and the timer |
|---|---|---|---|---|---|
| drive (legs and cell) | 206.3 | 209.0 | 183.8 | 180.5 | 179.3 |
| sense | 70.9 | 43.0 | 64.5 | 32.8 | 31.6 |
| restore | 60.2 | 75.4 | 60.4 | 71.6 | 80.5 |
| wordline driver | 57.1 | 61.7 | 57.8 | 63.3 | 61.4 |
| divider | 14.4 | 14.5 | 14.3 | 14.5 | 14.1 |
| host bias (6 uA) | 33.9 | 32.8 | 33.3 | 32.0 | 31.2 |
| total | 442.5 | 436.2 | 414.2 | 394.8 | 397.9 |
| calibrated code | 14 | 14 | 11 | 10 | 10 |
| f_on (MHz) | 177.2 | 182.8 | 180.2 | 187.2 | 192.4 |
| sensitivity | 0.434 | 0.453 | 0.439 | 0.471 | 0.480 |
| active power (uW) | 141.15 | 143.50 | 134.34 | 133.15 | 137.80 |

The split inside the restore block and the wordline driver of the landed design comes from a scratch copy of the power deck with each group of devices on its own 0 V probe (tt, code 14, signoff's start-up file, netlist of commit 2c1d15d): restore 60.6 fC (latch 24.6, timer 13.8 of which 10.2 is the DC current of its units, precharge driver 11.2, first inverter 6.5, clock output 4.5) and wordline driver 57.8 fC (enable line 53.4, row buffer 4.4).

## Changes

- Wordline enable gate in the driver. The sense block's NAND and NOR (wlg) and the driver's NOR are replaced by one gate in the driver, en_b = !(whost | wl_en & pd_n & snsb), where snsb is the restore block's first inverter, now an output. The precharge's end starts the wordline in one stage instead of three, so the asserted wordline starts 193 ps after pd_n rises rather than 401 ps, and its spread over the mismatch set is 3.8 ps, under the 5 ps budget. The trip still ends the wordline in two stages after sns. The sense block's gate drew about 28 fC a cycle (the sense block with the gate held still). The new gate puts a 3 um PMOS and a 1.5 um NMOS on snsb and a stack on pd_n, so the restore block's first inverter was enlarged to 1.26/1, and the restore block draws 15 fC more.
- Sensing NMOS 0.72/1 in place of 1.2/2 (note "Sensing stage: crowbar, delay to wlg and trip spread"). Its gate charge was part of Q, so the calibration moved to a lower code and the legs draw less.
- Precharge timer of six units instead of three, with a timer inverter of twice the gate area (1.2/0.9 and 0.6/0.9) on a2. The pulse keeps most of its length and the loop time's spread falls from 45 to 35 ps over the mismatch set, at 9 fC a cycle more in the restore block (3.6 uA of DC current and the larger a2). It is spent for R squared (note "R squared of sensitivity against read current").
- A timer trip on one wide PMOS (1.5/0.6 against 0.42/1.5) with two inverters between a3 and the latch (commit 09da9ed) cut the loop time's spread of the restore block alone from 32.9 to 26.1 ps, at 12 fC a cycle more in the restore block (141.88 uW at tt, code 10, f_on 190.4 MHz). It left R squared where it was and was reverted (note "R squared of sensitivity against read current", section "Ninth attempt: the timer's trip").

## What was not cut

The cut at the operating point is 47.7 fC a cycle and 8.0 uW, against the 35 uW of waste that the landed design's split pointed to. Three parts of that waste stay.

- The enable line. Most of its 53 fC is the 13 fF wire estimate along the 16 rows and the junctions of 16 pass gates, which any line that reaches every row must carry. An NMOS-only pass gate with a keeper saved the PMOS junctions but left the wordline fall at 2.45 ns at ss_cold, because the NMOS lifts the buffer's input only to a threshold below VDD (`wldrv` at ss_cold on a scratch copy), and was dropped.
- The cell's charge after the trip. In the landed design rbl fell to 0.84 V asserted, the sensing stage took 0.25 ns from the DC trip to sns at half VDD on the asserted slope, and the wordline was below 0.3 V 0.23 ns later (scratch waveform deck at tt). The enable gate shortens the start of the wordline and keeps two stages after sns at its end, and the end was not measured again.
- The sensing pair's crowbar was under 10 fC a cycle, so the regenerative stage that would have cut it cost more on its slow reset edge than it saved.

The asserted ring also ran faster after each change (177 to 192 MHz), because the shorter wordline start and the smaller Q shorten the asserted period, so the power fell by less than the charge a cycle.
