# Start-up kick on the mirror's gate line

The mirror's gate line (port `ibias`) carries about 56 gates of the 0.5/16 um unit and the five code-step MIMs, several picofarads in all. It is clamped to 0 V while ro_en is low. rrm_restore now adds a start-up kick to it. From the rise of ro_en, the PMOS XMK drives 11 to 37 uA into the line until a detector on the line trips. A set-reset latch then turns off the kick and the detector's load and holds them off until ro_en falls, so nothing is left on the line while the ring runs.

The detector is a 0.5/4 um NMOS on the line, loaded by 295 kOhm of 2 kOhm/sq poly through a switch. Its drain (`detect`) drives the wide PMOS of the latch's set gate, whose NMOS side is long, so the latch sets when `detect` falls about one PMOS threshold below vdd. That threshold, not a fraction of vdd, sets the trip current, so the trip hardly moves with the supply. The detector is a quarter of a unit's length. In an earlier attempt with a full unit, the channel charge it drew from its drain on the fast ramp delayed the trip well past the operating point.

| Node | Idle (ro_en low) | Kick | After the trip |
|---|---|---|---|
| kickb | vdd | 0 V, XMK on | vdd |
| detect | vdd (XMKR) | falls as the line rises | 0 V, no current |
| done | 0 V | 0 V | vdd, the load switch XMKS off |
| doneb | vdd | vdd | 0 V, holds done |

The kick ends on its own at every corner, because the line keeps rising under XMK until the detector's current reaches the trip current. In a scratch deck that ramps the line over 10 us, the detector trips at 1.8 to 3.2 uA, between 0.74 times (fs, 1.62 V, 85 C) and 1.36 times (ff and sf, 1.98 V, 0 C) its own current at the operating point. The cold corners at 1.98 V therefore stop the kick a little above the operating point. Their line has the most gm, so they settle soonest all the same.

## What failed

The host's 6 uA alone must slew the line to its operating VGS and then settle it with the gm of the ten reference diodes. The code-16 leg current came within 1% of final 874 ns after busy at ss_cold and 876 ns at ff_hot, 941 ns at fs_hot and 993 ns at the ss_hot crossing, against the 960 ns of the 24-cycle wait. Before this change, fs_hot was on the pending list at 1011 ns. The corners with a slow NMOS at 85 C (fs_hot, ss_hot) give the line the least gm, so the mirror_settle row's premise, that ss_cold and ff_hot bound the start-up, did not hold.

## Results

The table gives the settling of the code-16 leg current after busy, with the schematic restore and the extracted drive. The locked corners come from `signoff sim signoff/readringmonitor.toml mirror_start --corner C` and the crossings from `signoff sim crossings/crossings.toml mirror_start --corner C --samples 0`.

| Corner | Before (ns) | With the kick (ns) |
|---|---|---|
| tt | 854 | 340 |
| ss_cold | 874 | 412 |
| ff_hot | 876 | 448 |
| fs_hot | 941 | 561 |
| sf_cold | | 438 |
| ss_hot (crossing) | 993 | 602 |
| ff_rc_high (crossing) | | 556 |
| ss_rc_low (crossing) | | 510 |
| ff_hot_lo (crossing) | | 450 |
| ls_cross (crossing) | | 412 |
| ss_cold_hi, sw_cross (crossings) | | 329 |
| ff_cold_hi (crossing) | | 227 |

- Four mismatch samples at fs_hot settle in 541 to 575 ns (`--samples 4`).
- Trim at tt is unchanged: code 14, f_off 100.31 MHz, f_on 176.62 MHz, sensitivity 0.432 (`signoff sim signoff/readringmonitor.toml trim --corner tt`).
- Power at tt: active 143.2 uW with the restore block at 19.16 uW (143.4 uW before), power-down 11.96 nA (11.6 nA before) (`signoff sim signoff/readringmonitor.toml power --corner tt`).
- In a scratch deck with two runs of ro_en, the second rise kicks the line again. With the line settled, its voltage is within 10 uV and the supply current within 0.1 nA of the old restore's.

The mirror_settle row now covers fs_hot as well.

## Caveats

- ngspice evaluates the body of `sky130_fd_pr__res_xhigh_po` as a voltage-dependent expression and drops the model's temperature coefficient (about -2.5e-3 per K), so the resistor is simulated at its 25 C value at every corner. In silicon it is about 15% lower at 85 C, so the hot corners trip at a higher current, nearer their operating point, and ff_hot trips about 30% above it instead of 10%.
- The simulations are quasi-static. A 4 um channel follows the ramp within a few nanoseconds, but the detector's delay at 1.98 V is what limits the overshoot there, so a slower detector would stop the kick later.
