# Sensing stage: crowbar, delay to wlg and trip spread

The sensing stage of rrm_sense is a PMOS-skewed inverter on rbl. The PMOS is a pfet_01v8_lvt of 16/0.5 in four fingers, and the NMOS is now 0.72/1 in place of 1.2/2. sns takes the PMOS's two inner drains, so the two outer diffusions with their long edges sit on vdd. The wordline gate (the NAND of wl_en, ro_en and pd_n, and the NOR with sns) is unchanged.

## Where the charge goes

We measured the stage on its own with the sense_spread bench. It holds 40 stages on one stiff rbl source, each loaded by the restore's first inverter on sns and by the wordline driver's NOR input on wlg, and runs them as one mismatch sample, so each stage draws its own devices (the run's deck sets `MC_MM_SWITCH=1`, and the 40 trips differ). rbl falls once at the deasserted slope (75 mV/ns) and once at the asserted slope (0.75 V/ns), each time with a precharge about 0.4 ns after the trip.

The old stage drew 58 fC from vdd per asserted event. From the node capacitances we estimate that switching sns, wlg and enb accounts for most of it and the crowbar through the pair after the trip for under 10 fC, because the precharge lifts rbl back within half a nanosecond. A cut of that crowbar alone buys little in the asserted window, which is what the power row measures. The trial in the last section confirms this. The larger waste was on rbl itself. The NMOS gate is inverted over the whole swing of rbl, so rbl charged its 2.4 um2 of gate on every cycle (27 fC a stage down to the trip), and that charge is part of Q and so, through the calibration, of the leg current.

## Change

- NMOS 1.2/2 to 0.72/1. The gate area falls from 2.4 to 0.72 um2. W/L is set so that the droop ratio over the five corners stays near 1.7.
- sns on the PMOS's inner drains. The schematic already gave the drain as the two inner contacts (ad=2.32). The layout had put sns on both outer contacts and the middle one. The layout now matches the schematic, and sns carries less junction and sidewall.

The cell was drawn again. `signoff run signoff/rrm_sense.toml` gives SIGNOFF PASS (DRC, LVS, extracted trip of 0.561 V at tt), and the cell shrinks from 87.2 to 85.0 um2.

## Results at tt

Before is commit 2c1d15d. After is commit f155811 for the power and trim benches and 0b567c7 for the sense_spread bench (same circuit and layout). Before figures for sense_spread come from the bench of 0b567c7 run on the stage of 2c1d15d (its schematic and its drawn cell), extracted. Every run is `signoff sim signoff/readringmonitor.toml BENCH --corner tt`, with `--samples 2` for sense_spread and `--samples 0` for trim.

| Power bench, tt (uW) | Before | After |
|---|---|---|
| drive | 65.80 | 59.61 |
| sense | 22.62 | 20.92 |
| restore | 19.19 | 19.60 |
| wordline driver | 18.20 | 18.73 |
| divider | 4.58 | 4.65 |
| host bias | 10.80 | 10.80 |
| total (active_uw) | 141.15 | 134.34 |
| calibrated code | 14 | 11 |
| power-down current (nA) | 11.55 | 12.80 |

| Trim bench, code / f_off (MHz) / f_on (MHz) / S | Before | After |
|---|---|---|
| tt | 14 / 100.30 / 177.21 / 0.4340 | 11 / 101.01 / 180.18 / 0.4394 |
| ss_cold | 20 / 100.32 / 148.77 / 0.3257 | 16 / 100.18 / 151.30 / 0.3379 |
| ff_hot | 10 / 99.20 / 183.18 / 0.4585 | 8 / 100.41 / 185.75 / 0.4595 |
| sf_cold | 20 / 99.94 / 155.67 / 0.3580 | 16 / 100.10 / 158.31 / 0.3677 |
| fs_hot | 9 / 101.36 / 182.01 / 0.4431 | 6 / 100.18 / 185.02 / 0.4586 |

The before column at tt is our run of 2c1d15d, and at the other corners the clean-clone CI run of 895b42e (the same circuit), as the datasheet gives it. The after column is `signoff sim signoff/readringmonitor.toml trim --corner CORNER --samples 0` on commit f155811. The code step at the tt code is 2.59% (2.11% before).

The drive's share falls because Q falls with the NMOS gate, and the calibration then picks a code three steps lower. The restore and the wordline driver draw a little more because the ring runs 3 MHz faster asserted. The codes now run from 6 (fs_hot) to 16 (ss_cold and sf_cold), still at least three codes inside the array at both ends, and the sensitivity rises slightly at every corner. The power-down current rose by 1.2 nA in the drive's probe, not in the sense block's (1.97 nA against 1.93 nA).

| sense_spread, tt, two samples of 40 stages | Before | After |
|---|---|---|
| DC trip below VDD (V) | 0.556 | 0.562 |
| DC trip spread, 1 sigma (% of the droop) | 0.507, 0.460 | 0.469, 0.420 |
| dynamic trip below VDD, deasserted slope (V) | 0.601 | 0.599 |
| dynamic trip spread (% of the droop) | 0.486, 0.436 | 0.447, 0.402 |
| rbl at its DC trip to wlg at half VDD, deasserted slope (ps) | 672, 678 | 562, 567 |
| trip below VDD, asserted slope (V) | 0.761 | 0.728 |
| rbl at its DC trip to wlg at half VDD, asserted slope (ps) | 327, 329 | 276, 277 |
| charge from rbl down to the DC trip, per stage (fC) | 26.9 | 17.6 |
| charge from vdd per asserted event, per stage (fC) | 57.7 | 51.8 |
| charge from vdd per deasserted event, per stage (fC) | 102.8, 102.5 | 102.0, 102.0 |

The stage now takes 9.3 fC less from rbl on every cycle, about a tenth of Q. Wordline-off comes 51 ps sooner after rbl passes the trip on the asserted slope, which is cell charge that sets no timing (about 7 fC at 146 uA).

## Five corners

`signoff sim signoff/readringmonitor.toml sense_dc --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 1`, and the same for sense_tran, extracted.

| Trip below VDD (V) | tt | ss_cold | ff_hot | sf_cold | fs_hot | largest over smallest |
|---|---|---|---|---|---|---|
| DC, before | 0.554 | 0.614 | 0.442 | 0.669 | 0.385 | 1.74 |
| DC, after | 0.560 | 0.613 | 0.457 | 0.673 | 0.394 | 1.71 |
| dynamic, before | 0.602 | 0.678 | 0.482 | 0.733 | 0.425 | 1.72 |
| dynamic, after | 0.599 | 0.667 | 0.488 | 0.725 | 0.426 | 1.70 |

Both rows stay inside 0.2 to 0.8 V, and the ratio stays under 1.8. In a trial on the schematic a 0.6/1 NMOS gave a ratio of 1.78, too near the limit.

## Trip spread

The trip spread is near 0.45% of the droop before and after, and the 0.2% that the R squared budget wants is not reached. The kit's mismatch model gives pfet_01v8_lvt a threshold matching constant of 10.9 mV um, against 5.9 for pfet_01v8 and 3.4 for nfet_01v8. At the trip the lvt PMOS is in moderate inversion and the NMOS in strong inversion, so by our estimate the PMOS carries about 0.8 of the trip's sensitivity to threshold. Its 8 um2 then gives about 3 mV, close to the 2.4 to 2.9 mV that the bench measures. 0.2% of a 0.56 V droop is 1.1 mV, which needs about 60 um2 of lvt gate on rbl, several times the gate charge of the whole stage. A pull-down from a mirrored current would take the NMOS's share of the sensitivity away and leave the PMOS's full offset, about 0.8% at 8 um2. We estimated that from the matching constants and did not simulate it.

## Failed attempt: a regenerative stage with a weak bypass

We first tried a stage whose NMOS source ran through a foot switch driven by an inverter on sns, so the NMOS stopped conducting once sns rose, with a 0.42/4 device, gate on vdd, across the foot so that sns could fall again after the precharge. The pair was 20/0.6 and 0.6/1. It was drawn (DRC and LVS clean), and the power bench at tt gave 144.79 uW (sense 24.70, restore 20.61, drive 65.27, wordline driver 18.72 uW), worse than the stage it replaced. The crowbar that it cut was small in the asserted window. The bypass let sns fall over about 1 ns after each precharge, and the feedback inverter, the NOR and the restore's first inverter all conducted through that slow edge. The stage also had about 150 mV of hysteresis, and the DC sweep of sense_dc jumped between the two branches and reported a trip of 0.40 V where a slow ramp gave 0.55 V. We dropped it and kept the plain inverter.

## Not run

- The mismatch bench (R squared) was not run. It holds code 14, which was the tt code, and the tt code is now 11. With the coefficient of Q at the earlier operating point (0.24), a trip spread of 0.44% of the droop still gives about 0.0011 of spread in S, more than the 0.0010 that the whole monitor is budgeted.
- The readout, calibrate and model benches were not run after the change. The bitline leakage at ff_hot is unchanged at 0.1016 nA (`signoff sim signoff/readringmonitor.toml leakage --corner ff_hot`).
- The sense_standard_vt fault patch applies (`git apply --check`), and on the schematic with the patch applied the DC trip at tt is 0.976 V below VDD, out of its band. The fault run itself was not made.

## Wordline gate moved out

After these figures the wordline gate left the cell. The wordline driver now starts the wordline from pd_n and ends it from snsb, the restore block's first inverter, in one enable gate (note "Charge of an asserted cycle"), so rrm_sense holds the sensing pair alone, with the ports rbl, sns, vdd and vss, and the cell is 37.7 um2. The sense_spread bench loads each stage with that inverter at its new size (1.26/1) and the enable gate's inputs on its output, and its delays are now to snsb at half VDD rather than to wlg. The tables above were not measured again on the new cell.
