Crossing runs
=============

The shortest bench of each block runs once at each crossing of process, passives, supply and temperature below,
which CI's three corners (tt, ss_cold, ff_hot) leave out. The rows are those of signoff/khor.toml, judged at
each crossing as at a corner. The lock case is 4.8 GHz at 0 dBm after band trim. Because --at sets the LO case
of every row, the lock bench's rows are all judged on that one case, lock_sens among them.

This file was written by runs/crossings.tcl (``make crossings``) at 2026-12-21 11:38 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 36.6 CPU minutes and 6.9 minutes of wall time.

::

    signoff sim runs/crossings.toml startup biasstart powerdown injop release --corner ss_cold_1v89,ff_hot_1v71,ss_rclow_cold_1v71,ss_rclow_cold_1v89,ff_rchigh_hot_1v71,ff_rchigh_hot_1v89 -j 6
    signoff sim runs/crossings.toml lock --corner ss_cold_1v89,ff_hot_1v71,ss_rclow_cold_1v71,ss_rclow_cold_1v89,ff_rchigh_hot_1v71,ff_rchigh_hot_1v89 --at lo_ghz=4.8 --at lo_dbm=0 -j 6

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
     - 0.0027911
     - 0.2133
   * - ff_hot_1v71
     - 0.015994
     - 0.18934
   * - ss_rclow_cold_1v71
     - 0.0010079
     - 0.18701
   * - ss_rclow_cold_1v89
     - 0.0011064
     - 0.18717
   * - ff_rchigh_hot_1v71
     - 0.031346
     - 0.21478
   * - ff_rchigh_hot_1v89
     - 0.032127
     - 0.21492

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
     - 562.78
     - 9.7402e-8
     - 1.0673e-7
     - 1.2018e-7
     - 1.2945e-7
     - 281.39
     - 0.58125
     - 4.2894
   * - ff_hot_1v71
     - 600.05
     - 9.7371e-8
     - 1.0561e-7
     - 1.2037e-7
     - 1.2856e-7
     - 300.02
     - 0.55716
     - 4.856
   * - ss_rclow_cold_1v71
     - 568.03
     - 9.7253e-8
     - 1.0584e-7
     - 1.2037e-7
     - 1.2892e-7
     - 284.01
     - 0.51332
     - 4.6586
   * - ss_rclow_cold_1v89
     - 641.13
     - 9.7151e-8
     - 1.058e-7
     - 1.2001e-7
     - 1.2861e-7
     - 320.56
     - 0.53153
     - 4.6247
   * - ff_rchigh_hot_1v71
     - 531.47
     - 9.7081e-8
     - 1.0596e-7
     - 1.201e-7
     - 1.2892e-7
     - 265.73
     - 0.5695
     - 4.5058
   * - ff_rchigh_hot_1v89
     - 566.97
     - 9.7277e-8
     - 1.0621e-7
     - 1.2043e-7
     - 1.2931e-7
     - 283.48
     - 0.58604
     - 4.4791

biasstart bench:

.. list-table::
   :header-rows: 1

   * - Case
     - final_n
     - final_p
     - final_i
     - settle_ns
     - vinj_settle_ns
     - final_cmi
     - vcmi_settle_ns
   * - ss_cold_1v89
     - 0.00018376
     - 0.00010033
     - 6.3837e-5
     - 14.861
     - 11.261
     - 1.4348
     - 47.56
   * - ff_hot_1v71
     - 0.00019
     - 0.00010136
     - 7.3233e-5
     - 13.721
     - 10.851
     - 1.2954
     - 24.095
   * - ss_rclow_cold_1v71
     - 0.00016654
     - 9.364e-5
     - 5.9726e-5
     - 13.425
     - 10.811
     - 1.371
     - 24.991
   * - ss_rclow_cold_1v89
     - 0.00017607
     - 9.8628e-5
     - 6.2769e-5
     - 14.979
     - 13.179
     - 1.4295
     - 42.755
   * - ff_rchigh_hot_1v71
     - 0.00020799
     - 0.00010366
     - 7.4684e-5
     - 13.636
     - 11.302
     - 1.3007
     - 23.01
   * - ff_rchigh_hot_1v89
     - 0.00022029
     - 0.00010795
     - 7.7151e-5
     - 14.226
     - 11.53
     - 1.3289
     - 29.615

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

release bench:

.. list-table::
   :header-rows: 1

   * - Case
     - early_first
     - early_last
     - late_last
     - off_first
     - off_last
     - late_first
     - late_end
     - overdrive_mv
     - drift_pct
     - drift_signed_pct
     - outen_step_pct
     - f2_ghz
   * - ss_cold_1v89
     - 1.2373e-8
     - 1.7038e-8
     - 9.2324e-8
     - 1.0415e-7
     - 1.1342e-7
     - 7.3444e-8
     - 9.2092e-8
     - 127.09
     - 0.056704
     - -0.056704
     - 0.56441
     - 4.29
   * - ff_hot_1v71
     - 1.2379e-8
     - 1.6491e-8
     - 9.205e-8
     - 1.0413e-7
     - 1.1232e-7
     - 7.5371e-8
     - 9.1844e-8
     - 197.2
     - 0.133
     - 0.133
     - 0.55623
     - 4.8565
   * - ss_rclow_cold_1v71
     - 1.2453e-8
     - 1.6768e-8
     - 9.211e-8
     - 1.0428e-7
     - 1.1282e-7
     - 7.4722e-8
     - 9.1895e-8
     - 120.46
     - 0.4867
     - -0.4867
     - 0.53395
     - 4.6584
   * - ss_rclow_cold_1v89
     - 1.2215e-8
     - 1.6537e-8
     - 9.1989e-8
     - 1.0425e-7
     - 1.1285e-7
     - 7.4475e-8
     - 9.1773e-8
     - 124.03
     - 0.071332
     - 0.071332
     - 0.54529
     - 4.6249
   * - ff_rchigh_hot_1v71
     - 1.2171e-8
     - 1.6589e-8
     - 9.2258e-8
     - 1.044e-7
     - 1.1323e-7
     - 7.4284e-8
     - 9.2037e-8
     - 196.92
     - 0.45
     - 0.45
     - 0.56243
     - 4.5063
   * - ff_rchigh_hot_1v89
     - 1.2243e-8
     - 1.6711e-8
     - 9.1958e-8
     - 1.0417e-7
     - 1.1305e-7
     - 7.3873e-8
     - 9.1735e-8
     - 206.99
     - 0.046669
     - -0.046669
     - 0.57398
     - 4.4787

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
     - 1091.1
     - 1.3507
     - 25.672
     - 65.257
     - 39.585
   * - ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
     - 2
     - 1
     - 767.77
     - 1.2847
     - 25.45
     - 65.257
     - 39.807
   * - ss_rclow_cold_1v71 lo_dbm=0.0 lo_ghz=4.8
     - 1
     - 1
     - 787.12
     - 1.3138
     - 25.655
     - 65.257
     - 39.602
   * - ss_rclow_cold_1v89 lo_dbm=0.0 lo_ghz=4.8
     - 1
     - 1
     - 974.38
     - 1.3872
     - 25.448
     - 65.257
     - 39.81
   * - ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
     - 0
     - 1
     - 906.49
     - 1.2421
     - 25.669
     - 65.257
     - 39.589
   * - ff_rchigh_hot_1v89 lo_dbm=0.0 lo_ghz=4.8
     - 0
     - 1
     - 1057.4
     - 1.3243
     - 25.668
     - 65.257
     - 39.59

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure
   * - powerdown
     - met on the schematic
     - 0.03212748 uA (at most 10) at ff_rchigh_hot_1v89; 6 values from 0.0010079 to 0.032127
   * - core_start
     - met on the schematic
     - 265.7333 mV (at least 200) at ff_rchigh_hot_1v71; 6 values from 265.73 to 320.56
   * - bias_start
     - met on the schematic
     - 14.97918 ns (at most 20) at ss_rclow_cold_1v89; 6 values from 13.425 to 14.979
   * - inj_overdrive
     - met on the schematic
     - 115.4088 mV (at least 100) at ss_rclow_cold_1v71; 6 values from 115.41 to 199.63
   * - inpair_vdg
     - met on the schematic
     - 0.2149193 V (at most 1.95) at ff_rchigh_hot_1v89; 6 values from 0.18701 to 0.21492
   * - release_drift
     - met on the schematic
     - 0.4866954 % (at most 1) at ss_rclow_cold_1v71; 6 values from 0.046669 to 0.4867
   * - release_drift_aim
     - missed on the schematic
     - 0.4866954 % (at most 0.4) at ss_rclow_cold_1v71; 6 values from 0.046669 to 0.4867, 2 outside
   * - release_overdrive
     - met on the schematic
     - 120.4574 mV (at least 100) at ss_rclow_cold_1v71; 6 values from 120.46 to 206.99
   * - lock_band
     - met on the schematic
     - 1 (at least 1) at ss_cold_1v89 lo_dbm=0.0 lo_ghz=4.8; 6 values from 1 to 1
   * - lock_sens
     - met on the schematic
     - 1 (at least 1) at ss_cold_1v89 lo_dbm=0.0 lo_ghz=4.8; 6 values from 1 to 1
   * - swing
     - met on the schematic
     - 767.774 mV (at least 300) at ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 767.77 to 1091.1
   * - wake_lock
     - met on the schematic
     - 25.6722 ns (at most 60) at ss_cold_1v89 lo_dbm=0.0 lo_ghz=4.8; 6 values from 25.448 to 25.672
   * - wake_ready
     - met on the schematic
     - 39.5853 ns (at least 0) at ss_cold_1v89 lo_dbm=0.0 lo_ghz=4.8; 6 values from 39.585 to 39.81
   * - out_cm
     - met on the schematic
     - 1.24211 V (at least 1.2, at most 1.5) at ff_rchigh_hot_1v71 lo_dbm=0.0 lo_ghz=4.8; 6 values from 1.2421 to 1.3872
   * - wake_lock_sens
     - met on the schematic
     - 25.6722 ns (at most 60) at ss_cold_1v89 lo_dbm=0.0 lo_ghz=4.8; 6 values from 25.448 to 25.672
   * - wake_ready_sens
     - met on the schematic
     - 39.5853 ns (at least 0) at ss_cold_1v89 lo_dbm=0.0 lo_ghz=4.8; 6 values from 39.585 to 39.81
