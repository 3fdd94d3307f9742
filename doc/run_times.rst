Run times of one signoff run
============================

From the files of the clean-clone CI run of commit 3c9f7cb, by ``tools/run_times.py``. Every ngspice run prints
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
     - 11.60
     - 2.42
     - 2.43
   * - blsw_ron_cross
     - 1
     - 1
     - 9.00
     - 2.39
     - 2.39
     - 2.40
   * - calibrate
     - 5
     - 11
     - 63.75
     - 65.13
     - 7.96
     - 16.31
   * - cell
     - 5
     - 5
     - 5.60
     - 12.58
     - 2.86
     - 4.01
   * - leakage
     - 1
     - 1
     - 20.00
     - 0.37
     - 0.37
     - 0.52
   * - lvlshift
     - 5
     - 5
     - 75.00
     - 9.17
     - 1.90
     - 1.91
   * - lvlshift_cross
     - 1
     - 1
     - 15.00
     - 1.74
     - 1.74
     - 1.74
   * - mirror_start
     - 3
     - 3
     - 9.00
     - 0.17
     - 0.06
     - 0.12
   * - mismatch
     - 1
     - 20
     - 40.00
     - 82.52
     - 4.58
     - 31.48
   * - model
     - 5
     - 15
     - 25.50
     - 46.45
     - 10.07
     - 14.18
   * - power
     - 1
     - 1
     - 4.60
     - 7.75
     - 7.75
     - 10.42
   * - readout
     - 1
     - 1
     - 11.80
     - 10.70
     - 10.70
     - 17.53
   * - sense_dc
     - 5
     - 5
     - 0.00
     - 0.64
     - 0.15
     - 0.23
   * - sense_tran
     - 5
     - 5
     - 0.10
     - 0.07
     - 0.02
     - 0.03
   * - supply_seq
     - 2
     - 2
     - 80.00
     - 6.67
     - 3.53
     - 3.54
   * - trim
     - 15
     - 15
     - 54.00
     - 72.51
     - 5.00
     - 7.16
   * - wldrv
     - 5
     - 5
     - 0.20
     - 2.39
     - 0.52
     - 0.52
   * - all
     - 66
     - 101
     - 458.55
     - 332.85
     - 10.70
     - 31.48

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
     - 9.95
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
     - 2.30
     - 2.31
   * - blsw_ron
     - fs_hot
     - deck
     - 9.00
     - 2.38
     - 2.38
   * - blsw_ron
     - sf_cold
     - deck
     - 9.00
     - 2.42
     - 2.43
   * - blsw_ron
     - ss_cold
     - deck
     - 9.00
     - 2.13
     - 2.13
   * - blsw_ron
     - tt
     - deck
     - 9.00
     - 2.36
     - 2.37
   * - blsw_ron_cross
     - ss_cold
     - deck
     - 9.00
     - 2.39
     - 2.40
   * - calibrate
     - ff_hot
     - run_a
     - 8.20
     - 7.96
     - 12.53
   * - calibrate
     - ff_hot
     - run_b
     - 3.20
     - 5.00
     - 7.86
   * - calibrate
     - fs_hot
     - run_a
     - 8.20
     - 7.26
     - 11.33
   * - calibrate
     - fs_hot
     - run_b
     - 3.20
     - 4.86
     - 7.52
   * - calibrate
     - sf_cold
     - run_a
     - 8.20
     - 6.88
     - 10.94
   * - calibrate
     - sf_cold
     - run_b
     - 3.20
     - 4.78
     - 7.91
   * - calibrate
     - ss_cold
     - run_a
     - 8.20
     - 6.59
     - 10.02
   * - calibrate
     - ss_cold
     - run_b
     - 3.20
     - 4.71
     - 7.87
   * - calibrate
     - tt
     - run_a
     - 8.20
     - 6.88
     - 10.48
   * - calibrate
     - tt
     - run_b
     - 4.20
     - 5.80
     - 9.35
   * - calibrate
     - tt
     - run_low
     - 5.75
     - 4.43
     - 6.49
   * - cell
     - ff_hot
     - deck
     - 1.12
     - 2.66
     - 2.70
   * - cell
     - fs_hot
     - deck
     - 1.12
     - 2.05
     - 2.06
   * - cell
     - sf_cold
     - deck
     - 1.12
     - 2.62
     - 2.63
   * - cell
     - ss_cold
     - deck
     - 1.12
     - 2.38
     - 2.74
   * - cell
     - tt
     - deck
     - 1.12
     - 2.86
     - 4.01
   * - leakage
     - ff_hot
     - deck
     - 20.00
     - 0.37
     - 0.52
   * - lvlshift
     - ff_hot
     - deck
     - 15.00
     - 1.90
     - 1.91
   * - lvlshift
     - fs_hot
     - deck
     - 15.00
     - 1.80
     - 1.81
   * - lvlshift
     - sf_cold
     - deck
     - 15.00
     - 1.81
     - 1.81
   * - lvlshift
     - ss_cold
     - deck
     - 15.00
     - 1.86
     - 1.87
   * - lvlshift
     - tt
     - deck
     - 15.00
     - 1.80
     - 1.81
   * - lvlshift_cross
     - ss_cold
     - deck
     - 15.00
     - 1.74
     - 1.74
   * - mirror_start
     - ff_hot
     - deck
     - 3.00
     - 0.06
     - 0.10
   * - mirror_start
     - fs_hot
     - deck
     - 3.00
     - 0.06
     - 0.09
   * - mirror_start
     - ss_cold
     - deck
     - 3.00
     - 0.06
     - 0.12
   * - mismatch
     - tt
     - seed_101
     - 2.00
     - 3.57
     - 5.08
   * - mismatch
     - tt
     - seed_102
     - 2.00
     - 3.52
     - 4.79
   * - mismatch
     - tt
     - seed_103
     - 2.00
     - 3.45
     - 4.48
   * - mismatch
     - tt
     - seed_104
     - 2.00
     - 3.64
     - 5.03
   * - mismatch
     - tt
     - seed_105
     - 2.00
     - 3.90
     - 6.58
   * - mismatch
     - tt
     - seed_106
     - 2.00
     - 3.79
     - 6.05
   * - mismatch
     - tt
     - seed_107
     - 2.00
     - 4.17
     - 6.84
   * - mismatch
     - tt
     - seed_108
     - 2.00
     - 3.79
     - 5.50
   * - mismatch
     - tt
     - seed_109
     - 2.00
     - 4.31
     - 7.38
   * - mismatch
     - tt
     - seed_110
     - 2.00
     - 4.25
     - 7.48
   * - mismatch
     - tt
     - seed_111
     - 2.00
     - 4.46
     - 8.00
   * - mismatch
     - tt
     - seed_112
     - 2.00
     - 4.24
     - 7.16
   * - mismatch
     - tt
     - seed_113
     - 2.00
     - 4.15
     - 5.45
   * - mismatch
     - tt
     - seed_114
     - 2.00
     - 4.53
     - 6.56
   * - mismatch
     - tt
     - seed_115
     - 2.00
     - 4.45
     - 6.29
   * - mismatch
     - tt
     - seed_116
     - 2.00
     - 4.43
     - 6.24
   * - mismatch
     - tt
     - seed_117
     - 2.00
     - 4.51
     - 6.44
   * - mismatch
     - tt
     - seed_118
     - 2.00
     - 4.58
     - 6.47
   * - mismatch
     - tt
     - seed_119
     - 2.00
     - 4.37
     - 6.12
   * - mismatch
     - tt
     - seed_120
     - 2.00
     - 4.41
     - 6.15
   * - model
     - ff_hot
     - cell
     - none
     - 0.00
     - 0.01
   * - model
     - ff_hot
     - ring
     - 5.10
     - 10.07
     - 13.15
   * - model
     - ff_hot
     - sense
     - none
     - 0.11
     - 0.17
   * - model
     - fs_hot
     - cell
     - none
     - 0.00
     - 0.01
   * - model
     - fs_hot
     - ring
     - 5.10
     - 9.90
     - 12.80
   * - model
     - fs_hot
     - sense
     - none
     - 0.11
     - 0.17
   * - model
     - sf_cold
     - cell
     - none
     - 0.00
     - 0.01
   * - model
     - sf_cold
     - ring
     - 5.10
     - 8.97
     - 11.71
   * - model
     - sf_cold
     - sense
     - none
     - 0.12
     - 0.17
   * - model
     - ss_cold
     - cell
     - none
     - 0.00
     - 0.01
   * - model
     - ss_cold
     - ring
     - 5.10
     - 7.95
     - 10.83
   * - model
     - ss_cold
     - sense
     - none
     - 0.13
     - 0.21
   * - model
     - tt
     - cell
     - none
     - 0.00
     - 0.00
   * - model
     - tt
     - ring
     - 5.10
     - 8.96
     - 14.17
   * - model
     - tt
     - sense
     - none
     - 0.11
     - 0.16
   * - power
     - tt
     - power_run
     - 4.60
     - 7.75
     - 10.41
   * - readout
     - tt
     - deck
     - 11.80
     - 10.70
     - 17.53
   * - sense_dc
     - ff_hot
     - deck
     - none
     - 0.12
     - 0.22
   * - sense_dc
     - fs_hot
     - deck
     - none
     - 0.11
     - 0.13
   * - sense_dc
     - sf_cold
     - deck
     - none
     - 0.11
     - 0.14
   * - sense_dc
     - ss_cold
     - deck
     - none
     - 0.15
     - 0.23
   * - sense_dc
     - tt
     - deck
     - none
     - 0.14
     - 0.19
   * - sense_tran
     - ff_hot
     - deck
     - 0.02
     - 0.02
     - 0.03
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
     - 0.02
   * - sense_tran
     - tt
     - deck
     - 0.02
     - 0.02
     - 0.03
   * - supply_seq
     - ff_hot
     - deck
     - 40.00
     - 3.53
     - 3.54
   * - supply_seq
     - ss_cold
     - deck
     - 40.00
     - 3.14
     - 3.14
   * - trim
     - ff_hot_vcell_1.8
     - deck
     - 3.60
     - 4.98
     - 6.73
   * - trim
     - fs_hot_vcell_1.8
     - deck
     - 3.60
     - 4.86
     - 6.89
   * - trim
     - sf_cold_vcell_1.8
     - deck
     - 3.60
     - 4.81
     - 6.83
   * - trim
     - ss_cold_vcell_1.8
     - deck
     - 3.60
     - 4.39
     - 6.18
   * - trim
     - tt_vcell_1.8
     - deck
     - 3.60
     - 4.77
     - 6.61
   * - trim
     - tt_vcell_1.8_sample_1
     - deck
     - 3.60
     - 4.92
     - 7.05
   * - trim
     - tt_vcell_1.8_sample_10
     - deck
     - 3.60
     - 4.79
     - 6.37
   * - trim
     - tt_vcell_1.8_sample_2
     - deck
     - 3.60
     - 4.84
     - 6.78
   * - trim
     - tt_vcell_1.8_sample_3
     - deck
     - 3.60
     - 4.87
     - 6.83
   * - trim
     - tt_vcell_1.8_sample_4
     - deck
     - 3.60
     - 4.68
     - 5.91
   * - trim
     - tt_vcell_1.8_sample_5
     - deck
     - 3.60
     - 4.86
     - 6.67
   * - trim
     - tt_vcell_1.8_sample_6
     - deck
     - 3.60
     - 5.00
     - 7.04
   * - trim
     - tt_vcell_1.8_sample_7
     - deck
     - 3.60
     - 4.91
     - 6.78
   * - trim
     - tt_vcell_1.8_sample_8
     - deck
     - 3.60
     - 4.92
     - 7.16
   * - trim
     - tt_vcell_1.8_sample_9
     - deck
     - 3.60
     - 4.91
     - 7.03
   * - wldrv
     - ff_hot
     - deck
     - 0.04
     - 0.45
     - 0.45
   * - wldrv
     - fs_hot
     - deck
     - 0.04
     - 0.51
     - 0.52
   * - wldrv
     - sf_cold
     - deck
     - 0.04
     - 0.47
     - 0.47
   * - wldrv
     - ss_cold
     - deck
     - 0.04
     - 0.52
     - 0.52
   * - wldrv
     - tt
     - deck
     - 0.04
     - 0.44
     - 0.45

Command benches, wall time of the whole command:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Wall (min)
   * - calibrate
     - ff_hot
     - 15.89
   * - calibrate
     - fs_hot
     - 14.95
   * - calibrate
     - sf_cold
     - 14.88
   * - calibrate
     - ss_cold
     - 14.12
   * - calibrate
     - tt
     - 16.31
   * - mismatch
     - tt
     - 31.48
   * - model
     - ff_hot
     - 13.16
   * - model
     - fs_hot
     - 12.80
   * - model
     - sf_cold
     - 11.72
   * - model
     - ss_cold
     - 10.85
   * - model
     - tt
     - 14.18
   * - power
     - tt
     - 10.42
