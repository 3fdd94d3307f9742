Run times of one signoff run
============================

From the files of the clean-clone CI run of commit 5f66518, by ``tools/run_times.py``. Every ngspice run prints
its simulated time and its CPU time in its log, and a run's wall time is the time between
its deck and its log. Wall times depend on what else ran on the machine.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners and samples
     - ngspice runs
     - Simulated (us)
     - CPU (min)
     - Longest CPU (min)
     - Longest wall (min)
   * - blsw_ron
     - 5
     - 5
     - 45.00
     - 2.47
     - 0.53
     - 0.54
   * - blsw_ron_cross
     - 1
     - 1
     - 9.00
     - 0.56
     - 0.56
     - 0.57
   * - calibrate
     - 5
     - 11
     - 56.15
     - 39.56
     - 4.44
     - 13.05
   * - cell
     - 5
     - 5
     - 5.60
     - 2.40
     - 0.50
     - 0.57
   * - leakage
     - 1
     - 1
     - 20.00
     - 0.33
     - 0.33
     - 0.37
   * - lvlshift
     - 5
     - 5
     - 75.00
     - 1.99
     - 0.42
     - 0.42
   * - lvlshift_cross
     - 1
     - 1
     - 15.00
     - 0.37
     - 0.37
     - 0.38
   * - mirror_start
     - 3
     - 3
     - 9.00
     - 0.18
     - 0.06
     - 0.07
   * - mismatch
     - 1
     - 20
     - 14.00
     - 23.72
     - 1.46
     - 13.01
   * - model
     - 5
     - 15
     - 14.40
     - 23.71
     - 5.14
     - 5.76
   * - power
     - 1
     - 1
     - 2.76
     - 3.55
     - 3.55
     - 3.93
   * - readout
     - 1
     - 1
     - 11.80
     - 6.25
     - 6.25
     - 7.90
   * - sense_dc
     - 5
     - 5
     - 0.00
     - 0.61
     - 0.16
     - 0.18
   * - sense_tran
     - 5
     - 5
     - 0.10
     - 0.07
     - 0.01
     - 0.03
   * - supply_seq
     - 2
     - 2
     - 80.00
     - 0.72
     - 0.39
     - 0.39
   * - trim
     - 15
     - 15
     - 25.20
     - 35.71
     - 2.55
     - 2.78
   * - wldrv
     - 5
     - 5
     - 0.20
     - 1.15
     - 0.25
     - 0.28
   * - all
     - 66
     - 101
     - 383.21
     - 143.37
     - 6.25
     - 13.05

Benches without ngspice, wall time only:

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Tool
     - Wall (min)
   * - flow
     - tt
     - OpenROAD
     - 5.89
   * - logic
     - tt
     - Icarus
     - 0.02

Runs
----

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Deck
     - Simulated (us)
     - CPU (min)
     - Wall (min)
   * - blsw_ron
     - ff_hot
     - deck
     - 9.00
     - 0.48
     - 0.51
   * - blsw_ron
     - fs_hot
     - deck
     - 9.00
     - 0.53
     - 0.54
   * - blsw_ron
     - sf_cold
     - deck
     - 9.00
     - 0.48
     - 0.52
   * - blsw_ron
     - ss_cold
     - deck
     - 9.00
     - 0.48
     - 0.52
   * - blsw_ron
     - tt
     - deck
     - 9.00
     - 0.49
     - 0.54
   * - blsw_ron_cross
     - ss_cold
     - deck
     - 9.00
     - 0.56
     - 0.57
   * - calibrate
     - ff_hot
     - run_a
     - 7.35
     - 4.44
     - 5.15
   * - calibrate
     - ff_hot
     - run_b
     - 3.10
     - 3.71
     - 4.01
   * - calibrate
     - fs_hot
     - run_a
     - 7.35
     - 3.99
     - 4.61
   * - calibrate
     - fs_hot
     - run_b
     - 2.10
     - 2.50
     - 2.66
   * - calibrate
     - sf_cold
     - run_a
     - 7.35
     - 3.92
     - 4.52
   * - calibrate
     - sf_cold
     - run_b
     - 2.10
     - 2.59
     - 2.73
   * - calibrate
     - ss_cold
     - run_a
     - 7.35
     - 3.72
     - 4.25
   * - calibrate
     - ss_cold
     - run_b
     - 3.70
     - 3.95
     - 4.25
   * - calibrate
     - tt
     - run_a
     - 7.35
     - 3.88
     - 4.50
   * - calibrate
     - tt
     - run_b
     - 3.30
     - 3.80
     - 4.29
   * - calibrate
     - tt
     - run_low
     - 5.10
     - 3.05
     - 4.24
   * - cell
     - ff_hot
     - deck
     - 1.12
     - 0.48
     - 0.53
   * - cell
     - fs_hot
     - deck
     - 1.12
     - 0.47
     - 0.53
   * - cell
     - sf_cold
     - deck
     - 1.12
     - 0.46
     - 0.50
   * - cell
     - ss_cold
     - deck
     - 1.12
     - 0.50
     - 0.57
   * - cell
     - tt
     - deck
     - 1.12
     - 0.50
     - 0.56
   * - leakage
     - ff_hot
     - deck
     - 20.00
     - 0.33
     - 0.37
   * - lvlshift
     - ff_hot
     - deck
     - 15.00
     - 0.39
     - 0.40
   * - lvlshift
     - fs_hot
     - deck
     - 15.00
     - 0.37
     - 0.37
   * - lvlshift
     - sf_cold
     - deck
     - 15.00
     - 0.40
     - 0.41
   * - lvlshift
     - ss_cold
     - deck
     - 15.00
     - 0.40
     - 0.41
   * - lvlshift
     - tt
     - deck
     - 15.00
     - 0.42
     - 0.42
   * - lvlshift_cross
     - ss_cold
     - deck
     - 15.00
     - 0.37
     - 0.38
   * - mirror_start
     - ff_hot
     - deck
     - 3.00
     - 0.06
     - 0.06
   * - mirror_start
     - fs_hot
     - deck
     - 3.00
     - 0.05
     - 0.07
   * - mirror_start
     - ss_cold
     - deck
     - 3.00
     - 0.06
     - 0.07
   * - mismatch
     - tt
     - seed_101
     - 0.70
     - 1.25
     - 1.42
   * - mismatch
     - tt
     - seed_102
     - 0.70
     - 1.18
     - 1.33
   * - mismatch
     - tt
     - seed_103
     - 0.70
     - 1.09
     - 1.21
   * - mismatch
     - tt
     - seed_104
     - 0.70
     - 1.13
     - 1.27
   * - mismatch
     - tt
     - seed_105
     - 0.70
     - 1.12
     - 1.23
   * - mismatch
     - tt
     - seed_106
     - 0.70
     - 1.13
     - 1.23
   * - mismatch
     - tt
     - seed_107
     - 0.70
     - 1.08
     - 1.16
   * - mismatch
     - tt
     - seed_108
     - 0.70
     - 1.10
     - 1.19
   * - mismatch
     - tt
     - seed_109
     - 0.70
     - 1.11
     - 1.20
   * - mismatch
     - tt
     - seed_110
     - 0.70
     - 1.10
     - 1.21
   * - mismatch
     - tt
     - seed_111
     - 0.70
     - 1.18
     - 1.27
   * - mismatch
     - tt
     - seed_112
     - 0.70
     - 1.18
     - 1.28
   * - mismatch
     - tt
     - seed_113
     - 0.70
     - 1.20
     - 1.28
   * - mismatch
     - tt
     - seed_114
     - 0.70
     - 1.18
     - 1.26
   * - mismatch
     - tt
     - seed_115
     - 0.70
     - 1.24
     - 1.32
   * - mismatch
     - tt
     - seed_116
     - 0.70
     - 1.23
     - 1.29
   * - mismatch
     - tt
     - seed_117
     - 0.70
     - 1.20
     - 1.31
   * - mismatch
     - tt
     - seed_118
     - 0.70
     - 1.23
     - 1.36
   * - mismatch
     - tt
     - seed_119
     - 0.70
     - 1.46
     - 1.64
   * - mismatch
     - tt
     - seed_120
     - 0.70
     - 1.33
     - 1.50
   * - model
     - ff_hot
     - cell
     - none
     - 0.00
     - 0.00
   * - model
     - ff_hot
     - ring
     - 2.88
     - 4.99
     - 5.50
   * - model
     - ff_hot
     - sense
     - none
     - 0.11
     - 0.12
   * - model
     - fs_hot
     - cell
     - none
     - 0.00
     - 0.00
   * - model
     - fs_hot
     - ring
     - 2.88
     - 5.14
     - 5.64
   * - model
     - fs_hot
     - sense
     - none
     - 0.10
     - 0.10
   * - model
     - sf_cold
     - cell
     - none
     - 0.00
     - 0.01
   * - model
     - sf_cold
     - ring
     - 2.88
     - 4.48
     - 4.91
   * - model
     - sf_cold
     - sense
     - none
     - 0.11
     - 0.12
   * - model
     - ss_cold
     - cell
     - none
     - 0.01
     - 0.01
   * - model
     - ss_cold
     - ring
     - 2.88
     - 4.24
     - 4.59
   * - model
     - ss_cold
     - sense
     - none
     - 0.13
     - 0.16
   * - model
     - tt
     - cell
     - none
     - 0.00
     - 0.01
   * - model
     - tt
     - ring
     - 2.88
     - 4.28
     - 4.65
   * - model
     - tt
     - sense
     - none
     - 0.12
     - 0.13
   * - power
     - tt
     - power_run
     - 2.76
     - 3.55
     - 3.92
   * - readout
     - tt
     - deck
     - 11.80
     - 6.25
     - 7.90
   * - sense_dc
     - ff_hot
     - deck
     - none
     - 0.11
     - 0.13
   * - sense_dc
     - fs_hot
     - deck
     - none
     - 0.10
     - 0.11
   * - sense_dc
     - sf_cold
     - deck
     - none
     - 0.11
     - 0.12
   * - sense_dc
     - ss_cold
     - deck
     - none
     - 0.16
     - 0.18
   * - sense_dc
     - tt
     - deck
     - none
     - 0.14
     - 0.16
   * - sense_tran
     - ff_hot
     - deck
     - 0.02
     - 0.01
     - 0.01
   * - sense_tran
     - fs_hot
     - deck
     - 0.02
     - 0.01
     - 0.02
   * - sense_tran
     - sf_cold
     - deck
     - 0.02
     - 0.01
     - 0.03
   * - sense_tran
     - ss_cold
     - deck
     - 0.02
     - 0.01
     - 0.03
   * - sense_tran
     - tt
     - deck
     - 0.02
     - 0.01
     - 0.02
   * - supply_seq
     - ff_hot
     - deck
     - 40.00
     - 0.39
     - 0.39
   * - supply_seq
     - ss_cold
     - deck
     - 40.00
     - 0.33
     - 0.33
   * - trim
     - ff_hot_vcell_1.8
     - deck
     - 1.68
     - 2.34
     - 2.35
   * - trim
     - fs_hot_vcell_1.8
     - deck
     - 1.68
     - 2.33
     - 2.34
   * - trim
     - sf_cold_vcell_1.8
     - deck
     - 1.68
     - 2.46
     - 2.47
   * - trim
     - ss_cold_vcell_1.8
     - deck
     - 1.68
     - 2.12
     - 2.13
   * - trim
     - tt_vcell_1.8
     - deck
     - 1.68
     - 2.55
     - 2.56
   * - trim
     - tt_vcell_1.8_sample_1
     - deck
     - 1.68
     - 2.27
     - 2.28
   * - trim
     - tt_vcell_1.8_sample_10
     - deck
     - 1.68
     - 2.40
     - 2.66
   * - trim
     - tt_vcell_1.8_sample_2
     - deck
     - 1.68
     - 2.46
     - 2.46
   * - trim
     - tt_vcell_1.8_sample_3
     - deck
     - 1.68
     - 2.38
     - 2.39
   * - trim
     - tt_vcell_1.8_sample_4
     - deck
     - 1.68
     - 2.46
     - 2.78
   * - trim
     - tt_vcell_1.8_sample_5
     - deck
     - 1.68
     - 2.36
     - 2.65
   * - trim
     - tt_vcell_1.8_sample_6
     - deck
     - 1.68
     - 2.40
     - 2.69
   * - trim
     - tt_vcell_1.8_sample_7
     - deck
     - 1.68
     - 2.41
     - 2.67
   * - trim
     - tt_vcell_1.8_sample_8
     - deck
     - 1.68
     - 2.36
     - 2.61
   * - trim
     - tt_vcell_1.8_sample_9
     - deck
     - 1.68
     - 2.42
     - 2.72
   * - wldrv
     - ff_hot
     - deck
     - 0.04
     - 0.23
     - 0.27
   * - wldrv
     - fs_hot
     - deck
     - 0.04
     - 0.24
     - 0.28
   * - wldrv
     - sf_cold
     - deck
     - 0.04
     - 0.25
     - 0.28
   * - wldrv
     - ss_cold
     - deck
     - 0.04
     - 0.20
     - 0.23
   * - wldrv
     - tt
     - deck
     - 0.04
     - 0.23
     - 0.25

Command benches, wall time of the whole command:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Wall (min)
   * - calibrate
     - ff_hot
     - 9.17
   * - calibrate
     - fs_hot
     - 7.28
   * - calibrate
     - sf_cold
     - 7.26
   * - calibrate
     - ss_cold
     - 8.50
   * - calibrate
     - tt
     - 13.05
   * - mismatch
     - tt
     - 13.01
   * - model
     - ff_hot
     - 5.64
   * - model
     - fs_hot
     - 5.76
   * - model
     - sf_cold
     - 5.04
   * - model
     - ss_cold
     - 4.76
   * - model
     - tt
     - 4.80
   * - power
     - tt
     - 3.93
