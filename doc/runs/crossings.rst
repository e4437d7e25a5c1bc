Crossing runs
=============

The shortest bench of each block runs once at each crossing of process, passives, supply and temperature below,
which CI's three corners (tt, ss_cold, ff_hot) leave out. The rows are those of signoff/khor.toml, judged at
each crossing as at a corner. The lock case is 4.8 GHz at 0 dBm after band trim. Because --at sets the LO case
of every row, the lock bench's rows are all judged on that one case, lock_sens among them.

This file was written by runs/crossings.tcl (``make crossings``) at 2026-12-21 02:46 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 25.0 CPU minutes and 13.4 minutes of wall time.

::

    signoff sim runs/crossings.toml startup biasstart powerdown injop --corner ss_cold_1v89,ff_hot_1v71,ss_rclow_cold_1v71,ss_rclow_cold_1v89,ff_rchigh_hot_1v71,ff_rchigh_hot_1v89 -j 2
    signoff sim runs/crossings.toml lock --corner ss_cold_1v89,ff_hot_1v71,ss_rclow_cold_1v71,ss_rclow_cold_1v89,ff_rchigh_hot_1v71,ff_rchigh_hot_1v89 --at lo_ghz=4.8 --at lo_dbm=0 -j 2

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Res and cap
     - Supply
     - Temperature
     - Why
   * - ss_cold_1v89
     - ss
     - high
     - 1.89 V
     - -40 C
     - slow and cold at the high supply, where ss_cold has the low one
   * - ff_hot_1v71
     - ff
     - low
     - 1.71 V
     - 85 C
     - fast and hot at the low supply, where ff_hot has the high one
   * - ss_rclow_cold_1v71
     - ss
     - low
     - 1.71 V
     - -40 C
     - slow transistors against low passives, cold, where the output loads are smallest, at the low supply
   * - ss_rclow_cold_1v89
     - ss
     - low
     - 1.89 V
     - -40 C
     - the same at the high supply
   * - ff_rchigh_hot_1v71
     - ff
     - high
     - 1.71 V
     - 85 C
     - fast transistors against high passives, hot, where the output loads are largest, at the low supply
   * - ff_rchigh_hot_1v89
     - ff
     - high
     - 1.89 V
     - 85 C
     - the same at the high supply

Figures
-------

powerdown bench:

.. list-table::
   :header-rows: 1

   * - Case
     - iavdd_ua
     - inpair_vdg_v
   * - ss_cold_1v89
     - 0.0028499
     - 0.21032
   * - ff_hot_1v71
     - 0.015975
     - 0.18731
   * - ss_rclow_cold_1v71
     - 0.0010288
     - 0.18531
   * - ss_rclow_cold_1v89
     - 0.0011498
     - 0.18547
   * - ff_rchigh_hot_1v71
     - 0.031559
     - 0.21133
   * - ff_rchigh_hot_1v89
     - 0.032363
     - 0.21146

startup bench:

.. list-table::
   :header-rows: 1

   * - Case
     - tank_pp
     - on_first
     - on_last
     - off_first
     - off_last
     - osc_mv
     - f2_shift_pct
     - f2_ghz
   * - ss_cold_1v89
     - 840.45
     - 9.733e-8
     - 1.0643e-7
     - 1.2004e-7
     - 1.2911e-7
     - 420.23
     - 0.40992
     - 4.3933
   * - ff_hot_1v71
     - 912.89
     - 9.7391e-8
     - 1.0554e-7
     - 1.2015e-7
     - 1.2827e-7
     - 456.44
     - 0.37153
     - 4.9109
   * - ss_rclow_cold_1v71
     - 813.68
     - 9.7035e-8
     - 1.0529e-7
     - 1.2011e-7
     - 1.2833e-7
     - 406.84
     - 0.39282
     - 4.8441
   * - ss_rclow_cold_1v89
     - 914.56
     - 9.729e-8
     - 1.0556e-7
     - 1.204e-7
     - 1.2864e-7
     - 457.28
     - 0.4031
     - 4.8357
   * - ff_rchigh_hot_1v71
     - 836.77
     - 9.734e-8
     - 1.063e-7
     - 1.2015e-7
     - 1.2909e-7
     - 418.38
     - 0.36602
     - 4.4624
   * - ff_rchigh_hot_1v89
     - 887.61
     - 9.7144e-8
     - 1.0613e-7
     - 1.2002e-7
     - 1.2897e-7
     - 443.81
     - 0.3921
     - 4.4509

biasstart bench:

.. list-table::
   :header-rows: 1

   * - Case
     - final_n
     - final_p
     - settle_ns
     - final_cmi
     - vcmi_settle_ns
   * - ss_cold_1v89
     - 0.00018376
     - 0.00010033
     - 16.955
     - 1.4348
     - 48.47
   * - ff_hot_1v71
     - 0.00019
     - 0.00010136
     - 17.16
     - 1.2954
     - 26.339
   * - ss_rclow_cold_1v71
     - 0.00016654
     - 9.364e-5
     - 15.311
     - 1.371
     - 25.758
   * - ss_rclow_cold_1v89
     - 0.00017607
     - 9.8628e-5
     - 16.155
     - 1.4296
     - 44.286
   * - ff_rchigh_hot_1v71
     - 0.00020799
     - 0.00010366
     - 13.424
     - 1.3007
     - 24.906
   * - ff_rchigh_hot_1v89
     - 0.00022029
     - 0.00010795
     - 16.692
     - 1.3289
     - 31.56

injop bench:

.. list-table::
   :header-rows: 1

   * - Case
     - inj_overdrive_mv
     - tank_cm_v
   * - ss_cold_1v89
     - 141.63
     - 0.86939
   * - ff_hot_1v71
     - 212.35
     - 0.73385
   * - ss_rclow_cold_1v71
     - 132.2
     - 0.85844
   * - ss_rclow_cold_1v89
     - 139.83
     - 0.868
   * - ff_rchigh_hot_1v71
     - 214.93
     - 0.73594
   * - ff_rchigh_hot_1v89
     - 220.12
     - 0.74202

lock bench:

.. list-table::
   :header-rows: 1

   * - Case
     - trim_code
     - locked
     - swing_mv
     - out_cm_v
     - lock_ns
     - ready_ns
     - ready_margin_ns
   * - ss_cold_1v89 lo_dbm=0.0 lo_ghz=4.8
     - 0
     - 1
     - 1070.3
     - 1.3705
     - 26.6
     - 62.858
     - 36.258
   * - ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
     - 2
     - 1
     - 776.06
     - 1.3211
     - 25.123
     - 62.858
     - 37.734
   * - ss_rclow_cold_1v71 lo_dbm=0.0 lo_ghz=4.8
     - 2
     - 1
     - 779.37
     - 1.3415
     - 23.667
     - 62.858
     - 39.19
   * - ss_rclow_cold_1v89 lo_dbm=0.0 lo_ghz=4.8
     - 2
     - 1
     - 976.6
     - 1.4128
     - 23.043
     - 62.858
     - 39.815
   * - ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
     - 0
     - 1
     - 892.67
     - 1.2686
     - 27.013
     - 62.858
     - 35.845
   * - ff_rchigh_hot_1v89 lo_dbm=0.0 lo_ghz=4.8
     - 0
     - 1
     - 1049.1
     - 1.3538
     - 25.971
     - 62.858
     - 36.887

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure
   * - powerdown
     - met on the schematic
     - 0.03236255 uA (at most 10) at ff_rchigh_hot_1v89; 6 values from 0.0010288 to 0.032363
   * - core_start
     - met on the schematic
     - 406.841 mV (at least 200) at ss_rclow_cold_1v71; 6 values from 406.84 to 457.28
   * - bias_start
     - met on the schematic
     - 17.16013 ns (at most 20) at ff_hot_1v71; 6 values from 13.424 to 17.16
   * - inj_overdrive
     - met on the schematic
     - 132.2019 mV (at least 100) at ss_rclow_cold_1v71; 6 values from 132.2 to 220.12
   * - inpair_vdg
     - met on the schematic
     - 0.2114645 V (at most 1.95) at ff_rchigh_hot_1v89; 6 values from 0.18531 to 0.21146
   * - lock_band
     - met on the schematic
     - 1 (at least 1) at ss_cold_1v89 lo_dbm=0.0 lo_ghz=4.8; 6 values from 1 to 1
   * - lock_sens
     - met on the schematic
     - 1 (at least 1) at ss_cold_1v89 lo_dbm=0.0 lo_ghz=4.8; 6 values from 1 to 1
   * - swing
     - met on the schematic
     - 776.059 mV (at least 300) at ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 776.06 to 1070.3
   * - wake_lock
     - met on the schematic
     - 27.0126 ns (at most 60) at ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 23.043 to 27.013
   * - wake_ready
     - met on the schematic
     - 35.8449 ns (at least 0) at ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 35.845 to 39.815
   * - out_cm
     - met on the schematic
     - 1.26858 V (at least 1.2, at most 1.5) at ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 1.2686 to 1.4128
