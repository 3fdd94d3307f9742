# CPU time of the benches

The whole CI run is budgeted at 45 minutes on 8 cores: at most 220 CPU minutes for the rows, at most 10 minutes for the faults' reruns, and at most 15 minutes for any single ngspice run. The clean-clone run of 8f476f4 took 73 minutes, and its report gave only the wall time of each run, taken from file times while up to 15 ngspice processes shared the 8 cores. This note gives the CPU time of the largest benches at tt before and after each change, and the change in every figure that the change moved.

We measured one corner at a time, with `/usr/bin/time -v signoff sim signoff/readringmonitor.toml BENCH --corner tt -j 1` (and `--samples 0` for trim), on a machine shared with three other sessions. CPU times come from the run-time lines below, or from user time for a run that predates them. Wall times are noisy and are not compared. The runs before a change were made at bf1fe80, which is 2c1d15d with the run-time lines and moves no figure, except the readout run, made at 2c1d15d. The runs after were made at 8263f79 (readout, trim, model) and 0badfeb (calibrate). The same CPU time varied by about 8% between two runs of one deck.

## Run-time lines

Every deck now prints two lines at the end of its control block, which `tools/run_times.py` reads:

    run time simulated 1.18E-05 s
    run time cpu 751.57 s

The simulated time is the last point of the transient (`none` for a deck with only DC or noise analyses). The CPU time is read from `/proc` by `benches/cpu_time.sh`, because ngspice's own `rusage` gives wall time on this build. Two copies of a small RC deck sharing one core each printed a "Total analysis time" of 19.1 s against 8.3 s of user time. Where a command bench captures ngspice's output through a pipe, the CPU line lands at the top of the log, since ngspice buffers its own output and the shell does not.

The plain decks take the lines from `benches/run_time.inc` (or `run_time_dc.inc`), which signoff inlines with `$ROOT` filled in. The command benches write them into their own decks. `make run-times RUN_NAME="..."` writes `doc/run_times.rst` from a whole run, with the simulated, CPU and wall time of every bench, corner, sample and sub-run. A log without both lines, or with a garbled one, stops the report. Logs of runs made before these lines existed can't be read, so `doc/run_times.rst` still holds the old wall-time report of 8f476f4 until the next whole run.

## Solver and step options

We ran copies of the readout deck that `signoff sim ... readout --corner tt` wrote at 2c1d15d, stopped at 2.5 us, by `ngspice -b` with signoff's start-up file (one thread). The ring is measured over 80 periods from 1.4 us, inside the first search window at code 16.

| Options | CPU (s) | Time points | Ring at code 16 (MHz) |
|---|---|---|---|
| as in the deck (sparse solver, trtol cut to 1 by the A devices, reltol 1e-3) | 259, 280 | 36971 | 104.686 |
| KLU | 201 | 36957 | not measured |
| `set xtrtol=7` | 217 | 26889 | 104.829 |
| step 0.5 ns in place of 0.1 ns | 345 | 24371 | 105.232 |
| reltol 1e-4 | 527 | 67359 | 104.415 |

- ngspice uses its sparse solver unless asked for KLU. KLU gives the same time points for about 22% less CPU.
- With any XSPICE A device in the netlist, ngspice cuts trtol from 7 to 1 for the whole circuit. The variable `xtrtol` sets it back. The ring moves 0.14% further from the reltol 1e-4 value (0.40% against 0.26%), about a tenth of a count in a 64-count window.
- A longer step limit costs more CPU, through rejected steps, and moves the ring by 0.5%. We kept 0.1 ns.
- reltol 1e-4 doubles the CPU of this deck, so the readout run could not fit its 15 minutes with it.

## Readout

`benches/readout.sp` now runs with KLU and `xtrtol=7`. The figures moved by one count near a tie between codes 13 and 14:

| Figure | Before | After |
|---|---|---|
| CPU of the run (min) | 20.8 | 12.5 |
| code | 14 | 13 |
| count_off | 64 | 63 |
| count_on | 114 | 113 |
| count_error_pct (limit 5) | 0 | 1.5625 |
| done_us (limit 12) | 9.7185 | 9.7185 |
| sensitivity | 0.4386 | 0.4425 |

The run is 1.66 times faster and fits the 15-minute cap. Both rows stay met.

## Trim

`benches/trim.sp` now uses KLU. At tt it chose the same code with the same frequencies to 0.01%:

| Figure | Before | After |
|---|---|---|
| CPU of the run (s) | 415 | 390 |
| code | 14 | 14 |
| f_off_mhz | 100.30 | 100.30 |
| f_on_mhz | 177.21 | 177.22 |
| sensitivity | 0.43402 | 0.43403 |
| code_step_pct (limit 7) | 2.1103 | 2.1308 |

The quiet deck at reltol 1e-4 spends its time in the device models, so KLU gains only 6% here.

## Model

The model bench's ring deck ran the trim search (1.2 us of mirror settling and eight 300 ns windows) and then ten table windows of 300 ns, 6.6 us in all. Its figures are the fit of T_loop and Q to the deasserted table, the fit of the cell current and t_WL0 to the asserted table, the replays, and the agreement of the model's S with the transistors' S at the searched code.

We kept the search. Its first six windows are also six deasserted table points around the calibrated code, and its last two are the window pair at that code. Dropping it would need a second run at the model's code, with its own 1.2 us of settling, and more table points near the code, so it would save at most 0.6 us of the 3.6 us it costs.

We cut the table instead. A refit of the stored tables of the run before the change, without some deasserted codes, gave:

| Deasserted table | sensitivity_error | sensitivity_0v9 | count_error_pct | model_code | T_loop (ns) | Q (fC) |
|---|---|---|---|---|---|---|
| search points and codes 0, 1, 2, 4, 8, 16, 31 (before) | 0.0018 | 0.3661 | 1.5625 | 14 | 4.687 | 82.21 |
| without the table's 16 | 0.0021 | 0.3657 | 1.5625 | 14 | 4.677 | 82.29 |
| without 16, 1 and 2 | 0.0021 | 0.3657 | 1.5625 | 14 | 4.669 | 82.41 |
| without 16, 1, 2 and 4 | 0.0022 | 0.3656 | 1.5625 | 14 | 4.673 | 82.33 |

Code 16 is always the search's first trial, so the table measured it twice. Code 8 stays, because the planted fault swaps the 8- and 16-unit legs and code 8 is not always a search point. The ring deck now measures codes 0, 8 and 31 deasserted and 10, 14 and 18 asserted, in windows of 250 ns (100 ns to settle and five periods, which code 0 at ss_cold ends near 215 ns), with KLU. It simulates 5.1 us.

| Figure at tt | Before | After |
|---|---|---|
| CPU of the bench (min) | 18.3 | 10.3 |
| CPU of the ring deck (min) | 18.0 | 10.1 |
| sensitivity_error (limit 0.03) | 0.0018 | 0.0024 |
| sensitivity_model | 0.4322 | 0.4316 |
| sensitivity_transistors | 0.4340 | 0.4340 |
| sensitivity_0v9 | 0.3661 | 0.3638 |
| count_error_pct (limit 5) | 1.562 | 1.562 |
| calibration_us (limit 12) | 9.72 | 9.72 |
| model_code, trim_code | 14, 14 | 14, 14 |
| t_loop_ns | 4.6866 | 4.6820 |
| q_fc | 82.211 | 82.222 |
| i_cell_ua | 111.79 | 107.16 |
| t_wl0_ps | 331.2 | 314.4 |
| fit_residual_pct | 0.571 | 0.330 |

The table points themselves moved by up to 0.2% (code 31 from 127.57 to 127.33 MHz, now entered from code 8 rather than 16), and the asserted fit, which has only three points within 0.6% of each other, turned that into 4% of the cell's mean current and 17 ps of t_WL0. The rows' figures moved by at most 0.0023.

The planted fault that swaps the two top code bits (`tests/faults/top_code_bits_swapped.patch`) is still caught with the shorter table. We applied the patch to a copy of the tree in `build/` and ran the model bench there at tt: model_agreement missed with 0.0779, against 0.03. The fault's reruns were not run at the other corners.

At ss_cold, after the change, the ring deck took 7.4 CPU minutes (the bench 7.5) and gave sensitivity_error 0.0024, sensitivity_0v9 -0.0282 and a critical VCELL of 0.989 V, against -0.0314 and 0.988 V in the clean-clone run of 8f476f4. The ss_cold run before the change was not repeated here.

## Calibrate

Run A (calibration and readback, 8.2 us) and run L (the low target at tt, 5.75 us) now run with KLU and `xtrtol=7`. Run B (the settled sweep at reltol 1e-4) runs with KLU and 200 ns steps in place of 300 ns, so each code is measured over 100 ns, about ten periods, after the same 100 ns of settling. It swept 17 codes at tt both times.

| At tt | Before | After |
|---|---|---|
| CPU of run A, simulated 8.2 us (min) | 14.0 | 7.5 |
| CPU of run L, simulated 5.75 us (min) | 9.7 | 5.4 |
| CPU of run B (min) | 9.9 (6.3 us) | 5.7 (4.6 us) |
| CPU of the bench (min) | 33.6 | 18.5 |
| code_error, pattern_errors, code_error_low_target | 0, 0, 0 | 0, 0, 0 |
| code, code_model | 16, 16 | 16, 16 |
| code_low_target, code_model_low_target | 5, 5 | 4, 4 |
| count_off_row3, count_on_row3 | 16, 28 | 16, 29 |
| count_off_row9, count_on_row9 | 16, 16 | 16, 16 |
| done_us | 3.9585 | 3.9585 |

Run B's frequencies moved by -0.03% to -0.26% (code 16 from 103.394 to 103.124 MHz), and run A's trial frequencies by +0.14% to +0.17%, with different divider phases at each opening. The low-target calibration then counted 13 rather than 12 at code 5 in its last window and chose code 4, and the replay on run B chose code 4 too. The smallest count margin of the replay (`model.csv`) was 0.20% before and 0.59% after. The bench's chain at tt is run L then run B, about 11 CPU minutes after the change.

## Pools

- The mismatch bench runs four samples at once, as before. With two, its twenty runs of about 4 to 6 CPU minutes each took more than signoff's 30-minute bench time-out on a loaded machine, so the bench now has 60 minutes (`minutes = 60`). Each sample is its own process with its own seed, so the pool cannot move a figure.
- The calibrate bench kept two, so that run B started while run A read back. It now runs one (section "Pool" below).
- The model bench keeps two. The second slot runs the cell and sense decks, which take under 15 s of CPU, beside the ring deck.

## Estimate of the whole run

We scale each bench of the clean-clone run of 8f476f4 by the ratio of CPU after to before at tt. Its figures are wall times taken while up to 15 processes shared 8 cores, so they lie above the CPU time, and our own CPU times, on a shared machine, lie above what a quiet CI machine would give. The ratios are taken from our runs only.

| Bench | 8f476f4 (min) | Ratio at tt | Estimate (min) |
|---|---|---|---|
| calibrate | 114.7 | 0.55 | 63.1 |
| trim | 92.7 | 0.94 | 87.1 |
| model | 62.8 | 0.56 | 35.2 |
| mismatch | 29.6 | 1 | 29.6 |
| readout | 23.7 | 0.60 | 14.2 |
| the rest (13 benches) | 60.5 | 1 | 60.5 |
| all | 384 | | 290 |

- The rows take about 290 CPU minutes, against 220. At full packing on 8 cores that is 36 minutes.
- The faults' reruns are mostly the model bench at five corners, side by side. At 10.3 CPU minutes at tt and 7.5 at ss_cold, they take about 11 minutes, against 10.
- With about 3 minutes of build and tests, the whole run lands near 50 minutes, against 45.
- The longest single run is the readout run, at 12.5 CPU minutes, within 15.

The rows and the faults are still over budget. The next levers that we see, none of them tried here:

- KLU for every transient deck, for example through `[spice] options`, with each bench compared at tt. The noise deck of the model bench must keep the sparse solver.
- The trim bench, now the largest at 15 runs of 3.6 us. Its windows of 300 ns hold 100 ns of settling and ten periods, and a window that ends before its tenth edge silently passes a zero frequency to the search, so shorter windows need a guard first.
- The planted fault on the code bits could be aimed at a trim row (code_step), whose bench is a third as long as the model's, if it is caught there. That was not checked.

## The clean-clone run

The clean-clone CI run of commit 3c9f7cb (`bash .ci/run`, empty HOME, 8 cores) ended with exit 0 after 70.2 minutes. For its first 10 minutes four trim runs of the crossings, outside CI, shared the cores. The run-time report of that run (report "Run times of one signoff run") gives:

| Part | Budget | Clean-clone run |
|---|---|---|
| whole run (min) | 45 | 70.2 |
| rows, CPU (min) | 220 | 333 (spec part 47 minutes of wall time) |
| faults' reruns, wall (min) | 10 | 22.2 |
| longest single ngspice run, CPU (min) | 15 | 10.7 |

The largest row benches by CPU are the mismatch bench (82.5 minutes in 20 runs), the trim bench (72.5 in 15), the calibrate bench (65.1 in 11) and the model bench (46.5 in 15). The model bench's rerun at five corners took most of the faults' 22.2 minutes. The whole run, the rows and the faults stay over budget and on the pending list.

## Step limits of the block decks

The switch (`blsw_ron`, `blsw_ron_cross`), level shifter (`lvlshift`, `lvlshift_cross`) and cell decks ran `tran 20p`, and the supply-order deck `tran 0.1n`. ngspice takes the print step as its largest step when that is below a fiftieth of the run, so the 9 us switch run took at least 450 000 steps and the 40 us supply-order run 400 000, although their ramps last microseconds and their fastest edges 100 ps. Each figure is a slow sweep, a settled average or a crossing of a rail-to-rail edge. We raised the step to 0.1 ns in the first three decks, and to 1 ns in the supply-order deck, which now also runs with gear integration.

At 1 ns with the trapezoidal rule, the supply-order deck rang after every host edge, and the windows meant for settled bitline current read up to 0.34 nA of that ringing (the row's figure went from 0.508 to 0.592 nA at ss_cold). Gear damps it, and the settled windows read the switch leakage again, 3 pA in the quiet windows where the old run read up to 0.15 nA.

The switch's load figure integrates the charge of a 0.2 V step and depends on the integration by about 1%. At tt it read 39.85 fF at 20 ps, 39.49 fF at 0.1 ns and 39.68 fF at 1 ns with the trapezoidal rule, and 36.82 fF at 0.1 ns with gear, so that deck keeps the trapezoidal rule.

The runs before are those of the clean-clone run of 3c9f7cb. The runs after were made at a1c61c0 (the switch deck at every corner but tt, the level shifter at sf_cold and fs_hot and the cell at ss_cold, ff_hot and fs_hot at 03ed7b7 or b209428, whose decks are the same) with `signoff sim signoff/readringmonitor.toml BENCH --corner CORNER -j 1`, at tt and at the corner where each row is tightest. CPU times are from the decks' run-time lines.

| Bench, corner | CPU before (s) | CPU after (s) | Figure | Before | After |
|---|---|---|---|---|---|
| blsw_ron, tt | 141.7 | 25.0 | ron_kohm (limit 3) | 1.47158 | 1.4716 |
| | | | c_rbl_ff (limit 60) | 39.850 | 39.488 |
| blsw_ron, ss_cold | 127.5 | 27.2 | ron_kohm | 2.37702 | 2.3770 |
| | | | c_rbl_ff | 38.492 | 38.103 |
| blsw_ron, fs_hot | 142.9 | 35.0 | ron_kohm | 1.36292 | 1.3629 |
| | | | c_rbl_ff | 40.137 | 39.785 |
| blsw_ron, ff_hot | 138.3 | 31.1 | ron_kohm | 1.21086 | 1.2109 |
| | | | c_rbl_ff | 40.038 | 39.690 |
| blsw_ron, sf_cold | 145.5 | 30.5 | ron_kohm | 1.88289 | 1.8829 |
| | | | c_rbl_ff | 37.851 | 37.493 |
| blsw_ron_cross, ss_cold | 143.6 | 26.5 | ron_kohm (limit 3) | 2.46452 | 2.4645 |
| | | | ron_max_kohm | 2.89253 | 2.8925 |
| lvlshift, tt | 108.1 | 22.0 | flip_ns (limit 20) | 3.2006 | 3.2066 |
| | | | static_na (limit 10) | 0.42137 | 0.42126 |
| lvlshift, ss_cold | 111.5 | 21.0 | flip_ns | 5.0995 | 5.1046 |
| | | | static_na | 0.30169 | 0.30196 |
| lvlshift, ff_hot | 114.1 | 23.7 | flip_ns | 2.3440 | 2.3501 |
| | | | static_na | 1.19354 | 1.1935 |
| lvlshift, sf_cold | 108.4 | 21.7 | flip_ns | 4.6053 | 4.6097 |
| | | | static_na | 0.27223 | 0.27282 |
| lvlshift, fs_hot | 108.2 | 23.7 | flip_ns | 2.7219 | 2.7290 |
| | | | static_na | 0.64176 | 0.64175 |
| lvlshift_cross, ss_cold | 104.1 | 22.4 | flip_ns (limit 20) | 4.6156 | 4.6216 |
| | | | static_na | 0.46762 | 0.46758 |
| cell, tt | 171.7 | 24.8 | read_flip, write0_ok, write1_ok | 0, 1, 1 | 0, 1, 1 |
| | | | i_read_ua | 144.360 | 144.36 |
| | | | c_bl_ff | 18.157 | 18.147 |
| cell, sf_cold | 157.1 | 24.3 | read_flip, write0_ok, write1_ok | 0, 1, 1 | 0, 1, 1 |
| | | | i_read_ua | 143.674 | 143.67 |
| | | | c_bl_ff | 17.394 | 17.384 |
| cell, ss_cold | 143.0 | 29.1 | read_flip, write0_ok, write1_ok | 0, 1, 1 | 0, 1, 1 |
| | | | i_read_ua, c_bl_ff | 92.857, 18.672 | 92.857, 18.660 |
| cell, ff_hot | 159.7 | 27.4 | read_flip, write0_ok, write1_ok | 0, 1, 1 | 0, 1, 1 |
| | | | i_read_ua, c_bl_ff | 195.678, 17.632 | 195.68, 17.690 |
| cell, fs_hot | 123.1 | 28.2 | read_flip, write0_ok, write1_ok | 0, 1, 1 | 0, 1, 1 |
| | | | i_read_ua, c_bl_ff | 135.753, 18.879 | 135.75, 18.866 |
| supply_seq, ss_cold | 188.2 | 20.6 | en_h_max_v (limit 0.3) | 0.193063 | 0.19306 |
| | | | i_bl_max_na (limit 5) | 0.508429 | 0.50814 |
| supply_seq, ff_hot | 212.1 | 24.3 | en_h_max_v | 0.116660 | 0.116657 |
| | | | i_bl_max_na | 0.652699 | 0.652332 |

- The flip times and the static currents moved by at most 0.3%. The on-resistances did not move in the fifth digit, and the switch's load moved by -0.9% to -1.1%.
- The writes at sf_cold, where the access device is weakest against the pull-up, end at the rail with either step, so the cell's rows do not move. The read currents moved by less than 0.01%, and the bitline capacitance by at most 0.4%.
- Every deck of these five benches now takes 20 to 35 s of CPU, against 104 to 212 s, the spread after being that of a loaded machine (the switch deck at tt took 25.0 s and 32.8 s in two runs). Their eighteen runs take about 8 CPU minutes, against 44.

## Calibrate: settled sweep, shorter schedule and the trapezoidal rule

Three changes took the calibrate bench at tt from 17.1 to 9.2 CPU minutes, and at ff_hot from 13.0 to 6.4.

### Run B starts settled

Run B enabled the ring at 20 ns and waited 1.2 us for the bias mirror before its first code. It now sets ro_en, busy, the row and the first code before the operating point, so the mirror's gate line starts at its settled value, and the sweep starts at 100 ns. We ran the run B deck of the clean-clone run of 3c9f7cb at tt by hand (`ngspice -b` with signoff's start-up file), code 10 held for 1.5 us:

| Ring at code 10 (MHz), window from | 0 ns | 200 ns | 400 ns | 600 ns | 800 ns | 1200 ns |
|---|---|---|---|---|---|---|
| enabled at 20 ns (as before) | | 99.06 | 99.27 | 99.46 | 99.50 | 99.51 |
| enabled in the operating point | 99.50 | 99.50 | 99.49 | 99.50 | 99.50 | 99.47 |

The ring starts at once from the operating point and holds its frequency within 0.04% from the first window.

### Run A stops sooner

The calibration ends 3.96 us after its start and the readback 2.03 us after its own at every corner, since both count clock cycles, and the step limit holds while the ring is idle. Run A now reads the calibration at 5.05 us (was 5.7), moves the row and recal pins at 5.1 us (5.8), starts the readback at 5.2 us (6.01) and reads it at 7.3 us (8.15), so it stops at 7.35 us in place of 8.2. Run L stops at 5.1 us in place of 5.75.

With both changes, at 10d2c93, `signoff sim signoff/readringmonitor.toml calibrate --corner tt -j 1` gave the same codes, counts and trial frequencies as the clean-clone run, and run B's table within 0.02% of it (code 2 at 75.468 MHz against 75.455, code 16 at 112.469 against 112.465). Run A took 350 s (412.6 before), run L 233 s (265.7) and run B 234 s over 3.1 us (348.2 s over 4.2 us).

Shorter steps of run B were tried and not kept. With 150 ns steps (50 ns to settle, 100 ns measured) run B took 175 s in place of 234 s, but its table moved by up to -0.39% (code 16, entered two codes up from 14), so the codes are still settling after 50 ns.

### The trapezoidal rule

Run A's ring error is set by its step limit, since a longer step both saves CPU and speeds the ring. We ran run A's deck of the clean-clone run at tt by hand to 3.2 us and took the divider frequency in the first two trial windows (codes 16 and 8). Half of run B's table gives 56.23 and 46.99 MHz for them at gear and reltol 1e-4.

| Run A to 3.2 us | CPU (s) | Code 16 (MHz) | Code 8 (MHz) |
|---|---|---|---|
| gear, 0.1 ns (as before) | 114.1 | 56.862 | 47.303 |
| gear, 0.2 ns | 81.2 | 57.710 | 47.821 |
| trapezoidal, 0.1 ns | 97.3 | 56.437 | 46.979 |
| trapezoidal, 0.15 ns | 76.3 | 56.514 | 47.052 |
| trapezoidal, 0.2 ns | 59.8 | 57.201 | 47.517 |

We also ran the quiet ring of run B at code 10 from the settled start:

| Run B, code 10 | Ring (MHz) | CPU for 1.5 us (s) |
|---|---|---|
| gear, reltol 1e-4 (as before) | 99.50 | 118.0 |
| trapezoidal, reltol 1e-4 | 99.32 | 73.3 |
| gear, reltol 1e-5 | 99.34 | not kept (0.4 us only) |
| trapezoidal, reltol 1e-5 | 99.31 | not kept (0.4 us only) |

- At reltol 1e-4 gear leaves the quiet ring 0.17% fast, and the trapezoidal rule 0.02%, for 38% less CPU. Run B now uses the trapezoidal rule.
- Run A at 0.15 ns with the trapezoidal rule is 0.5% and 0.1% above that table of run B, against 1.1% and 0.7% before, for two thirds of the CPU. Runs A and L now use it, with KLU and `xtrtol=7` as before.

### Figures at 03ed7b7

`signoff sim signoff/readringmonitor.toml calibrate --corner C -j 1`, one corner at a time, with all three changes:

| Corner | CPU before (s) | CPU after (s) | code, code_model before | after | code_error before | after | pattern_errors | smallest replay margin (%) before, after |
|---|---|---|---|---|---|---|---|---|
| tt | 1026.5 (A 412.6, B 348.2, L 265.7) | 549.5 (A 219.5, B 179.2, L 150.9) | 10, 10 | 11, 11 | 0 | 0 | 0, 0 | 1.280, 0.054 |
| tt, low target | | | 3, 3 | 2, 2 | 0 | 0 | | |
| ss_cold | 677.7 | 474.1 (A 211.9, B 262.2) | 17, 17 | 18, 18 | 0 | 0 | 0, 0 | 0.201, 0.775 |
| ff_hot | 777.4 | 386.7 (A 252.6, B 134.1) | 8, 8 | 7, 7 | 0 | 0 | 0, 0 | 0.002, 0.733 |
| fs_hot | 726.8 | 388.8 (A 221.5, B 167.2) | 6, 6 | 6, 7 | 0 | 1 | 0, 0 | 0.158, 0.008 |
| sf_cold | 699.4 | 457.9 (A 300.0, B 157.9) | 18, 18 | 18, 18 | 0 | 0 | 0, 0 | 0.966, 0.953 |

- Run B's table moved by -0.08% to -0.32%, and run A's trial frequencies by -0.14% to -0.87%. Run A now lies -0.42% to +1.28% from run B's table at the same code, against +0.05% to +1.71% before (ff_hot, code 16).
- The divider's phase at each window opening moved with the frequencies, and the search took other paths (at ff_hot 16, 8, 4, 6, 7 in place of 16, 8, 12, 10, 9).
- At fs_hot the last trial window at code 7 sits 0.008% from a count boundary. Run A, 0.2% above run B at that code, counted 17 and kept code 6, and the replay on run B counted 16 and chose 7. code_error is 1 there, at its limit of 1 and met. The clean-clone run had such a tie at ff_hot (0.002%), which fell the same way on both sides.
- Run B swept 17 codes at ss_cold in place of 10, since run A's trials there left a wider reach, so its run B took 262 s.
- The counts of the pattern rows stayed 16 and 25 to 32 on row 3, and 16 or 17 on row 9.

### Pool

The calibrate bench now runs one ngspice process at a time (`POOL = 1` in `benches/calibrate.py`), where it ran two. Signoff already runs the five corners side by side, so a pool of two could put ten processes of this bench alone on the 8 cores. Run B now starts after run A ends, not during its readback, and the chain at tt is runs A, L and B one after the other, about 9 CPU minutes. The pool cannot move a figure, since each run is its own process and run B waits for run A's calibration record in either case.

## Readout with the trapezoidal rule

`benches/readout.sp` now runs with the trapezoidal rule at a 0.15 ns step, as run A of the calibrate bench does. At f1dcae1, `signoff sim signoff/readringmonitor.toml readout --corner tt -j 1` gave:

| Figure | Clean-clone run of 3c9f7cb | f1dcae1 |
|---|---|---|
| CPU of the run (s) | 642.1 | 426.4 |
| code | 10 | 10 |
| count_off | 64 | 64 |
| count_on | 124 | 123 |
| count_error_pct (limit 5) | 0 | 0 |
| done_us (limit 12) | 9.71853 | 9.71853 |
| sensitivity | 0.48387 | 0.47968 |

The readout bench has this one run, at 7.1 CPU minutes in place of 10.7, and it remains the longest single ngspice run among the benches of these sections.

## Wordline driver

`benches/wldrv.sp` ran 40 ns at a 2 ps step and now runs at 5 ps, which still puts about 15 points on the 10 to 90% rise of the wordline. At 62136e6, `signoff sim signoff/readringmonitor.toml wldrv --corner C -j 1` gave:

| Corner | CPU before (s) | CPU after (s) | wl_rise_ps (limit 150), before, after | wl_unsel_mv (limit 50), before, after |
|---|---|---|---|---|
| tt | 26.6 | 14.6 | 75.75, 75.82 | 0.00079, 0.00072 |
| ss_cold | 31.2 | 13.2 | 108.36, 108.46 | 0.00039, 0.00039 |
| fs_hot | 30.8 | 13.0 | 69.12, 69.24 | 0.0146, 0.0197 |

The rise moved by 0.1%. The highest unselected wordline is a few microvolts of coupling, whose peak depends on the step, and stays four decades under its limit. ff_hot and sf_cold were not run.

## Estimate for the calibrate, readout and block benches

From the runs above, every corner of each bench run once except where the table says otherwise:

| Bench | Runs | CPU before (min) | CPU after (min) | Target (min) | Longest run after (min) |
|---|---|---|---|---|---|
| calibrate | 11 | 65.1 | 37.6 | 40 | 5.0 (run A, sf_cold) |
| blsw_ron and blsw_ron_cross | 6 | 14.0 | 3.1 | 6 | 0.6 |
| lvlshift and lvlshift_cross | 6 | 10.9 | 2.2 | 6 | 0.4 |
| cell | 5 | 12.6 | 2.2 | 6 | 0.5 |
| supply_seq | 2 | 6.7 | 0.7 | 4 | 0.4 |
| readout | 1 | 10.7 | 7.1 | | 7.1 |
| wldrv | 5 | 2.4 | 1.1, ff_hot and sf_cold taken at 13.6 s | | 0.2 |
| all of the above | 36 | 122.4 | 54.0 | | 7.1 |

- These benches take about 68 CPU minutes less than in the clean-clone run. The sense, leakage and mirror decks (1.3 CPU minutes) were not changed.
- The calibrate bench's run A at sf_cold took 300 s against 212 to 253 s at the other corners, on the loaded machine, so its CPU may read lower in a CI run.
