# Loop time that followed the discharge

## What failed

R squared stayed at 0.05 on the clean-clone run of the pass-gate ring, although the equation of the plan, fed with the measured spreads, gave 0.76. The sensitivity spread (0.0030) was about what the cell alone should give, yet it hardly followed the read current.

## Cause

We saved rbl, pd_n, sns, the timer node a2 and wl0 for 16 seeds of the mismatch set at code 10 (tt, extracted core, reltol 1e-4) and split each period at the precharge's start and end.

| Interval (tt, code 10) | Deasserted mean / spread (ps) | Asserted mean / spread (ps) |
|---|---|---|
| discharge, pd_n rise to trip | 7066 / 31 | 1250 / 46 |
| loop, trip to pd_n rise | 3547 / 58 | 4739 / 34 |
| pd_n fall to sns fall | 359 / not split out | 637 / not split out |

The old restore started its timer when sns fell, and sns fell only when the precharge had lifted rbl back over the trip. Asserted, rbl dips to 0.90 V (1.18 V deasserted), so the loop ran 1.2 ns longer, and longer still for a stronger cell: the loop time correlated with the read current at +0.46 and took back part of the cell's signal. With the loop time held at its mean in the same data, R squared came out at 0.93.

## Fix

rrm_restore now holds the precharge in a set-reset latch. The trip sets it through two gates. The timer node a2 is held at vdd all through the discharge and runs down from the set at the current of three leg units on the mirror's gate line. The latch resets when the timer has run out and sns has fallen. The timer units now conduct all the time, with no switch below them: an earlier cut with the switch kept let their source float up to 0.7 V through the discharge, and closing the switch pushed a2 to 2.5 V and kicked the gate line by 0.29 V.

The precharge is now about 5 ns in both states. To hold the power, the timer went from six units to three and the rbl MIM from 4 to 2.5 um.

## Result

- Mismatch set at code 10 with six timer units, before the power was re-centred (same 20 seeds, scratch deck with the CI netlist of the previous stop and the new restore): R squared 0.907, loop spread 46 ps deasserted and 24 ps asserted, loop time against read current +0.16 and +0.08.
- Power bench at tt after re-centring: 143.4 uW at code 14, split as drive 64.9, sense 22.3, word line 21.8, restore 19.2, divider 4.5 and host bias 10.8 uW (`signoff sim signoff/readringmonitor.toml power --corner tt`).
- Trim bench at five corners: codes 9 (fs_hot) to 20 (ss_cold and sf_cold), sensitivity 0.32 (ss_cold) to 0.46 (ff_hot), code step at most 2.7% (`signoff sim signoff/readringmonitor.toml trim --corner tt,ss_cold,ff_hot,sf_cold,fs_hot`).

The figures of the whole run are in the README.
