Crossing runs
=============

The shortest bench of each block runs once at each crossing of process, passives, supply and temperature below,
which CI's three corners (tt, ss_cold, ff_hot) leave out. The rows are those of signoff/khor.toml, judged at
each crossing as at a corner. The lock case is 4.8 GHz at 0 dBm after band trim. Because --at sets the LO case
of every row, the lock bench's rows are all judged on that one case, lock_sens among them.

This file was written by runs/crossings.tcl (``make crossings``) at 2026-12-21 07:36 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 15.1 CPU minutes and 12.5 minutes of wall time.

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
     - 0.0028387
     - 0.21025
   * - ff_hot_1v71
     - 0.016132
     - 0.18716
   * - ss_rclow_cold_1v71
     - 0.0010246
     - 0.18519
   * - ss_rclow_cold_1v89
     - 0.0011017
     - 0.18535
   * - ff_rchigh_hot_1v71
     - 0.031694
     - 0.21128
   * - ff_rchigh_hot_1v89
     - 0.032475
     - 0.21142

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
     - 577.34
     - 9.7448e-8
     - 1.0668e-7
     - 1.2044e-7
     - 1.2961e-7
     - 288.67
     - 0.66247
     - 4.334
   * - ff_hot_1v71
     - 629.76
     - 9.7314e-8
     - 1.0546e-7
     - 1.2004e-7
     - 1.2814e-7
     - 314.88
     - 0.60826
     - 4.9123
   * - ss_rclow_cold_1v71
     - 582.56
     - 9.7146e-8
     - 1.0561e-7
     - 1.2036e-7
     - 1.2877e-7
     - 291.28
     - 0.61861
     - 4.7238
   * - ss_rclow_cold_1v89
     - 654.09
     - 9.7087e-8
     - 1.0562e-7
     - 1.2004e-7
     - 1.2851e-7
     - 327.05
     - 0.62414
     - 4.6901
   * - ff_rchigh_hot_1v71
     - 560.66
     - 9.7369e-8
     - 1.0618e-7
     - 1.2021e-7
     - 1.2896e-7
     - 280.33
     - 0.60977
     - 4.5399
   * - ff_rchigh_hot_1v89
     - 595.4
     - 9.7403e-8
     - 1.0627e-7
     - 1.2037e-7
     - 1.2917e-7
     - 297.7
     - 0.65688
     - 4.5131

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
     - 17.203
     - 1.4348
     - 48.826
   * - ff_hot_1v71
     - 0.00019
     - 0.00010136
     - 17.467
     - 1.2954
     - 26.748
   * - ss_rclow_cold_1v71
     - 0.00016654
     - 9.364e-5
     - 15.622
     - 1.371
     - 26.24
   * - ss_rclow_cold_1v89
     - 0.00017607
     - 9.8628e-5
     - 16.265
     - 1.4296
     - 44.6
   * - ff_rchigh_hot_1v71
     - 0.00020799
     - 0.00010366
     - 17.697
     - 1.3007
     - 25.875
   * - ff_rchigh_hot_1v89
     - 0.00022029
     - 0.00010795
     - 18.893
     - 1.3289
     - 32.379

injop bench:

.. list-table::
   :header-rows: 1

   * - Case
     - inj_overdrive_mv
     - tank_cm_v
   * - ss_cold_1v89
     - 123.81
     - 0.84855
   * - ff_hot_1v71
     - 192.64
     - 0.70895
   * - ss_rclow_cold_1v71
     - 115.41
     - 0.83963
   * - ss_rclow_cold_1v89
     - 122.21
     - 0.84727
   * - ff_rchigh_hot_1v71
     - 194.97
     - 0.71091
   * - ff_rchigh_hot_1v89
     - 199.63
     - 0.71604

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
     - 1108.7
     - 1.35
     - 26.804
     - 62.858
     - 36.054
   * - ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
     - 2
     - 1
     - 796.87
     - 1.2841
     - 24.706
     - 62.858
     - 38.152
   * - ss_rclow_cold_1v71 lo_dbm=0.0 lo_ghz=4.8
     - 1
     - 1
     - 805.51
     - 1.3128
     - 23.037
     - 62.858
     - 39.821
   * - ss_rclow_cold_1v89 lo_dbm=0.0 lo_ghz=4.8
     - 1
     - 1
     - 994.19
     - 1.3857
     - 23.04
     - 62.858
     - 39.818
   * - ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
     - 0
     - 1
     - 926.6
     - 1.2407
     - 28.882
     - 62.858
     - 33.976
   * - ff_rchigh_hot_1v89 lo_dbm=0.0 lo_ghz=4.8
     - 0
     - 1
     - 1082.4
     - 1.3231
     - 28.049
     - 62.858
     - 34.809

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure
   * - powerdown
     - met on the schematic
     - 0.03247519 uA (at most 10) at ff_rchigh_hot_1v89; 6 values from 0.0010246 to 0.032475
   * - core_start
     - met on the schematic
     - 280.3308 mV (at least 200) at ff_rchigh_hot_1v71; 6 values from 280.33 to 327.05
   * - bias_start
     - met on the schematic
     - 18.89316 ns (at most 20) at ff_rchigh_hot_1v89; 6 values from 15.622 to 18.893
   * - inj_overdrive
     - met on the schematic
     - 115.4088 mV (at least 100) at ss_rclow_cold_1v71; 6 values from 115.41 to 199.63
   * - inpair_vdg
     - met on the schematic
     - 0.2114166 V (at most 1.95) at ff_rchigh_hot_1v89; 6 values from 0.18519 to 0.21142
   * - lock_band
     - met on the schematic
     - 1 (at least 1) at ss_cold_1v89 lo_dbm=0.0 lo_ghz=4.8; 6 values from 1 to 1
   * - lock_sens
     - met on the schematic
     - 1 (at least 1) at ss_cold_1v89 lo_dbm=0.0 lo_ghz=4.8; 6 values from 1 to 1
   * - swing
     - met on the schematic
     - 796.871 mV (at least 300) at ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 796.87 to 1108.7
   * - wake_lock
     - met on the schematic
     - 28.8819 ns (at most 60) at ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 23.037 to 28.882
   * - wake_ready
     - met on the schematic
     - 33.9756 ns (at least 0) at ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 33.976 to 39.821
   * - out_cm
     - met on the schematic
     - 1.24074 V (at least 1.2, at most 1.5) at ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 1.2407 to 1.3857
