Crossing runs
=============

The shortest bench of each block runs once at each crossing of process, passives, supply and temperature below,
which CI's three corners (tt, ss_cold, ff_hot) leave out. The rows are those of signoff/khor.toml, judged at
each crossing as at a corner. The lock case is 4.8 GHz at 0 dBm after band trim. Because --at sets the LO case
of every row, the lock bench's rows are all judged on that one case, lock_sens among them.

This file was written by runs/crossings.tcl (``make crossings``) at 2026-12-20 22:52 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 57.6 CPU minutes and 32.0 minutes of wall time.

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
     - 0.0028513
     - 0.21032
   * - ff_hot_1v71
     - 0.016061
     - 0.1873
   * - ss_rclow_cold_1v71
     - 0.0010566
     - 0.18531
   * - ss_rclow_cold_1v89
     - 0.0011503
     - 0.18547
   * - ff_rchigh_hot_1v71
     - 0.031524
     - 0.21132
   * - ff_rchigh_hot_1v89
     - 0.032313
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
   * - ss_cold_1v89
     - 820.58
     - 9.7158e-8
     - 1.0601e-7
     - 1.2011e-7
     - 1.2893e-7
     - 410.29
     - 0.42692
   * - ff_hot_1v71
     - 924.55
     - 9.7354e-8
     - 1.0564e-7
     - 1.2009e-7
     - 1.2834e-7
     - 462.27
     - 0.36204
   * - ss_rclow_cold_1v71
     - 828.32
     - 9.7149e-8
     - 1.0555e-7
     - 1.2021e-7
     - 1.2859e-7
     - 414.16
     - 0.38965
   * - ss_rclow_cold_1v89
     - 933.4
     - 9.7361e-8
     - 1.0578e-7
     - 1.2005e-7
     - 1.2844e-7
     - 466.7
     - 0.39594
   * - ff_rchigh_hot_1v71
     - 825.96
     - 9.7355e-8
     - 1.0608e-7
     - 1.2e-7
     - 1.287e-7
     - 412.98
     - 0.38922
   * - ff_rchigh_hot_1v89
     - 874.36
     - 9.7149e-8
     - 1.059e-7
     - 1.2028e-7
     - 1.29e-7
     - 437.18
     - 0.40271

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
     - 17.075
     - 1.4348
     - 48.719
   * - ff_hot_1v71
     - 0.00019
     - 0.00010136
     - 17.164
     - 1.2954
     - 26.307
   * - ss_rclow_cold_1v71
     - 0.00016654
     - 9.364e-5
     - 15.372
     - 1.371
     - 25.733
   * - ss_rclow_cold_1v89
     - 0.00017607
     - 9.8628e-5
     - 16.118
     - 1.4296
     - 44.084
   * - ff_rchigh_hot_1v71
     - 0.00020799
     - 0.00010366
     - 13.435
     - 1.3007
     - 24.88
   * - ff_rchigh_hot_1v89
     - 0.00022029
     - 0.00010795
     - 17.051
     - 1.3289
     - 31.683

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
     - 1074.1
     - 1.3696
     - 26.59
     - 62.858
     - 36.267
   * - ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
     - 2
     - 1
     - 770.72
     - 1.322
     - 24.713
     - 62.858
     - 38.144
   * - ss_rclow_cold_1v71 lo_dbm=0.0 lo_ghz=4.8
     - 1
     - 1
     - 783.58
     - 1.3401
     - 23.871
     - 62.858
     - 38.987
   * - ss_rclow_cold_1v89 lo_dbm=0.0 lo_ghz=4.8
     - 1
     - 1
     - 983.52
     - 1.4128
     - 23.247
     - 62.858
     - 39.61
   * - ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
     - 0
     - 1
     - 896.95
     - 1.2684
     - 27.42
     - 62.858
     - 35.438
   * - ff_rchigh_hot_1v89 lo_dbm=0.0 lo_ghz=4.8
     - 0
     - 1
     - 1052.3
     - 1.3531
     - 25.128
     - 62.858
     - 37.729

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure
   * - powerdown
     - met on the schematic
     - 0.03231281 uA (at most 10) at ff_rchigh_hot_1v89; 6 values from 0.0010566 to 0.032313
   * - core_start
     - met on the schematic
     - 410.2887 mV (at least 200) at ss_cold_1v89; 6 values from 410.29 to 466.7
   * - bias_start
     - met on the schematic
     - 17.16443 ns (at most 20) at ff_hot_1v71; 6 values from 13.435 to 17.164
   * - inj_overdrive
     - met on the schematic
     - 132.2019 mV (at least 100) at ss_rclow_cold_1v71; 6 values from 132.2 to 220.12
   * - inpair_vdg
     - met on the schematic
     - 0.2114575 V (at most 1.95) at ff_rchigh_hot_1v89; 6 values from 0.18531 to 0.21146
   * - lock_band
     - met on the schematic
     - 1 (at least 1) at ss_cold_1v89 lo_dbm=0.0 lo_ghz=4.8; 6 values from 1 to 1
   * - lock_sens
     - met on the schematic
     - 1 (at least 1) at ss_cold_1v89 lo_dbm=0.0 lo_ghz=4.8; 6 values from 1 to 1
   * - swing
     - met on the schematic
     - 770.72 mV (at least 300) at ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 770.72 to 1074.1
   * - wake_lock
     - met on the schematic
     - 27.4197 ns (at most 60) at ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 23.247 to 27.42
   * - wake_ready
     - met on the schematic
     - 35.4378 ns (at least 0) at ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 35.438 to 39.61
   * - out_cm
     - met on the schematic
     - 1.26837 V (at least 1.2, at most 1.5) at ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 1.2684 to 1.4128
