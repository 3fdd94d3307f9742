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

At sf_cold (the files of 7f14a2a, the ring deck through 403fe78's search) sensitivity_error went from 0.0021 to 0.0018 and sensitivity_0v9 from 0.3333 to 0.3307, with model_code 16 and trim_code 17 as before, and the ring deck took 290.8 s against 538.1 s. At fs_hot (the ring deck through 27a9f8a's search, which differs from 403fe78's in its comments and the order of two lines) sensitivity_error went from 0.0001 to 0.0002 and sensitivity_0v9 from 0.4401 to 0.4467, with codes 5 and 5 as before, in 271.2 s against 594.0 s.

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

The calibrate bench now runs one ngspice process at a time, where it ran two. After the clean-clone run of 5f66518 the pool itself, the marker file and the polling that let run B start during run A's readback were taken out of `benches/calibrate.py`, and the runs are called one after another. Signoff already runs the five corners side by side, so a pool of two could put ten processes of this bench alone on the 8 cores. Run B now starts after run A ends, not during its readback, and the chain at tt is runs A, L and B one after the other, about 9 CPU minutes. The pool cannot move a figure, since each run is its own process and run B waits for run A's calibration record in either case.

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

## Ring benches from a settled bias

The trim, power, model and mismatch decks used to enable the ring at 20 ns and wait until 1.2 us for the mirror's gate line, which the mirror_settle row already covers and the calibrate and readout benches run through the logic. They now set ro_en, busy (and, in the mismatch deck, the code) before the transient, so the operating point holds the gate line at its settled value. The ring runs from t = 0.

We checked the start in a scratch copy of the trim deck at f0ee961, with the old 300 ns windows but the first at 100 ns, at tt, which wrote clk_ro and the kick's nodes to a file (`signoff sim signoff/readringmonitor.toml trim --corner tt --samples 0`):

- The operating point has ibias at 0.982 V, the kick latch's done and kickb at vdd, so the kick and the detector's load are off, as after a normal start. ngspice needs gmin stepping for it and then repeats the stale "Too many iterations without convergence" at the first stop, which does not stop the run.
- clk_ro rises first at 1.5 ns, and the periods at code 0 stay within 0.1% of one another from the first.
- Each window's frequency against the run before the change (clean-clone run of 3c9f7cb) differs by at most 0.03%:

| Window (code at tt) | 16 | 8 | 12 | 10 | 9 | 9 | 10 | 10 asserted |
|---|---|---|---|---|---|---|---|---|
| 1.2 us start (MHz) | 113.543 | 94.718 | 105.032 | 100.115 | 97.652 | 97.682 | 100.069 | 192.363 |
| start from the operating point (MHz) | 113.511 | 94.730 | 105.025 | 100.114 | 97.652 | 97.679 | 100.080 | 192.363 |

After a code step the period settles with the gate line, about 100 ns of time constant. From the same run, the ten-period frequency measured after a shorter settle differs from the one after 100 ns by:

| Settle after the step (ns) | 40 | 60 | 80 | 100 |
|---|---|---|---|---|
| largest change over the eight windows | -0.26% | -0.17% | -0.08% | 0 |
| change in the window of f_off | -0.10% | -0.06% | -0.03% | 0 |
| change in the asserted window | -0.03% | -0.02% | -0.01% | 0 |

The change falls mostly on windows after a large step (the search's first two), where a search decision only moves when the ring lies within 0.2% of the target. Six periods in place of ten moved the figures by about 0.1% more and were not taken.

The search (`benches/trim_search.inc`) now waits 60 ns after each step, measures ten periods and steps every 200 ns from 100 ns. The slowest trial of a search that ends near 100 MHz is the code 8 that follows a code 16 just above target, 84.4 MHz at ss_cold, whose tenth period ends 182 ns into its window (the asserted window there ends its measure at 124 ns of 180). The asserted window's length is set by the deck. A window whose eleventh edge is missing used to pass a zero frequency to the search. It now prints an error and ends ngspice with exit 1, so signoff reports the row as not measured and a command bench fails. We checked that by a run with 100 ns windows at tt, which stopped at the first window.

## Trim from a settled bias

`benches/trim.sp` simulates 1.68 us in place of 3.6 us (180 ns asserted window) and saves clk_ro alone. After: commit 403fe78, `signoff sim signoff/readringmonitor.toml trim --corner tt,ss_cold --samples 0 -j 2`. Before: the clean-clone run of 3c9f7cb.

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| CPU of the run (s) | 286.0 | 155.2 | 263.4 | 138.5 |
| code | 10 | 10 | 16 | 16 |
| f_off_mhz | 100.069 | 99.994 | 100.237 | 100.039 |
| f_on_mhz | 192.363 | 192.315 | 157.911 | 157.813 |
| sensitivity (limit 0.15) | 0.47979 | 0.48005 | 0.36523 | 0.36609 |
| code_step_pct (limit 7) | 2.4909 | 2.4134 | 1.1590 | 1.4080 |

At ss_cold the code step is taken between code 16, measured in the search's first window, and code 15, measured in its sixth. The first window follows the step from code 0. With the shorter settle its code 16 reads 0.22% faster and the sixth window's code 15 0.02% slower, so the step grew by 0.25 points. Both rows keep their margins.

At the other three corners (`signoff sim signoff/readringmonitor.toml trim --corner ff_hot,sf_cold,fs_hot --samples 0 -j 1`, the files of 403fe78) the search chose the same codes as before:

| Corner | code | CPU before, after (s) | sensitivity before, after | code_step_pct before, after |
|---|---|---|---|---|
| ff_hot | 7 | 299.0, 131.2 | 0.49521, 0.49533 | 3.3029, 3.3708 |
| sf_cold | 17 | 288.3, 164.6 | 0.38349, 0.38324 | 1.6426, 1.6564 |
| fs_hot | 5 | 291.7, 170.6 | 0.50029, 0.50035 | 3.5688, 3.5636 |

Over the five corners the latest tenth edge came 182 ns into its 200 ns window (ss_cold, code 8) and 127 ns into the 180 ns asserted window (sf_cold).

Two crossings outside CI, where the slow NMOS meets 1.62 V (`signoff sim crossings/crossings.toml trim --corner ss_hot,ss_rc_low --samples 0 -j 2`, at 2fabc1d), completed their searches. At ss_hot the latest tenth edge came at 172 ns, with code 10, sensitivity 0.3986 and code_step_pct 2.219 in 131 s of CPU. At ss_rc_low it came at 179 ns, with code 14, sensitivity 0.3746 and code_step_pct 2.116 in 133 s. Their runs before the change were not repeated.

The ten mismatch samples at tt (`signoff sim signoff/readringmonitor.toml trim --corner tt -j 1`, the files of 403fe78) all chose code 10 both times:

| Sample | CPU before (s) | CPU after (s) | sensitivity before | sensitivity after | code_step_pct before | code_step_pct after |
|---|---|---|---|---|---|---|
| 1 | 295.4 | 146.6 | 0.48706 | 0.48729 | 2.4707 | 2.3556 |
| 2 | 290.4 | 131.1 | 0.48573 | 0.48591 | 2.4501 | 2.3575 |
| 3 | 292.0 | 130.8 | 0.48396 | 0.48425 | 2.4760 | 2.3926 |
| 4 | 280.8 | 115.9 | 0.47930 | 0.47939 | 2.4745 | 2.3904 |
| 5 | 291.3 | 112.7 | 0.47411 | 0.47406 | 2.6099 | 2.6174 |
| 6 | 300.3 | 117.0 | 0.48219 | 0.48232 | 2.4850 | 2.3882 |
| 7 | 294.7 | 120.0 | 0.47183 | 0.47187 | 2.5641 | 2.5688 |
| 8 | 295.3 | 130.9 | 0.48043 | 0.48068 | 2.4798 | 2.3920 |
| 9 | 294.8 | 153.7 | 0.48569 | 0.48492 | 2.4224 | 2.6374 |
| 10 | 287.4 | 120.5 | 0.48203 | 0.48220 | 2.4816 | 2.3886 |

The sensitivity_mismatch row's worst sample is still sample 7, at 0.47187 against 0.47183. Sample 9's code 10 read 100.018 MHz before and 99.926 MHz after, on either side of the target, so its search went through code 11 in place of 9 and took the code step above code 10 rather than below it. Its f_off moved from 99.975 to 100.135 MHz. The eleven runs took 130 s of CPU on average, with the same deck varying from 113 to 154 s on the shared machine.

## Mismatch from a settled bias

Each seed's deck (`benches/mismatch.py`) now starts at the fixed code with the ring running, measures the deasserted window from 50 ns, asserts the wordline at 300 ns and measures from 350 ns, and reads the DC current from 600 ns, over the same 20 and 40 periods as before, with the same 50 ns after the wordline rises and 60 ns before the DC read. It simulates 0.7 us in place of 2.0 us, with KLU, and saves only the five signals that it measures.

We compared seeds 101 to 104 in a copy of the bench restricted to them, with two at a time (`signoff sim signoff/readringmonitor.toml mismatch --corner tt -j 1`, the files of 84b7b83 with SEEDS cut to four). Before: the clean-clone run of 3c9f7cb.

| Seed | CPU (s) | f_off (MHz) | f_on (MHz) | i_read (uA) | t_loop (ps) | t_wl0 (ps) | S |
|---|---|---|---|---|---|---|---|
| 101 before | 214.3 | 110.348 | 194.851 | 155.108 | 4378.4 | 191.60 | 0.433680 |
| 101 after | 55.6 | 110.348 | 194.862 | 155.108 | 4378.3 | 191.94 | 0.433712 |
| 102 before | 211.0 | 109.392 | 191.793 | 140.262 | 4430.2 | 191.20 | 0.429635 |
| 102 after | 55.2 | 109.397 | 191.787 | 140.262 | 4430.5 | 191.16 | 0.429591 |
| 103 before | 207.1 | 109.807 | 193.472 | 143.201 | 4373.6 | 187.80 | 0.432440 |
| 103 after | 62.3 | 109.806 | 193.487 | 143.201 | 4375.1 | 188.10 | 0.432489 |
| 104 before | 218.6 | 109.671 | 194.762 | 168.466 | 4433.4 | 188.60 | 0.436897 |
| 104 after | 58.6 | 109.660 | 194.767 | 168.467 | 4435.4 | 188.60 | 0.436968 |

The frequencies moved by at most 0.01%, S by at most 7e-5 (2% of its spread over the set), t_loop by at most 2 ps and t_wl0 by at most 0.34 ps. The whole set of 20 seeds, with two at a time, at 151245c (`signoff sim signoff/readringmonitor.toml mismatch --corner tt -j 1`):

| Figure | Before | After |
|---|---|---|
| CPU of the 20 runs (min) | 82.5 | 26.1 |
| longest run (s) | 275.1 | 91.2 |
| r_squared (limit 0.85, pending) | 0.8054 | 0.8057 |
| t_wl0_sigma_ps, wordline_start_spread (limit 5) | 3.82 | 3.91 |
| sensitivity_mean, sensitivity_sigma | 0.4317, 0.0036 | 0.4317, 0.0037 |
| i_read_mean_ua, i_read_sigma_ua | 146.214, 11.260 | 146.22, 11.26 |
| f_off_sigma_pct, f_on_sigma_pct | 0.484, 0.904 | 0.486, 0.906 |
| t_loop_mean_ns, t_loop_sigma_ps | 4.4100, 35.40 | 4.4102, 35.41 |
| t_wl0_mean_ps | 186.82 | 186.79 |

The seeds took 68 to 91 s each, more than the four alone, as the machine grew busier during the run.

## Model after the shorter search

The model's ring deck (`benches/model_ring.inc`) runs the shorter search, then its six table windows of 200 ns, each with the search's 60 ns of settling and five periods. It simulates 2.88 us in place of 5.1 us and saves clk_ro and ibias alone. The reference unit is averaged over the asserted window after its settle, 120 ns in place of 200 ns. The cell and sense decks now run after the ring deck in the same process slot.

After: the files of 7f14a2a, `signoff sim signoff/readringmonitor.toml model --corner tt -j 1` and the same at ss_cold. Before: the clean-clone run of 3c9f7cb.

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| CPU of the ring deck (s) | 537.7 | 227.2 | 477.2 | 228.4 |
| CPU of the sense deck (s) | 6.3 | 6.6 | 7.7 | 6.4 |
| sensitivity_error (limit 0.03) | 0.0018 | 0.0020 | 0.0020 | 0.0027 |
| sensitivity_model | 0.4780 | 0.4780 | 0.3632 | 0.3634 |
| sensitivity_transistors | 0.4798 | 0.4801 | 0.3652 | 0.3661 |
| count_error_pct (limit 5) | 1.562 | 1.562 | 1.562 | 1.562 |
| calibration_us (limit 12) | 9.72 | 9.72 | 9.72 | 9.72 |
| model_code, trim_code | 10, 10 | 10, 10 | 16, 16 | 16, 16 |
| sensitivity_0v9 (stretch, at least 0.15 at ss_cold) | 0.4242 | 0.4286 | -0.0062 | -0.0049 |
| critical_vcell_v | none found | none found | 0.983 | 0.983 |
| t_loop_ns | 4.4922 | 4.5161 | 5.3472 | 5.3805 |
| q_fc | 72.207 | 72.083 | 77.352 | 76.987 |
| i_cell_ua | 135.10 | 150.77 | 91.70 | 94.40 |
| t_wl0_ps | 230.4 | 261.1 | 286.5 | 279.1 |
| fit_residual_pct | 0.394 | 0.336 | 0.412 | 0.444 |

The table points moved by -0.02% to -0.34% with the shorter settle (code 31 at tt from 137.525 to 137.054 MHz, the asserted code 10 from 191.755 to 191.432 MHz). The asserted fit has three points within 0.6% of each other, so it turns that into 12% of the cell's mean current and 31 ps of t_WL0 at tt. A run with 100 ns of settling in 240 ns table windows (311.5 s of CPU at tt, not kept) brought the six table windows back within 0.06% of the old ones, with the search's points as moved, and gave 121.5 uA and 170.7 ps, with sensitivity_error 0.0017 and sensitivity_0v9 0.4204. These two parameters follow any change of a few hundredths of a percent in the asserted table, and the rows do not.

At ff_hot, where model_agreement was tightest, sensitivity_error went from 0.0046 to 0.0058 (sensitivity_model 0.4907 to 0.4896, sensitivity_transistors 0.4952 to 0.4953), model_code and trim_code stayed at 7, and the ring deck took 243.6 s of CPU against 604.4 s.

The planted fault that swaps the two top code bits (`tests/faults/top_code_bits_swapped.patch`) is still caught. We applied it to a copy of the tree of 7f14a2a in `build/` and ran the model bench there at tt: model_agreement missed with 0.1165 against 0.03 (trim_code 18, model_code 12), against 0.1176 with the same codes in the clean-clone run's fault rerun, and the ring deck took 215.0 s of CPU. That rerun also missed at ss_cold (0.0547) and sf_cold (0.0764) and met at the hot corners. In the copy, `signoff sim signoff/readringmonitor.toml model --corner ss_cold,sf_cold -j 2` missed with 0.0561 and 0.0754, with the same codes as the clean-clone rerun. The hot corners were not rerun here.

We looked again at dropping the model's own search. Its six deasserted windows are the table's points near the calibrated code, and its window pair gives the transistors' S. A deck without it would need a second ngspice run at the model's code (about 0.5 us with the settled start) and four or more table windows near the code at every corner (0.8 us or more) in place of the 1.68 us of search. That saves at most 0.4 us of the 2.88 us and changes how model_agreement is measured, so the search stays.

## Power after the shorter search

`benches/power.sp` runs the shorter search with a 260 ns asserted window, so the active power is still averaged over 200 ns after the settle, and then 1 us powered down with the current averaged over its last 200 ns, as before. It simulates 2.94 us in place of 4.6 us, now with KLU. After: the files of c6fa598, `signoff sim signoff/readringmonitor.toml power --corner tt -j 1`. Before: the clean-clone run of 3c9f7cb.

| Figure at tt | Before | After |
|---|---|---|
| CPU of the run (s) | 465.2 | 160.0 |
| code | 10 | 10 |
| active_uw (limit 150) | 137.796 | 138.052 |
| f_on_mhz | 192.371 | 192.33 |
| powerdown_na (limit 50) | 12.9154 | 12.9157 |
| p_drive_uw | 62.101 | 62.402 |
| p_restore_uw | 27.858 | 27.857 |
| p_wldrv_uw | 21.256 | 21.255 |
| p_sense_uw | 10.941 | 10.934 |
| p_div_uw | 4.899 | 4.898 |
| p_lvlshift_uw | -0.033 | -0.065 |

The active power rose by 0.19%, almost all of it in the drive. Its average now starts 60 ns after the wordline rises, in place of 100 ns. The power-down split moved by under 0.01 nA in every block.

## Pools and estimate for the ring benches

- The mismatch bench runs two seeds at a time, down from four. Its twenty runs of one to one and a half CPU minutes take 10 to 15 minutes of wall time side by side with the other benches, and it adds one process, not three, to signoff's eight. Its time-out stays at 60 minutes.
- The model bench runs its ring, cell and sense decks one after another. The cell and sense decks take about 7 s, so the bench holds one core, and its reruns for the planted fault hold five cores beside the flow.
- The trim and power benches are single decks.

The CPU of our benches in a whole run, from the runs above at every corner and sample that the rows use (the mismatch bench's whole set):

| Bench | Runs | Simulated a run (us) | CPU before (min) | CPU after (min) | Longest run after (min) |
|---|---|---|---|---|---|
| trim | 5 corners + 10 samples at tt | 1.68 | 72.5 | 34 | 2.6 |
| mismatch | 20 seeds at tt | 0.7 | 82.5 | 26 | 1.5 |
| model | 5 corners x (ring, cell, sense) | 2.88 | 46.5 | 22 | 4.8 |
| power | 1 | 2.94 | 7.8 | 2.7 | 2.7 |
| all four | | | 209.3 | 84 | |

- The four benches go from 209 to about 84 CPU minutes, so the rows of the clean-clone run would come to about 208 CPU minutes with no other change, against 220.
- The model bench takes 4 to 5 CPU minutes a corner, so the planted fault's reruns at five corners take about 5 minutes of wall time on five cores.
- The before figures are those of the clean-clone run, on a quiet machine, and the after figures come from a machine shared with three other sessions, where the eleven trim runs at tt took 113 to 154 s each. The estimate is therefore on the high side.

## The planted faults' reruns

In the clean-clone CI run of commit 70ef783 the faults took from 04:31:34 to about 04:49 (`signoff run`'s fault folders). The flow's rerun for the tied clock gate took 7.5 minutes and the two logic and sense faults under a minute, but the model bench's rerun for the swapped code bits ran its five corners two at a time and took about 18 minutes, against the 10-minute budget.

That fault swaps the two top code bits at the drive's instance in rrm_top. The test `tests/test_top_drive.py` now catches it in seconds: it takes the drive's instance line from rrm_top, holds rbl at 0.9 V with the precharge off and the host's 6 uA on ibias, and steps the code pins from 0 to 31 in DC at tt. The leg current must start at 12 units and rise by one unit (0.6 uA, within 20%) a code. On a patched copy it moves by 5.39 uA from code 7 to code 8 and the test fails. The fault's entry runs that test, so the model bench is no longer rerun. The row model_agreement still misses with the patch (0.1165 at tt at 91313db), but it is not what the fault checks now.

## Calibrate: reach tolerance

The same CI run stopped the calibrate bench at ff_hot with "the replay asks for code 12, which has no frequency". Run B's table is swept only at the codes the replay can reach when the settled frequency lies within TOLERANCE of run A's trial frequency at each trial code. At ff_hot run B read 2.1% below run A at code 16, the first trial just after the start, and 1.0 to 1.3% below at the later trials (8, 4, 6, 7), so with TOLERANCE at 1% the replay took a path through code 12, which was not swept. TOLERANCE is now 2.5%. On the reverted restore (commit a2d7af6 with the change), `signoff sim signoff/readringmonitor.toml calibrate --corner ff_hot -j 1` swept 15 codes in place of 10 and gave code 7 from the logic and from the model (code_error 0, pattern 0). The wider reach costs five more 200 ns steps of run B at that corner.

## The clean-clone run of 5f66518

`bash .ci/run` in a clean clone of commit 5f66518 with an empty HOME took 26.2 minutes on 8 cores and ended with exit 0 (report "Run times of one signoff run" is generated from it). The spec check took 20.1 minutes and the faults' reruns 4.9 minutes, the flow's rerun for the tied clock gate being the longest of them.

| Budget | Limit | 3c9f7cb | 5f66518 |
|---|---|---|---|
| whole `.ci/run` (min) | 45 | 70.2 | 26.2 |
| CPU of the rows (min) | 220 | 332.9 | 143.4 |
| faults' reruns (min) | 10 | 22.2 | 4.9 |
| longest ngspice run (CPU min) | 15 | 10.7 (readout) | 6.3 (readout) |

The largest benches are now calibrate (39.6 CPU minutes in 11 runs), trim (35.7 in 15), mismatch (23.7 in 20) and model (23.7 in 15). The mismatch and calibrate benches each spanned about 13 minutes of wall time, the longest of the run, since their runs queue behind one another in their own pools.
