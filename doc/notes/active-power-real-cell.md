# Active power with the logic-rule cell

The logic-rule cell reads 146 uA at tt, thirteen times the first cell's 11 uA. On the first ring that was re-centred on it (all blocks as in the first circuit, with the wordline enable passed to the selected row alone and a MIM on rbl), the power bench drew 194 uW at tt against the specification's 150 uW. The ring ran at 262 MHz asserted, and most of the power scaled with that rate.

## Where it went

We powered each block from its own supply in a ring deck at tt, at a fixed code and over an asserted window, and split the power as in the table. Each line is one design step, measured the same way (reltol 1e-3, so the figures are about 2 to 4% below the power bench).

| Step | Code | f_off / f_on (MHz) | WL path | Sense | Restore | Drive | Divider | Total (uW) |
|---|---|---|---|---|---|---|---|---|
| 1. Pass-gate WL enable, MIM 7x7 um, stretch L 1 um | 14 | 97 / 318 | 40 | 25 | 33 | 134 | 22 | 262 |
| 2. Legs switched off through one series NMOS on pd_n | 14 | 111 / 357 | 44 | 24 | 42 | 190 | 25 | 334 |
| 3. Wordline held off for the whole precharge, slow precharge end (L 4 and 3 um) | 14 | 80 / 190 | 23 | 19 | 29 | 78 | 13 | 171 |
| 4. Stretch L 3 and 2 um, MIM 5x5 um | 8 | 91 / 264 | 33 | 22 | 35 | 79 | 18 | 196 |
| 5. Sensing pair 16/0.5 and 1.2/2, single-phase divider, no MIM, stretch L 5 and 3.5 um | 14 | 102 / 167 | 21 | 19 | 28 | 54 | 4 | 136 |
| 6. Precharge end timed from the leg bias, MIM 5x5 um, sensing PMOS in four fingers | 16 | 109 / 184 | 23 | 20 | 24 | 67 | 5 | 147 |
| 7. Precharge 2 um, smaller drivers, timer MIM 2.8x2.8 um | 16 | 103 / 168 | 21 | 18 | 21 | 62 | 4 | 136 |

Every total also holds 9 uW for the 5 uA bias.

- Step 2 was the plan's way to stop the legs during the precharge. It cost 57 uW more than it saved. With its drain switch open, a 0.5/16 unit falls into deep triode and its channel fills, and rbl must refill that channel charge at every cycle.
- Step 3 found the largest single loss. The wordline gate let the wordline come back on as soon as sns fell, part way through the precharge. The cell then conducted straight from the precharge PMOS, which drew 555 fC per cycle. Taking pd_n into the wordline gate keeps the wordline off until the precharge ends.
- Step 5 met the power, but with the long stretch devices T_loop grew by 60% at ss_cold and sf_cold. Those corners then needed more than the 31 codes to reach 100 MHz, and the trim bench stopped at code 31 with f_off at 86 MHz.
- Step 6 times the end of the precharge by discharging a small MIM through a device on the leg mirror's gate line. That current follows the 5 uA bias rather than the corner, so T_loop stays long at tt without growing at the slow corners, and the long gates that toggled every cycle are gone.

## Result

Two later changes moved the point again. The 2/8 timer device sat near threshold below its switch and spread the precharge pulse by 100 ps, so the timer became six leg units above the switch (note "R squared of sensitivity against read current"). Those units, with the restore block now on the mirror start-up bench, slowed the mirror past the 24-cycle wait, so the bias went from 5 to 6 uA, and the rbl MIM went to 4 by 4 um to keep the codes and the power in place.

The power bench then gives 145.6 uW at tt at the calibrated code 10, with f_on 178 MHz, on the drawn switches, level shifter, sense and drive as extracted (`signoff sim signoff/readringmonitor.toml trim power --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0`, commit "rbl MIM at 4 um for power margin on the extracted core"). The calibrated codes are 5 (fs_hot) to 23 (ss_cold), and sensitivity is 0.25 (ss_cold) to 0.51 (ff_hot).

The margin is 4 uW. The asserted ring at 178 MHz, with T_loop near 5 ns rather than the plan's 2.5 to 3 ns, is what buys it. It also lowers the sensitivity and weighs the T_loop spread more in R squared.

The power bench prints the total only. The split by block above comes from the ring deck, which is not part of the project's benches.

## Split in the power bench

The power bench (benches/power.py) now feeds each block of rrm_top through its own 0 V probe on each supply pin, in a copy of rrm_top written to the run folder, and prints each block's active power and power-down current beside the total. The host bias source is what the blocks do not draw. The latched restore's figures are in the note "Loop time that followed the discharge".
