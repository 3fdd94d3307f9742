# R squared of sensitivity against read current

The specification asks for R squared of at least 0.85 between the sensitivity and the DC read current of the selected cell over a fixed-seed mismatch set, at tt, before trim and at a fixed code. The mismatch bench draws 20 seeds (101 to 120) of the whole monitor at code 19 and measures f_off, f_on and the cell's DC read current in one run each. The row is unmet after the three attempts below and stays on the pending list with its best figure.

## Why it is hard

Over a mismatch set the sensitivity moves with the cell current and with the monitor's own errors. With T_loop near 2 ns, a discharge time D near 8 ns at T_off = 10 ns and x = I_cell / I_leg,

- dS / d(ln I_cell) = (D / T_off) x / (1 + x)^2, which is 0.19 at x = 1.5,
- dS / d(ln I_leg) = (D / T_off) (1 / (1 + x)^2 - T_on / T_off), which is -0.29 at x = 1.5.

An error in the trip point moves Q and acts like a leg error. With T_loop above zero the cell's coefficient is always below the leg's, so R squared of 0.85 needs the relative spread of the cell current to be about 3.6 times that of the monitor's own current and charge. A lone cell at tt over 20 seeds gives the following spreads under the kit's mismatch model.

| Access device (um) | Pull-down (um) | Read current (uA) | Spread (1 sigma) |
|---|---|---|---|
| 0.42 / 5 | 0.84 / 0.15 | 11.0 | 0.9% |
| 0.42 / 1 | 0.84 / 0.15 | 51.6 | 2.1% |
| 0.42 / 0.5 | 0.84 / 0.15 | 80.0 | 3.2% |
| 0.42 / 0.5 | 0.42 / 0.15 | 67.8 | 3.8% |
| 0.42 / 0.15 | 0.42 / 0.15 | 111 | 9.5% |

A cell whose spread is large enough carries 5 to 10 times the leg current, where x is large, its coefficient falls to a third of the leg's, and the asserted RO and the power rise with it.

## Attempts

1. Cell with 0.42/5 access devices (11 uA), leg units of 1/2 um. R squared 0.001. The sensitivity spread (0.0075) comes almost whole from the f_off spread of 2.4%, which the weak-inversion leg units set. The cell current spread is 0.7%.
2. Cell with 0.42/1 access devices (51 uA), leg units of 1/2 um. R squared 0.030. The cell spread rises to 1.7%, but the sensitivity is saturated near 0.75.
3. Cell with 0.42/5 access devices, leg units of 0.5/8 um (4 um2 each, four times the area). R squared 0.034. The monitor's own spread in S halves to 0.0037, which is kept in the design (the mirror still settles in 590 ns at ss_cold), but the cell's 0.7% spread is still far below it.

## Best figure on the long-channel cell

R squared 0.25 in the whole signoff run of the design as it stands (attempt 3 sizes with the switch wells held at vdd, mismatch bench at tt, seeds 101 to 120). The same sizes gave 0.034 and 0.088 before the well fix, which shows how little of the spread the cell explains. Reaching 0.85 needs a cell whose read current spreads by about 4.5% at a current near the leg current, or a monitor matched to about a quarter of its present spread. Neither is reachable with the kit's devices at the sizes this design can afford.

## Logic-rule cell

The cell is now a logic-rule cell (note "Logic-rule cell and its read current"), whose read current spreads by 7.7% over the mismatch set at 146 uA. The first circuit's attempts above were made on the long-channel cell and no longer apply. We set the plan's equation with the spreads of the monitor's blocks measured at tt, before each mismatch run:

    S = 1 - (T_loop + t_WL0 + Q / (I_leg + I_cell)) / (T_loop + Q / I_leg)

| Term | Spread (1 sigma) | Measured on |
|---|---|---|
| cell read current | 7.7% | the mismatch bench's 20 seeds |
| leg current at a fixed code | 0.31% | the drawn drive, 200 samples at code 16 |
| sense trip, so Q | 1.1%, then 0.46% | 40 sensing stages in one deck, before and after the pair was enlarged |
| precharge pulse, most of T_loop | 100 ps, then 22 ps | 30 restore blocks in one deck with a common sns pulse and bias |
| wordline start t_WL0 | 5 ps, assumed | not measured |

With the operating point at tt (T_off 10.3 ns, T_on 6.1 ns, I_leg 13.5 uA, Q 67 fC, so T_loop 5.3 ns and the asserted discharge 0.42 ns) the equation gives R squared of 0.31 with a 100 ps pulse spread and 0.76 with a 16 ps one. The cell's term is 8.3e-6 in variance. T_loop, at 0.04 per ns of sensitivity, outweighs it as soon as its spread passes about 70 ps. The power limit is what keeps T_loop long and the discharge short (note "Active power with the logic-rule cell"), so even a well-matched monitor leaves R squared near 0.75 to 0.8 at this operating point.

## Attempts on the logic-rule cell

1. First ring on the new cell: sensing pair 4/0.35 and 0.42/1 (trip spread 1.1% of the droop), precharge stretched by long-channel stages, code 10, the bench at the default reltol with 10-period windows. R squared 0.72, with a sensitivity spread of 0.0055 (`signoff sim signoff/readringmonitor.toml mismatch --corner tt` on the design of the commit that re-centred the ring).
2. The bench at reltol 1e-4 over 20 deasserted and 40 asserted periods at code 15, the sensing pair at 16/0.5 and 1.2/2 (0.46%), and the precharge end timed from the leg bias through a 2/8 device below its switch. R squared 0.33, sensitivity spread 0.0070, f_off spread 1.53% (same command, on the design of the commit that timed the precharge from the leg bias). The equation had predicted 0.31: the 2/8 device sat near threshold under its switch, and its triode channel took a2's charge at once, so the pulse spread was 100 ps.
3. Six leg units above their switch as the timer (22 ps of pulse spread), 6 uA of bias, the rbl MIM at 4 um, the code-step compensation, on the extracted core. R squared 0.05, with the sensitivity spread down to 0.0030 (the clean-clone CI run of this stop, mismatch at tt, code 15). The monitor's own spread fell as the equation said it would, but the cell's share fell with it. We think the slow wordline is the cause: it takes 0.23 ns (10 to 90%) to rise, about half of the 0.4 ns asserted discharge, so the cell conducts mostly on the wordline's ramp and its saturated read current hardly sets the discharge. The fixed code, 15, also sits five codes above the tt calibrated code of 10 at this design.

## Best figure

Listed as unmet in the pending list with the figure of the last whole run. To clear 0.85 at 150 uW the monitor's own terms must fall to about a third of the cell's: a T_loop spread under 10 ps with the discharge a larger part of T_on, which costs power that the limit does not leave.

## Fourth attempt: the latched precharge

The diagnosis of the third attempt's 0.05 is in the note "Loop time that followed the discharge": the loop time grew with the dip of rbl, so with the cell's current, and cancelled part of its signal. The latched restore holds the precharge at a fixed time from the trip.

4. Latched precharge. On a scratch deck (the previous stop's CI netlist with the new restore, six timer units, the 4 um MIM, code 10) the 20 seeds gave R squared 0.907. That point drew about 185 uW at tt, so the timer went to three units and the MIM to 2.5 um (143 uW at code 14). The whole clean-clone run of that commit gave R squared 0.657 at code 14. Shorter discharges, from the smaller MIM, carry less of the cell's signal, while the deasserted loop still spreads by about 45 ps (the slow rise of sns on the deasserted ramp, through the restore's first inverter). Both are where the next attempt would work: a sharper sense edge on the slow ramp, and the charge of the MIM bought back from the wordline enable's power.

## Fifth figure: the per-row wordline buffer

The wordline driver then gained an inverter in each row behind its pass gate (note "Wordline rise through the pass-gate enable"), which took the rise from 231 to 69 ps at tt and the driver's share of the power down by 3.6 uW, and the mirror gained its start-up kick, which is off while the ring runs. The clean-clone CI run of commit 8f476f4 (mismatch at tt, code 14, 20 seeds) gave R squared 0.774, with a sensitivity spread of 0.0040, a read current spread of 7.7% and an f_off spread of 0.61%. A faster wordline lets the cell conduct at its saturated current for more of the short asserted discharge, so more of its spread reaches the sensitivity. This is the best figure on the logic-rule cell within the power limit, and the row stays unmet.

## Attempts on the waste-cut ring

The mismatch bench now also prints, over the same 20 seeds, the spread of the loop time (from sns rising at the trip to the end of the next precharge, deasserted, averaged over five periods) and of the asserted wordline's start (from pd_n rising to wl0 at half VDD, averaged over five periods). `model/budget.py` puts the plan's equation into numbers: it takes a ring and the spreads and gives each term of the sensitivity's spread and the R squared they leave. The equation asks for 0.92 before a mismatch run. At none of the points below did the spreads known before the run give that much (0.73 for the second point, from the first point's loop spread), so each run was made to place a point on the curve of R squared against power, not in the hope of meeting the row.

| Attempt | Design | R squared | S spread | Loop time spread (ps) | Wordline start spread (ps) | Active power (uW) | Equation with the run's own spreads |
|---|---|---|---|---|---|---|---|
| landed | clean-clone CI run of 8f476f4 | 0.774 | 0.0040 | not measured | 8.3, before the row buffer | 141.15 | 0.856 with 22 ps |
| 6 | driver's enable gate (commit f946dda) | 0.704, 16 of 20 seeds | 0.0039 | 38.7 | 3.6 | 143.50 | 0.784 |
| 7 | and the sensing NMOS 0.72/1, the sense block's gate removed (commit ea49dd5 with the timer's commit 48955b1 reverted) | 0.748 | 0.0035 | 45.4 | 3.9 | 133.15 | 0.747 |
| 8 | and the precharge timer of six units (commit ea49dd5) | 0.805 | 0.0036 | 35.4 | 3.8 | 137.80 | 0.801 |

Each R squared is `signoff sim signoff/readringmonitor.toml mismatch --corner tt` (code 14, seeds 101 to 120) and each power `... power --corner tt` on the same commit. The sixth attempt's run was stopped by the bench's 30-minute time-out with 16 seeds done, on a loaded machine, so its figure is from those 16. The read current spreads by 7.7% at every point.

- The loop time is the largest of the monitor's terms at every point: 35 to 45 ps against the 22 ps that 30 restore blocks with one common bias had shown. The common bias hid the reference's share, and the timer units' own mismatch and the timer inverter's threshold set the rest. Doubling the units and the inverter's gate area took it from 45 to 35 ps for 4.6 uW.
- The wordline start spread is now under its 5 ps budget and is held by the row `wordline_start_spread`.
- The smaller sensing NMOS lowered Q, the calibrated code and the power, but its slower reset of sns lengthened the loop's spread, so R squared fell at the second point.
- With the run's own spreads the equation matches the measured R squared within 0.005 at both whole points. At the last point the terms are 0.0043 for the cell, 0.0017 for the loop time, 0.00096 for Q, 0.00088 for the legs and 0.0004 for the wordline start. By the equation, the loop time at 12 ps alone gives 0.895, and with the leg and Q spreads also cut to two thirds it gives 0.937. That is about three more doublings of the timer, more area on the leg units and a sensing PMOS of about 60 um2. The timer costs about 4.6 uW a doubling, so only the next doubling (about 25 ps, near 142 uW) fits with margin under the 150 uW limit, and the equation gives it 0.852, under the 0.92 gate.

The curve of R squared against active power at tt, from whole runs, is therefore 0.748 at 133.15 uW, 0.774 at 141.15 uW (landed) and 0.805 at 137.80 uW, with the latched precharge's 0.907 at about 185 uW from a scratch deck for comparison. The row stays unmet and pending with its best figure, 0.805.

## Ninth attempt: the timer's trip

The loop time is the restore block's own. The bench `restore_spread` runs the block alone at tt over 40 seeds (101 to 140), with the host's 6 uA into ten reference units like those of rrm_drive and sns driven by a source, and splits the loop time at the timer's trip (a3 at half VDD). On the design of the eighth attempt it gives 32.9 ps, against the 35.4 ps of the whole ring over 20 seeds, so the sensing stage and the rest of the ring add little. The split showed where it came from:

| Restore block | Loop time (ns) | Loop spread (ps) | a2 start to a3 (ps) | a3 to the end of the precharge (ps) | Restore power, 10 ns period (uW) |
|---|---|---|---|---|---|
| eighth attempt (commit f0ee961) | 4.216 | 32.9 | 22.1 | 28.5 | 14.06 |
| timer trip on one wide PMOS, two inverters to the latch (commit 09da9ed) | 4.275 | 26.1 | 22.4 | 10.0 | 16.18 |

Both rows are `signoff sim signoff/readringmonitor.toml restore_spread --corner tt` (on a copy of f0ee961 with the bench added, and on 09da9ed). After the revert, the same command at 5f66518 gives the first row again.

- The balanced timer inverter (1.2/0.9 and 0.6/0.9) drove a3 up at about 2 V/ns on a2's slow ramp, and the latch's minimum NAND took a3 at its own threshold, about 30 mV of spread on 0.063 um2 of gate. That alone gave 28 ps.
- The timer inverter is now a wide PMOS (1.5/0.6) against a weak long NMOS (0.42/1.5), so a3 turns over a PMOS threshold below VDD and the PMOS alone sets the trip. Two inverters (0.84/0.3 and 0.42/0.3, then minimum size) square a3 before the NAND.
- Scratch copies of the block with other sizes gave 21 ps with nine timer units and a 2.25/0.6 PMOS, and 19 ps with twelve units and a 3/0.6 PMOS. The nine-unit version drew 149.87 uW at tt in the power bench (restore 36.9 uW, f_on 200.2 MHz), with no margin under the 150 uW limit, so it was dropped. A timer inverter with its trip near the NMOS threshold gave 42 ps and was also dropped.
- At tt the ring keeps its operating point: code 10, f_on 190.4 MHz, sensitivity 0.476 (`trim --corner tt --samples 0` at 09da9ed), and the active power is 141.88 uW against 137.80 (`power --corner tt` at 09da9ed), since the restore block draws 12 fC more a cycle. Mirror settling and the trim held at the eight crossings (codes 3 to 16, `signoff sim crossings/crossings.toml mirror_start` and `trim` at 09da9ed).

Before the run, we scaled the ring's loop spread by the block's own ratio (35.4 ps times 26.1/32.9, so 28 ps). With the eighth attempt's terms above and the loop term scaled the same way (0.0017 to 0.00134), the equation gives 0.835. A straight line through the two whole points of the curve, the variance left unexplained against the loop spread squared, gives 0.843. Neither reaches the 0.92 gate, and the whole CI run's mismatch bench was to place the point on the curve.

The clean-clone CI run of commit 70ef783 (which also carries the shorter bench windows and the 9 fF div_clk load) gave:

| Figure, mismatch at tt, code 14, seeds 101 to 120 | Eighth attempt (CI run of 3c9f7cb) | Ninth attempt (CI run of 70ef783) |
|---|---|---|
| R squared | 0.805 | 0.804 |
| S spread | 0.0036 | 0.0036 |
| loop time spread (ps) | 35.4 | 31.1 |
| f_off spread (%) | 0.484 | 0.376 |
| f_on spread (%) | 0.904 | 0.755 |
| wordline start spread (ps) | 3.82 | 4.02 |
| active power at tt (uW) | 137.80 | 143.90 |

The loop time spread fell by 4 ps and both frequencies' spreads by a fifth, but the spread of S did not move. The loop time sits in both periods, so it moves f_off and f_on together and S = 1 - f_off/f_on much less than the equation's term for it says. The equation had put 0.0017 of S on 35 ps of loop time, and the run shows that at most a small part of that was there. What is left beside the cell, about 0.0016 of S, comes from terms that do not cancel between the two periods: the trip (Q) and the leg current. The change was reverted, since it cost 4 uW for nothing in R squared.

After the revert, the clean-clone CI run of commit 5f66518 gave the design as it stands, with the shorter bench windows (note "CPU time of the benches") and the routed logic's 9 fF on div_clk, R squared 0.809, S spread 0.0037, loop time spread 35.3 ps, wordline start spread 3.9 ps and 139.20 uW at tt.

The curve of R squared against active power at tt, from whole runs, is 0.748 at 133.15 uW, 0.774 at 141.15 uW (landed before this work), 0.805 at 137.80 uW (0.809 at 139.20 uW in the last whole run) and 0.804 at 143.90 uW. The best point is the eighth attempt, which is the design as it stands. The next step is the trip spread (a sensing PMOS of about 60 um2 on rbl) and the leg units' area, not the loop time.
