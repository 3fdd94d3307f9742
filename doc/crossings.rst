Crossings of the specification's ranges
=======================================

The locked corners pair slow transistors with low supply and cold, and fast
transistors with high supply and heat. The ranges also allow the crossings
below, and we ran the shortest bench of every block once at each of them, with
``trim`` as the one trim run a crossing. The configuration is
``crossings/crossings.toml`` at commit 4240da5 (circuits as at 51dd401). It has
its own corners and the project's block rows, and it is kept out of
``signoff/`` so that CI does not run it. Every figure here comes from

::

   signoff sim crossings/crossings.toml BENCH --corner ss_hot,ss_cold_hi,ff_hot_lo,ff_cold_hi,ff_rc_high,ss_rc_low,sw_cross,ls_cross --samples 0 -j 3

for BENCH in ``sense_dc``, ``blsw_ron``, ``lvlshift``, ``mirror_start``,
``cell``, ``wldrv``, ``leakage`` and ``trim``. ``mirror_start`` and ``trim``
were run a second time with ``--schematic``. No mismatch samples were run, and
the other benches (``sense_tran``, ``readout``, ``power``, ``calibrate``,
``mismatch``, ``supply_seq``) were not run at the crossings.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - VDDH (V)
     - Temperature (C)
     - Res and cap
   * - ss_hot
     - ss
     - 1.62
     - 2.97
     - 85
     - high
   * - ss_cold_hi
     - ss
     - 1.98
     - 3.63
     - 0
     - high
   * - ff_hot_lo
     - ff
     - 1.62
     - 2.97
     - 85
     - low
   * - ff_cold_hi
     - ff
     - 1.98
     - 3.63
     - 0
     - low
   * - ff_rc_high
     - ff
     - 1.98
     - 3.63
     - 85
     - high
   * - ss_rc_low
     - ss
     - 1.62
     - 2.97
     - 0
     - low
   * - sw_cross
     - ss
     - 1.98
     - 2.97
     - 0
     - high
   * - ls_cross
     - ss
     - 1.62
     - 3.63
     - 0
     - high

VDDH follows VDD and the passives follow the process as in the locked corners,
except where a crossing swaps them. ls_cross is the locked ss_cold with VDDH
raised to 3.63 V.

Netlists
--------

The drawn level shifter, bitline switch, sense and drive are extracted from
``build/layout`` (``make layout``). The other cells are schematics, so
``cell`` and ``wldrv`` run on schematics alone, and their figures do not
move with res and cap.

Note that the drawn drive does not match ``spice/rrm_drive.spice`` yet. The
schematic carries the five compensation MIMs from the gate line to the
inverted code bits (XCK0 to XCK4), and the extracted drive has only the MIM on
rbl. signoff did not refuse the layout, so the first runs of ``mirror_start``
and ``trim`` used the stale drive. Their ``--schematic`` runs put every cell,
the drive included, at its schematic, and those are the figures that count
for the drive until its layout is updated.

Block benches
-------------

Figures that miss their row are marked "missed". Every other figure meets it.

.. list-table:: Block benches
   :header-rows: 1

   * - Crossing
     - Sense trip below VDD (V)
     - Switch Ron (kOhm)
     - Switch load on rbl (fF)
     - Shifter flip (ns)
     - Shifter static (nA)
     - Mirror settle, extracted / schematic (ns)
     - Wordline rise (ps)
     - Unselected wordline (mV)
     - Bitline leakage (nA)
   * - ss_hot
     - 0.497
     - 2.41
     - 39.4
     - 5.04
     - 0.52
     - 966 / 1001, missed
     - 319, missed
     - 0.065
     - 0.023
   * - ss_cold_hi
     - 0.695
     - 1.26
     - 40.5
     - 2.96
     - 0.36
     - 854 / 886
     - 239, missed
     - 0.086
     - 0.006
   * - ff_hot_lo
     - 0.370
     - 1.78
     - 39.2
     - 3.48
     - 1.01
     - 868 / 883
     - 226, missed
     - 0.190
     - 0.090
   * - ff_cold_hi
     - 0.570
     - 0.99
     - 39.9
     - 2.21
     - 0.43
     - 768 / 782
     - 179, missed
     - 0.079
     - 0.007
   * - ff_rc_high
     - 0.442
     - 1.21
     - 40.0
     - 2.43
     - 1.19
     - 867 / 899
     - 177, missed
     - 0.224
     - 0.102
   * - ss_rc_low
     - 0.614
     - 2.38
     - 38.5
     - 4.92
     - 0.30
     - 856 / 872
     - 355, missed
     - 0.068
     - 0.005
   * - sw_cross
     - 0.695
     - 2.46
     - 40.1
     - 3.63
     - 0.05
     - 854 / 886
     - 239, missed
     - 0.086
     - 0.006
   * - ls_cross
     - 0.614
     - 1.21
     - 38.6
     - 4.62
     - 0.47
     - 856 / 888
     - 355, missed
     - 0.068
     - 0.005
   * - Row
     - 0.2 to 0.8
     - at most 3
     - at most 60
     - at most 20
     - at most 10
     - at most 960
     - at most 150
     - at most 50
     - at most 1

The cell bench met its three rows at every crossing (no flip during the read,
both host writes taken). Its DC read current at VCELL 1.8 V ran from 81 uA
(ss_hot) to 224 uA (ff_cold_hi).

Trim
----

.. list-table:: Trim at VCELL 1.8 V, extracted core with the stale drive / every cell at its schematic
   :header-rows: 1

   * - Crossing
     - Code
     - Code step (%)
     - f_off (MHz)
     - Sensitivity
   * - ss_hot
     - 16 / 13
     - 8.33, missed / 1.99
     - 96.7 / 99.9
     - 0.350 / 0.352
   * - ss_cold_hi
     - 31 / 28
     - none / 0.85
     - 96.8 / 99.8
     - 0.320 / 0.315
   * - ff_hot_lo
     - 3 / 2
     - 0.92 / 4.07
     - 100.1 / 100.9
     - 0.489 / 0.498
   * - ff_cold_hi
     - 15 / 13
     - 7.39, missed / 2.20
     - 97.4 / 99.3
     - 0.440 / 0.442
   * - ff_rc_high
     - 31 / 29
     - none / 0.23
     - 98.2 / 100.0
     - 0.254 / 0.251
   * - ss_rc_low
     - 15 / 11
     - 7.69, missed / 3.14
     - 98.1 / 99.1
     - 0.451 / 0.468
   * - sw_cross
     - 31 / 28
     - none / 0.84
     - 97.0 / 100.0
     - 0.317 / 0.310
   * - ls_cross
     - 27 / 22
     - 2.73 / 1.46
     - 98.9 / 100.4
     - 0.304 / 0.316
   * - Row
     -
     - at most 7
     - target 100
     - at least 0.15

The bench prints a code step of 0 at code 31, because there is no next code,
so "none" stands there and signoff's pass of that value means nothing.

Findings
--------

- **Wordline driver, rise time.** ``wordline_rise`` misses at every crossing,
  from 177 ps (ff_rc_high) to 355 ps (ss_rc_low and ls_cross) against 150 ps.
  This is not due to the crossings. The same bench with
  ``signoff/readringmonitor.toml`` gives 231 ps at tt, 355 ps at ss_cold and
  177 ps at ff_hot, so the row misses at the locked corners as well. The note
  on active power gives 90 ps at tt and 119 ps at ss_cold before the pass-gate
  wordline enable came in (7157e39), and we think the series resistance of
  that pass gate is the cause.
- **Drive, mirror start-up at ss_hot.** ``mirror_settle`` misses at ss_hot
  alone, by 6 ns (0.7%) on the stale extracted drive and by 41 ns (4.3%) on
  the schematic. The locked row is judged at ss_cold and ff_hot only, where
  the settling is shorter. The schematic's MIMs add to the gate line that
  ibias charges, and at slow process and 85 C the diode sits at a higher gate
  voltage, so the line takes longer to reach it. The case is kept as a row in
  the crossings configuration.
- **Trim with the stale drive.** On the extracted drive without compensation
  MIMs, the code step misses at ss_hot (8.33%), ss_rc_low (7.69%) and
  ff_cold_hi (7.39%), and the search runs out of codes at ss_cold_hi,
  sw_cross and ff_rc_high (code 31 with f_off 2 to 3% below 100 MHz). With
  the schematic drive, every code step is at most 4.07% and the highest code
  is 29 (ff_rc_high), so we attribute these misses to the missing MIMs (note
  "Gate-line kick at a code step"). They must be run again once the drive's
  layout carries the MIMs.
- **Trim range.** Even on the schematic, ss_cold_hi and sw_cross calibrate
  to code 28 and ff_rc_high to code 29 of 31. High VDD puts the sense trip
  furthest below VDD (0.695 V at ss_cold_hi), and high cap slows the ring, so
  little margin is left for mismatch at these crossings. The trim was not run
  with mismatch samples here.

The sensitivity row holds at every crossing on both netlists, lowest at
ff_rc_high (0.251 on the schematic). The switch and level shifter met their
rows at both supply crossings. The highest Ron is at sw_cross (2.46 kOhm at
VDD - 0.2 V, and 2.89 kOhm at the worst point of the bench's sweep).

Rerun on the final design
-------------------------

After the tables above, the precharge timer moved to six leg units above their
switch, the host bias rose to 6 uA, the rbl MIM went to 4 by 4 um and the
drive's layout gained its code-step MIMs. We ran ``trim``, ``mirror_start``
and ``wldrv`` again at the eight crossings on that design (commit a0f5d28,
drawn switches, level shifter, sense and drive as extracted), with the same
command. The other benches were not rerun, because those changes do not touch
their blocks.

.. list-table:: Trim and start-up on the final design
   :header-rows: 1

   * - Crossing
     - Code
     - Code step (%)
     - f_on (MHz)
     - Sensitivity
     - Mirror settle (ns)
     - Wordline rise (ps)
   * - ss_hot
     - 15
     - 1.69
     - 141
     - 0.290
     - 1066 (missed)
     - 319 (missed)
   * - ss_cold_hi
     - 17
     - 1.91
     - 179
     - 0.442
     - 934
     - 239 (missed)
   * - ff_hot_lo
     - 4
     - 2.94
     - 182
     - 0.438
     - 941
     - 226 (missed)
   * - ff_cold_hi
     - 9
     - 3.19
     - 214
     - 0.528
     - 826
     - 179 (missed)
   * - ff_rc_high
     - 7
     - 3.26
     - 205
     - 0.509
     - 955
     - 177 (missed)
   * - ss_rc_low
     - 20
     - 1.45
     - 135
     - 0.264
     - 922
     - 355 (missed)
   * - sw_cross
     - 17
     - 1.78
     - 178
     - 0.436
     - 934
     - 239 (missed)
   * - ls_cross
     - 23
     - 1.33
     - 134
     - 0.253
     - 936
     - 355 (missed)

The code-step misses and the runs out of codes seen with the uncompensated drive
are gone: the codes span 4 (ff_hot_lo) to 23 (ls_cross), at least 3 codes
inside the array, and the largest step is 3.26%. Sensitivity is 0.25 or more
at every crossing. The mirror still misses its 960 ns at ss_hot (1066 ns),
and the wordline rise misses at every crossing as at the locked corners; both
are on the pending list.

Rerun with the latched precharge
--------------------------------

The restore block then became a set-reset latch with three always-on timer
units, and the rbl MIM went to 2.5 by 2.5 um (note "Latched precharge"). We ran
``trim`` and ``mirror_start`` again at the eight crossings on that design, with
the same command and ``-j 2`` (a clean clone of commit fdb4a43, drawn switches,
level shifter, sense and drive as extracted). ``wldrv`` and the other block
benches were not rerun, because their blocks did not change; the wordline rise
above still stands.

.. list-table:: Trim and start-up with the latched precharge
   :header-rows: 1

   * - Crossing
     - Code
     - Code step (%)
     - f_off (MHz)
     - f_on (MHz)
     - Sensitivity
     - Mirror settle (ns)
   * - ss_hot
     - 13
     - 2.05
     - 99.5
     - 155.8
     - 0.361
     - 993 (missed)
   * - ss_cold_hi
     - 22
     - 1.37
     - 100.4
     - 167.7
     - 0.401
     - 872
   * - ff_hot_lo
     - 5
     - 3.37
     - 98.6
     - 186.6
     - 0.471
     - 876
   * - ff_cold_hi
     - 15
     - 2.19
     - 100.8
     - 183.8
     - 0.452
     - 770
   * - ff_rc_high
     - 11
     - 1.83
     - 99.9
     - 182.5
     - 0.453
     - 890
   * - ss_rc_low
     - 19
     - 1.81
     - 100.8
     - 148.5
     - 0.321
     - 859
   * - sw_cross
     - 22
     - 1.38
     - 100.6
     - 167.1
     - 0.398
     - 872
   * - ls_cross
     - 20
     - 1.44
     - 100.2
     - 148.3
     - 0.324
     - 874

The codes span 5 (ff_hot_lo) to 22 (ss_cold_hi, sw_cross), at least 3 codes
inside the array, the largest code step is 3.37% and the sensitivity is 0.32
or more at every crossing. The mirror still misses its 960 ns at ss_hot, now
by 33 ns, and stays on the pending list with the same miss at fs_hot. The
fastest asserted ring at a crossing, 186.6 MHz at ff_hot_lo, is 2% above the
182.9 MHz of ff_hot from which the logic's flow takes its div_clk; the flow's
10% margin covers it.

The mirror's start-up kick (note "Start-up kick on the mirror's gate line") then
took ``mirror_start`` to 602 ns at ss_hot and 227 to 556 ns at the other
crossings (``signoff sim crossings/crossings.toml mirror_start`` one crossing
at a time, on the kick's branch before its merge). The trim was not rerun for
the kick, which is off while the ring runs; at tt it gave the same code and
frequencies as before.

The wordline driver then gained an inverter in each row behind its pass gate
(note "Wordline rise through the pass-gate enable", section on the per-row
buffer). ``wldrv`` at the eight crossings on that design (a clean clone of
commit 8f476f4, same command) gives a rise of 56 ps (ff_cold_hi) to 99 ps
(ss_rc_low and ls_cross), inside the 150 ps at every crossing, and the
unselected wordlines stay under 0.02 mV.

``trim`` on the same commit, with the start-up kick and the per-row buffer in,
calibrates to codes 5 (ff_hot_lo) to 22 (ss_cold_hi, sw_cross) with a largest
code step of 3.36% and a sensitivity of 0.325 (ss_rc_low) to 0.473
(ff_hot_lo). The fastest asserted ring is 187.1 MHz at ff_hot_lo, inside the
10% that the logic's flow adds to the 182.9 MHz of ff_hot.

``cell`` at the eight crossings on that commit, with the new wordline driver
behind the host writes, meets its three rows at every crossing. With these
reruns every block row and the trim hold at every crossing, and the crossings
leave the pending list.

Rerun on the waste-cut ring
---------------------------

The sensing stage, the restore block (snsb and the six-unit timer) and the
wordline driver's enable gate changed, so ``sense_dc``, ``mirror_start``,
``wldrv``, ``cell`` and ``trim`` were run again at the eight crossings on
commit 8ae46f7 (same command with ``-j 4``, drawn cells extracted).
``blsw_ron``, ``lvlshift`` and ``leakage`` hold no changed block and were not
rerun.

.. list-table:: Rerun on the waste-cut ring
   :header-rows: 1

   * - Crossing
     - Sense trip below VDD (V)
     - Mirror settle (ns)
     - Wordline rise (ps)
     - Code
     - Code step (%)
     - f_on (MHz)
     - Sensitivity
   * - ss_hot
     - 0.498
     - 626
     - 108
     - 10
     - 2.29
     - 167.1
     - 0.399
   * - ss_cold_hi
     - 0.697
     - 298
     - 74
     - 16
     - 1.93
     - 185.9
     - 0.460
   * - ff_hot_lo
     - 0.382
     - 457
     - 85
     - 3
     - 2.99
     - 198.7
     - 0.501
   * - ff_cold_hi
     - 0.580
     - 263
     - 60
     - 11
     - 2.64
     - 199.6
     - 0.494
   * - ff_rc_high
     - 0.457
     - 576
     - 67
     - 8
     - 2.84
     - 198.3
     - 0.492
   * - ss_rc_low
     - 0.613
     - 538
     - 108
     - 14
     - 2.03
     - 158.5
     - 0.375
   * - sw_cross
     - 0.697
     - 298
     - 74
     - 16
     - 1.94
     - 185.2
     - 0.457
   * - ls_cross
     - 0.613
     - 392
     - 108
     - 16
     - 1.65
     - 158.3
     - 0.365

Every block row and the trim hold at every crossing, and ``cell`` meets its
three rows at each. The smaller sensing NMOS lowered Q, so the codes moved
down: ff_hot_lo now calibrates to code 3, exactly three codes inside the
array, where it was 5. The droop spans 0.382 to 0.697 V over the crossings,
1.82 to 1, a little over the 1.8 to 1 that the plan sets over the corners,
and every crossing still calibrates inside the array. The fastest asserted
ring is 199.6 MHz (ff_cold_hi), so div_clk reaches 99.8 MHz, inside the
111 MHz of the flow's 9.0 ns constraint.
