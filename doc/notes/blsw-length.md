# Bitline switch length

The bitline switch rrm_blsw is a thick-oxide transmission gate on each of bl and blb. Its length is chosen between the device minimum of 0.5 um and 1 um. Three budgets set it: at most 3 kOhm at VDD - 0.2 V, at most 60 fF added to rbl, and at most 0.3 nA of off leakage per gate at ff_hot, inside the 1 nA bitline row. We now use 0.6 um, with 3 um of NMOS and 9 um of PMOS in each gate.

## How the sizes follow

At VDD 1.98 V with VDDH 2.97 V (the supply crossing) the NMOS is nearly off at VDD - 0.2 V, so the PMOS width is set there. The NMOS width is then set at ss_cold, where both devices conduct. We sized both points for about 2.4 kOhm, which keeps 20% margin to the limit.

The load falls with the length because a shorter device needs less width for the same on-resistance. The leakage rises, because the thick-oxide devices leak much more at 0.5 um than at 0.6 um at ff_hot. At 1 um the old sizes (6 um and 14 um) leaked only 0.045 nA, which left far more margin than the row needs, while the load was 30% over its budget.

## Candidates

Every figure below is from the testbenches on the schematic, run one at a time as `signoff sim signoff/readringmonitor.toml BENCH --corner C`. The on-resistance is from `blsw_ron` at ss_cold and from `blsw_ron_cross` (ss_cold), the load is the range of `blsw_ron.c_rbl_ff` over those runs and `blsw_ron` at ff_hot, and the leakage is `leakage.bitline_na` at ff_hot. Each candidate was one device per switch, not yet split into fingers.

| Length (um) | NMOS / PMOS (um) | R_on, ss_cold (kOhm) | R_on, crossing (kOhm) | Load on rbl (fF) | Bitline leakage, ff_hot (nA) |
|---|---|---|---|---|---|
| 1.0 | 6 / 14 | 2.49 | 2.73 | 82.2 to 88.8 | 0.045 |
| 0.8 | 4 / 12.5 | 2.49 | 2.47 | 58.1 to 62.0 | 0.044 |
| 0.6 | 3 / 9 | 2.32 | 2.42 | 35.2 to 36.9 | 0.068 |
| 0.5 | 2 / 7 | 2.33 | 2.43 | 23.8 to 24.9 | 0.171 |

At 0.8 um the load is still over budget at ff_hot. At 0.5 um the load is lowest, but one gate leaks 0.17 nA, over half of its 0.3 nA share, and the architecture asks for a length above the 0.5 um minimum. At 0.6 um the gate leaks under a quarter of its share and the load keeps 23 fF for the layout's wiring.

## Chosen sizes

The layout draws each device as two fingers (1.5 um NMOS and 4.5 um PMOS each) with rbl on the shared strip, and the schematic now gives the same fingers with m = 2 and the drawn junctions. The narrower fingers raise the on-resistance by about 2% and the leakage from 0.068 to 0.10 nA against the single devices above. The well selector and the device that holds the well at vdd while on are unchanged (0.42 um at 1 um). With these sizes the schematic gives the following figures.

| Row | Bench | Corners | Result | Limit |
|---|---|---|---|---|
| switch_on_resistance | blsw_ron | tt, ss_cold, ff_hot, sf_cold, fs_hot | 1.47, 2.38, 1.21, 1.88, 1.36 kOhm | at most 3 kOhm |
| switch_on_resistance_crossing | blsw_ron_cross | ss_cold | 2.46 kOhm | at most 3 kOhm |
| switch_load | blsw_ron | tt, ss_cold, ff_hot, sf_cold, fs_hot | 34.4, 33.1, 34.6, 32.4, 34.7 fF | at most 60 fF |
| bitline_leakage | leakage | ff_hot | 0.10 nA | at most 1 nA |
| sequencing_enable | supply_seq | ss_cold, ff_hot | 0.114, 0.075 V | at most 0.3 V |
| sequencing_bitline | supply_seq | ss_cold, ff_hot | 0.40, 0.52 nA | at most 5 nA |

## Extracted switch

With the drawn cell in the models configuration (a `[[cell]]` entry for rrm_blsw with its GDS) the same benches simulate Magic's extraction, which adds 5.4 fF of wiring to rbl.

| Row | Bench | Corner | Extracted |
|---|---|---|---|
| bitline_leakage | leakage | ff_hot | 0.10 nA |
| switch_on_resistance | blsw_ron | tt | 1.47 kOhm |
| switch_load | blsw_ron | tt, ff_hot | 39.8, 40.0 fF |
| switch_on_resistance_crossing | blsw_ron_cross | ss_cold | 2.46 kOhm |

The whole-monitor benches (trim, calibrate, readout, power) were not rerun with the new sizes. The lighter rbl makes the ring faster at every code, so the calibrated codes will move.
