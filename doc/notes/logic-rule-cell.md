# Logic-rule cell and its read current

The first column cell had 0.42/5 um access devices, which brought its read current down to 11 uA. Its read current then spread by under 1% over the mismatch set, less than the monitor's own spread, and it showed no read disturb down to VCELL 0.5 V (note "Read current against VCELL"). A monitor built on it could not report what a product cell does, so R squared was 0.25 and the VCELL sweep had no critical voltage to find.

## Cell

`rrm_cell6t` is now a logic-rule 6T cell with near-minimum devices:

| Device | W/L (um) |
|---|---|
| access | 0.42/0.15 |
| pull-down | 0.84/0.15 (cell ratio 2) |
| pull-up | 0.42/0.15 |

We compared three pull-downs on lone cells at tt (bl, blb and wl at 1.8 V, DC), 20 cells with the kit's mismatch model in one deck:

| Pull-down (um) | Cell ratio | Read current (uA) | Spread (1 sigma) |
|---|---|---|---|
| 0.64/0.15 | 1.5 | 132.3 | 6.6% |
| 0.84/0.15 | 2 | 146.2 | 6.9% |
| 1.26/0.15 | 3 | 160.0 | 7.1% |

The spread hardly moves with the ratio, and the read current, and so the asserted ring frequency and the power, rises only 10% from ratio 1.5 to 3. The ratio mostly sets where read disturb begins. Nominal lone cells, DC read:

| VCELL (V) | tt, ratio 2 (uA) | ss_cold, ratio 2 (uA) | ss_cold, ratio 3 (uA) |
|---|---|---|---|
| 1.8 | 144.4 | 92.9 | 101.1 |
| 1.2 | 99.2 | 69.5 | 85.9 |
| 1.0 | 65.4 | 41.1 | 55.0 |
| 0.9 | 60.9 | 30.0 | 43.4 |
| 0.8 | 57.2 | 14.2 | 24.5 |
| 0.7 | 54.6 | 2.4 | 9.4 |

We chose ratio 2, the customary ratio of a logic-rule cell. At ss_cold its read current falls steeply below about 1.0 V, where the storage node q rises to 0.36 V and the pull-down loses its drive, which is the read disturb that the VCELL sweep must find. Ratio 3 would move that edge about 0.1 V lower, which helps the stretch row at VCELL 0.9 V, at 40% more pull-down area and no gain in spread.

## Runs

- The table of ratios and the VCELL table come from lone-cell decks run directly in ngspice with the signoff corner header (mismatch switch on, 20 instances in one deck for the spread).
- The cell bench (`cell`) prints the read current at VCELL 1.8, 1.2, 1.0, 0.9, 0.8 and 0.7 V at every corner, and holds read stability and both host writes as rows.
- The mismatch bench prints the read current and its spread over its 20 seeds: 146.2 uA and 7.7% at tt (`signoff sim ... mismatch --corner tt`, design as of the first re-centred ring).
