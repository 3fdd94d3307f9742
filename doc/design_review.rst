Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults that they could
show. A second reading of the plan added four cases (S1 to S4). Each line gives
the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Figures are those of the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With a 200 MHz target the 5-bit leg code saturated at ss_cold and left
       a 6% step at ff_hot, so the count error failed at both ends.
     - high
     - 100 MHz target behind a divide by 2, a base leg of 12 units under the
       5-bit array, and the nearest of two neighbouring counts kept.
     - ``trim`` prints the code, leg units and code step at every corner:
       codes 5 (fs_hot) to 23 (ss_cold), steps of 1.1 to 3.6% on the
       extracted core (``trim`` at the five corners without samples, commit
       "rbl MIM at 4 um for power margin on the extracted core"). The model
       bench replays the default-window calibration on its fitted ring with
       Q moved by 25% either way at every corner and prints the code and
       count error of each (``code_q_low``, ``count_error_q_low_pct`` and
       the ``high`` pair); they are reported, not held as a row. In the
       clean-clone CI run of commit 5f66518 the count error stays at
       1.56% or less at every corner either way, with codes from 1 (fs_hot,
       Q 25% low) to 23 (sf_cold, Q 25% high), so fs_hot has one code left
       below it in that case.
   * - DR2
     - A standard PMOS sensing inverter trips 1.0 to 1.2 V below VDD, which
       triples the bitline swing and its power.
     - high
     - The sensing PMOS is ``pfet_01v8_lvt`` against a long NMOS.
     - ``sense_dc`` and ``sense_tran`` at the five corners, both held to 0.2
       to 0.8 V as rows. The drawn sense trips 0.45 (ff_hot) to 0.63 V
       (ss_cold) below VDD, DC, in its own configuration.
   * - DR3
     - Switches sized for 1 kOhm with their PMOS body on vddh load rbl with
       several hundred fF.
     - high
     - R_on judged at VDD - 0.2 V under 3 kOhm and rbl held to 130 fF. The
       PMOS bodies sit in their own wells, tied to the higher of vdd and the
       bitline (see DR4). The switches are 0.6 um long and add 34 fF
       (schematic) and 40 fF (extracted) to rbl at tt (see RV6).
     - ``blsw_ron`` at tt and ss_cold, ``blsw_ron_cross`` at the switch
       crossing, and Q from ``trim``.
   * - DR4
     - With vddh absent or vdd absent the switches could connect the monitor
       to the host column.
     - high
     - PMOS gates from vmax, en_h held low from the vdd side, and a weak
       stack that wakes the level shifter with en_h low. The supply-sequencing
       bench found that a well on vdd is forward-biased by a host holding bl
       high while vdd is off (40 to 80 uA), so each switch PMOS well is tied to
       the higher of vdd and its bitline. A third device holds that well at vdd
       while the switch is on, because a floating well drifted and slowed
       the ring by 1% at ss_cold. With both supplies off the channel
       can still conduct, so one of them must be up while the host column is
       active.
     - ``supply_seq`` at ff_hot and ss_cold: en_h stays below 0.12 V and
       the settled current into bl below 1.6 nA.
   * - DR5
     - The leg mirror had not settled when the first window opened, so the
       MSB could be kept wrongly.
     - high
     - 24-cycle wait after busy, legs switched in their drains, and ibias
       driven in every bench from a source switched by busy.
     - ``mirror_start`` times the code-16 leg current to 1%: 591 ns at
       ss_cold and 571 ns at ff_hot, against 960 ns.
       The calibrate bench runs a second calibration at tt to target 96,
       which must clear the MSB, held as the row
       ``calibration_code_msb_cleared``.
   * - DR6
     - At window = 0 one count spans several codes, so a replay at random
       phase can differ from the run by more than one code.
     - high
     - The model's choice replays the search over the run's own window edges
       and divider phase, on a frequency table swept in a separate run beside
       the same released host drivers at reltol 1e-4 (note "Integration
       tolerance of the free-running ring").
     - ``tests/test_search.py`` (one edge shift changes the answer) and
       ``calibrate`` at every corner.
   * - DR7
     - Corners move VDD and VDDH together and hide the switch and level
       shifter crossings.
     - medium
     - rrm_blsw sized at VDD 1.98 V with VDDH 2.97 V, rrm_lvlshift at VDD
       1.62 V with VDDH 3.63 V.
     - ``blsw_ron_cross`` (2.49 kOhm) and ``lvlshift_cross`` (3.0 ns), kept
       as rows at ss_cold because the switch crossing binds. Every block's
       shortest bench and one trim were run at eight crossings (the report
       "Crossings of the specification's ranges").
   * - DR8
     - The whole CI run with its faults came to 210 to 280 CPU minutes.
     - medium
     - Faults aim at short benches, each trim search is one ngspice process,
       and the 100 MHz target halves the deasserted periods.
     - Run times of every bench of one whole run, in the report "Run times
       of one signoff run" (generated by ``tools/run_times.py``). The
       clean-clone run of commit 3cc8dbb took 34 minutes on 8 cores and 222
       CPU minutes, over the 160-minute budget.
   * - S1
     - The counter is closed at 7 ns, while asserted windows clock it faster
       than the deasserted target.
     - high
     - The counter's upper bits ripple from bit 0, so they run at half the
       divider rate. The flow constrains div_clk at 9.9 ns, the divider
       rate of the fastest asserted RO of the trim bench (182.9 MHz at
       ff_hot, clean-clone CI run of commit 0174821) plus 10%, and gives
       the upper bits a clock of their own once the tree is built.
     - ``flow`` (``flow/run_flow.py``) at the slow and fast corners with a
       5% derate: 0 violations, 7.99 ns setup and 0.20 ns hold slack in its
       first run (``signoff sim ... flow``, before the start fix of the note
       "Start in the last cycles of a run"); the rows gate CI.
   * - S2
     - A cell current far above the leg current saturates the sensitivity,
       so R squared against read current cannot reach 0.85.
     - high
     - The first circuit lowered the cell current to 11 uA with long access
       devices, which left the cell's spread under 1% (R squared 0.25). That
       cell was replaced by a logic-rule cell at 146 uA (see RV1 and RV3).
     - ``mismatch`` at tt, 20 seeds. The row is pending after three attempts
       on the new cell.
   * - S3
     - With the trip anywhere from 0.2 to 0.8 V below VDD, the leg current
       span could reach 5.9 to 1, beyond the array.
     - high
     - None needed. The drawn sensing inverter trips 0.45 to 0.63 V below
       VDD (DC) at tt, ss_cold and ff_hot, and the calibrated codes span 5 to
       23 of 0 to 31.
     - ``sense_dc``, ``sense_tran`` and ``trim`` at every corner.
   * - S4
     - A calibration checked against a replay of its own frequencies hides
       errors that act on both, such as an unsettled mirror.
     - medium
     - The model's choice replays the search on a settled frequency table
       from a separate transistor run at the same corner, taking only window
       timing and divider phase from the calibration run. The replay found a
       3-code miss at ss_cold, traced to the floating switch well (see DR4).
     - ``calibrate`` at every corner.

The first circuit was then reviewed as netlists, waveforms and one whole run
(RV1 to RV9). The figures in this part come from the runs named in each line.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The column cell had 0.42/5 um access devices. Its read current spread
       by 0.7% and showed no read disturb, so R squared was 0.25 and a VCELL
       sweep had no critical voltage to find.
     - high
     - A logic-rule cell (access 0.42/0.15, pull-down 0.84/0.15, pull-up
       0.42/0.15) reading 146 uA at tt with a 7.7% spread, and the ring
       re-centred on it (note "Logic-rule cell and its read current").
     - ``cell`` at every corner (read hold, both writes, the read current at
       VCELL 1.8 down to 0.7 V), ``mismatch`` at tt (146.2 uA, 7.7% over
       20 seeds).
   * - RV2
     - The bitline power was undercounted, so the revised point missed
       150 uW.
     - high
     - The legs stay on through the precharge, because switching them off
       cost 57 uW more than it saved (note "Legs kept on during the
       precharge"). The wordline is held off for the whole precharge, the
       enable reaches the selected row alone, the divider is a single-phase
       toggle and the precharge end is timed from the leg bias, which
       lengthens T_loop to about 5 ns (note "Active power with the
       logic-rule cell").
     - ``power`` at tt: 141.2 uW at code 14 on the extracted core with the
       latched precharge and the per-row wordline buffer (clean-clone CI run
       of commit 8f476f4). The power bench probes each block's supplies and
       prints its share: drive 65.8, sense 22.6, restore 19.2, wordline
       driver 18.2, divider 4.6 and host bias 10.8 uW. The pass-gate enable
       had put the wordline rise at 231 ps; the per-row buffer brings it to
       69 ps at tt and 99 ps at ss_cold (note "Wordline rise through the
       pass-gate enable").
   * - RV3
     - The R squared budget used the wrong cell spread and a leg spread
       that the units cannot reach, and left out the wordline start.
     - high
     - The measured spreads were put into the plan's equation before each
       mismatch run: leg current 0.31%, trip 0.46% after the sensing pair was
       enlarged, and a precharge timer spread of 100 ps that the first
       bias-timed design left, then 22 ps.
     - ``mismatch`` at tt. R squared stays unmet after four recorded
       attempts (0.72, 0.33, 0.05, then 0.657 with the latched precharge in
       the clean-clone CI run of commit 0174821), because the power limit
       keeps the asserted discharge short against T_loop (notes "R squared
       of sensitivity against read current" and "Loop time that followed
       the discharge"). The same latch reached 0.907 with six timer units
       and a 4 um MIM, at about 185 uW.
   * - RV4
     - A trip anywhere from 0.2 to 0.8 V below VDD could need more leg
       current span than the array has.
     - medium
     - The base leg and unit were kept, and the precharge timer follows the
       bias rather than the corner, so the slow corners do not run out of
       codes. An earlier long-channel timer made ss_cold and sf_cold stop at
       code 31.
     - ``trim`` at the five corners prints the calibrated code, at least 3
       codes inside the array at the extreme corners, and ``sense_dc`` the
       droop at each corner.
   * - RV5
     - Counting RO edges instead of div_clk edges gains nothing.
     - medium
     - The fallback was removed from the plan.
     - None needed.
   * - RV6
     - At 1 um length the switch added 80 to 89 fF to rbl against its 60 fF
       budget.
     - medium
     - 0.6 um switches (3 um NMOS, 9 um PMOS a gate, drawn as two fingers)
       (note "Switch length").
     - ``blsw_ron`` (34 fF schematic, 40 fF extracted at tt; 2.38 kOhm at
       ss_cold), ``blsw_ron_cross`` (2.46 kOhm), ``leakage`` at ff_hot on
       the extracted switch (0.10 nA).
   * - RV7
     - The worst-value picks in the ngspice control blocks had no test.
     - medium
     - The picks share one include (``benches/worst.inc``), and every pick,
       also those left in their decks, is tested on known unequal values in
       every position, with signs, in ``tests/test_picks.py``.
     - ``pytest`` in CI.
   * - RV8
     - The whole CI run used 204 CPU minutes, the calibrate bench alone 97.
     - medium
     - The calibrate bench's settled table sweeps only the codes that the
       replay can reach, with two lead-in codes each (note "Calibrate
       sweep"), and the low-target case shares it. The reach allows the
       table 2.5% from the calibration run's own trial frequencies, since
       1% let the replay ask for a code that was not swept at ff_hot (note
       "CPU time of the benches", section "Calibrate: reach tolerance").
     - The run-time report of the clean-clone CI run of commit 5f66518:
       the calibrate bench takes 39.6 CPU minutes in 11 runs (report "Run
       times of one signoff run").
   * - RV9
     - The plan called the en_h hold-down a vdd-domain device.
     - wording
     - The circuit uses a g5v0d10v5 NMOS gated from the vdd domain.
     - ``supply_seq`` at ss_cold and ff_hot.

The revision after the model and the drawn core (RV10 to RV14) was reviewed
the same way. The figures come from the runs named in each line.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV10
     - A predicted R squared of 0.88 breaks the margin rule of a 20-seed
       set, and the spread budgets were stale at the as-built loop time.
     - high
     - The mismatch bench prints the loop time and wordline start spreads,
       and ``model/budget.py`` gives the predicted R squared from the
       spreads. The freed power went to the precharge timer (six units,
       twice the inverter's gate area), which cut the loop spread from 45 to
       35 ps. No point within 150 uW predicted 0.92 (note "R squared of
       sensitivity against read current").
       A later timer that trips on one wide PMOS cut the loop spread to
       31 ps but left the spread of S where it was, because the loop time
       moves f_off and f_on together, so it was reverted.
     - ``mismatch`` at tt: 0.748 at 133.15 uW and 0.805 at 137.80 uW
       (commit ea49dd5 without and with the timer's commit 48955b1), 0.804
       at 143.90 uW with the reverted timer (clean-clone CI run of
       70ef783), and 0.809 at 139.20 uW for the design as it stands
       (clean-clone CI run of 5f66518). The row stays pending with its
       curve. ``wordline_start_spread`` holds the start at 3.9 ps.
   * - RV11
     - The logic's power was left out of a budget that is nearly spent.
     - high
     - The flow bench simulates the routed logic and reads its activity
       into the power report; the logic has rows of its own, and the
       datasheet gives the analog figure, the logic's and their sum.
     - ``flow``: 42.36 uW over the asserted window at d769539, which meets
       the project row of 60 uW and is 2.4 uW above the budget of 40 uW
       (note "Logic power").
   * - RV12
     - With clk running, idle costs microamps.
     - high
     - Clock gates while busy is low, and a rule of the clk pin: the host
       may stop clk while busy is low and runs it from 3 cycles before
       start until done.
     - ``flow``: 3.76 uW idle with clk running and 5.09 nW with clk
       stopped at d769539. The planted case with the gate's enable tied on
       reads 8.85 uW idle on a patched copy of e0b420b and is caught by
       ``logic_idle_clock_power``.
   * - RV13
     - Gating the clock naively breaks the start, the start flag and the
       trial codes.
     - high
     - The start synchroniser stays on the free clock, the run gate opens
       on busy or a start seen, which is held clear while busy. The search
       registers have a gate of their own whose enable is their load
       condition (a start seen or the end of a window), so they are never
       stopped on a cycle where they load. That reads the plan's "never
       gated off while busy" as "never gated off when they load", which saves
       56 uW over the asserted window. The same reading puts the sequencer
       and handshake on a step gate and the upper timer bits on a gate of
       their own, so only the two low timer bits take every cycle of a run.
     - ``logic``: 26 cases, 519 checks, no failure, among them a start after
       2000 idle cycles, a start 3 cycles after clk restarts, a start during
       the search and host writes to two rows; the reset test; readout at
       tt through d_cosim.
   * - RV14
     - The CPU budget did not add up.
     - medium
     - Every deck prints its simulated and CPU time, and the run-time report
       gives both with the wall time per bench, corner and sub-run. The
       readout, trim, calibrate and model decks run with KLU, the readout
       and calibrate logic runs restore trtol, and the model's table and
       the calibrate sweep are shorter (note "CPU time of the benches").
       The ring, calibrate table and mismatch decks start from a settled
       bias with shorter windows, the block decks take longer steps, and
       the swapped-code-bits fault is caught by a DC test of the drive as
       rrm_top wires it instead of the model bench's rerun.
     - The clean-clone CI run of commit 5f66518: 26.2 minutes on 8 cores,
       143.4 CPU minutes for the rows, 4.9 minutes for the faults' reruns
       and 6.3 CPU minutes for the longest run, the readout (report "Run
       times of one signoff run", note "CPU time of the benches").

