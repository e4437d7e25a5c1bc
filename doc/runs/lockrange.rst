Lock-range attempts
===================

We widen the lock range one lever at a time, against the signed-off design at commit 44ee9be. Each entry is one
version of the design, built in its own copy under build/lockrange with make netlists rtl layout: the baseline
(that commit as it is), each attempt in runs/lockrange (a patch applied to that commit), and as_built (the
current commit). Every copy gets the current tree's runs/lockrange.toml, and benches/loss.sp where the loss
bench runs, so the same benches judge every entry. As in the sign-off run, each copy simulates khor_core as
extracted from its own layout and the other cells from their schematics. The benches run at tt, ss_cold, ff_hot,
one call a corner, so that each corner's rows are judged on their own: edges (both lock edges at 0 dBm after
trim, to 40 MHz), divide (the whole circuit from en at 4.8 GHz and 0 dBm, band 01), startup (the free-running
core from power-down), lock (the whole circuit from en after trim, at 4.5 and 5.0 GHz and 0 dBm), and loss (the
loss budget). Because --at sets the LO case of every row, the lock bench's rows are judged on these two cases
alone, lock_sens among them.

This file was written by runs/lockrange.tcl (``make lockrange``) at 2026-12-21 06:53 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 140.9 CPU minutes and 26.8 minutes of wall time.

::

    cd build/lockrange/baseline && signoff sim runs/lockrange.toml edges divide startup loss --corner tt -j 1
    cd build/lockrange/baseline && signoff sim runs/lockrange.toml edges divide startup loss --corner ss_cold -j 1
    cd build/lockrange/baseline && signoff sim runs/lockrange.toml edges divide startup loss --corner ff_hot -j 1
    cd build/lockrange/baseline && signoff sim runs/lockrange.toml lock --at lo_ghz=4.5,5.0 --at lo_dbm=0 --corner tt -j 1
    cd build/lockrange/baseline && signoff sim runs/lockrange.toml lock --at lo_ghz=4.5,5.0 --at lo_dbm=0 --corner ss_cold -j 1
    cd build/lockrange/baseline && signoff sim runs/lockrange.toml lock --at lo_ghz=4.5,5.0 --at lo_dbm=0 --corner ff_hot -j 1
    cd build/lockrange/1_current && signoff sim runs/lockrange.toml edges divide startup loss --corner tt -j 1
    cd build/lockrange/1_current && signoff sim runs/lockrange.toml edges divide startup loss --corner ss_cold -j 1
    cd build/lockrange/1_current && signoff sim runs/lockrange.toml edges divide startup loss --corner ff_hot -j 1
    cd build/lockrange/1_current && signoff sim runs/lockrange.toml lock --at lo_ghz=4.5,5.0 --at lo_dbm=0 --corner tt -j 1
    cd build/lockrange/1_current && signoff sim runs/lockrange.toml lock --at lo_ghz=4.5,5.0 --at lo_dbm=0 --corner ss_cold -j 1
    cd build/lockrange/1_current && signoff sim runs/lockrange.toml lock --at lo_ghz=4.5,5.0 --at lo_dbm=0 --corner ff_hot -j 1
    cd build/lockrange/2_injection && signoff sim runs/lockrange.toml edges divide startup loss --corner tt -j 1
    cd build/lockrange/2_injection && signoff sim runs/lockrange.toml edges divide startup loss --corner ss_cold -j 1
    cd build/lockrange/2_injection && signoff sim runs/lockrange.toml edges divide startup loss --corner ff_hot -j 1
    cd build/lockrange/2_injection && signoff sim runs/lockrange.toml lock --at lo_ghz=4.5,5.0 --at lo_dbm=0 --corner tt -j 1
    cd build/lockrange/2_injection && signoff sim runs/lockrange.toml lock --at lo_ghz=4.5,5.0 --at lo_dbm=0 --corner ss_cold -j 1
    cd build/lockrange/2_injection && signoff sim runs/lockrange.toml lock --at lo_ghz=4.5,5.0 --at lo_dbm=0 --corner ff_hot -j 1
    cd build/lockrange/3_capacitance && signoff sim runs/lockrange.toml edges divide startup loss --corner tt -j 1
    cd build/lockrange/3_capacitance && signoff sim runs/lockrange.toml edges divide startup loss --corner ss_cold -j 1
    cd build/lockrange/3_capacitance && signoff sim runs/lockrange.toml edges divide startup loss --corner ff_hot -j 1
    cd build/lockrange/3_capacitance && signoff sim runs/lockrange.toml lock --at lo_ghz=4.5,5.0 --at lo_dbm=0 --corner tt -j 1
    cd build/lockrange/3_capacitance && signoff sim runs/lockrange.toml lock --at lo_ghz=4.5,5.0 --at lo_dbm=0 --corner ss_cold -j 1
    cd build/lockrange/3_capacitance && signoff sim runs/lockrange.toml lock --at lo_ghz=4.5,5.0 --at lo_dbm=0 --corner ff_hot -j 1

Entries
-------

Baseline (baseline)
~~~~~~~~~~~~~~~~~~~

The signed-off design at commit 44ee9be, with no patch.

Less core current (1_current)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core tail MT goes from 40 to 30 fingers of 10/0.5, so the core runs on 3 mA instead of 4 mA. The tank's loss
is set mostly by the injection branch, and the lock range should not depend on the tail current to first order,
so this attempt asks how much range the extra milliampere buys and what the start-up margin at ss_cold becomes
without it.

Stronger injection for the same static loading (2_injection)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MI's conductance swing follows its width times the LO swing on its gate, while the loading that it puts across
coil 1 follows its width times its overdrive. The vinj replica gets a sixth 2 um finger, so its density falls
from 40 to 33 uA/um and MI's overdrive from 134 to 117 mV at ss_cold (180 to 161 mV at tt), and MI and its twin
MID go from 12 to 14 fingers. The channel conductance across coil 1 stays about where it was while the
modulation that the LO gives it grows by about a sixth.

Less tank capacitance (3_capacitance)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At a fixed 2 f0 the lock range follows 1 / C, and the tank's capacitance is set by the coil inductance. Each
coil goes from 6 nH (4 turns of 16 um metal5) to 8.2 nH (5 turns of 14 um at the same 440 um outer diameter),
which cuts the capacitance needed at 2.4 GHz by about a quarter. The winding's own capacitance grows with its
length (csub 940 fF and cturn 630 fF per coil, from the same metal5 figures), so the fixed capacitors CT1 and
CT2 go from 8.15 to 3.2 um and reach the positive strap through a metal4 jumper. The band units and their
switches shrink to about 0.73 of their area and width, so each step stays near 3.5% of frequency. The odd mode
stays above the LO band (loss bench).

Summary
-------

The code is the band code (band[1:0]) that the trim picked, and 2 f0 the core's free-running frequency there,
doubled, from the bench's log. The margins lie beyond the ends of the 4.5 to 5.0 GHz band. The active current is
from divide and core_start is the startup bench's tank peak. The least swing and the output common mode are
taken over the two lock cases. An edge marked at bound lies within 40 MHz of its search bound (4.0 or 5.6 GHz in
the signed-off design's edges bench, 3.6 or 6.2 GHz from the commit that widened it), so the true edge may lie
beyond it. The stretch figure is a lock range of at least 22% at tt.

.. list-table::
   :header-rows: 1

   * - Entry
     - Corner
     - Code
     - 2 f0 (GHz)
     - Lower edge (GHz)
     - Upper edge (GHz)
     - Range (%)
     - Below 4.5 GHz (%)
     - Above 5.0 GHz (%)
     - Active current (mA)
     - core_start (mV)
     - Least swing (mV)
     - Output common mode (V)
     - Rows missed
   * - baseline
     - tt
     - 01
     - 4.6691
     - 4.3047
     - 5.2281
     - 19.374
     - 4.3403
     - 4.5625
     - 10.307
     - 443.73
     - 928.01
     - 1.3385 to 1.3417
     - lock_range
   * - baseline
     - ss_cold
     - 00
     - 4.5632
     - 4.1641
     - 5.2016
     - 22.155
     - 7.4653
     - 4.0312
     - 9.0501
     - 371.3
     - 854.4
     - 1.2917 to 1.2973
     - none
   * - baseline
     - ff_hot
     - 10
     - 4.7303
     - 4.4219
     - 5.175
     - 15.695
     - 1.7361
     - 3.5
     - 11.215
     - 483.36
     - 875.16
     - 1.4081 to 1.4084
     - lock_range
   * - 1_current
     - tt
     - 01
     - 4.6301
     - 4.2812
     - 5.2281
     - 19.915
     - 4.8611
     - 4.5625
     - 9.3882
     - 307.16
     - 862.09
     - 1.3419 to 1.3446
     - lock_range
   * - 1_current
     - ss_cold
     - 00
     - 4.5185
     - 4.1406
     - 5.2016
     - 22.713
     - 7.9861
     - 4.0312
     - 8.2713
     - 257.3
     - 808.03
     - 1.2951 to 1.3004
     - none
   * - 1_current
     - ff_hot
     - 10
     - 4.7156
     - 4.3984
     - 5.2016
     - 16.732
     - 2.2569
     - 4.0312
     - 10.24
     - 336.2
     - 765.05
     - 1.4097 to 1.4104
     - lock_range
   * - 2_injection
     - tt
     - 01
     - 4.6121
     - 4.2578
     - 5.2016
     - 19.954
     - 5.3819
     - 4.0312
     - 10.305
     - 422.37
     - 913.55
     - 1.338 to 1.3427
     - lock_range
   * - 2_injection
     - ss_cold
     - 00
     - 4.5065
     - 4.1172
     - 5.175
     - 22.768
     - 8.5069
     - 3.5
     - 9.0467
     - 353.84
     - 844.09
     - 1.2925 to 1.2977
     - none
   * - 2_injection
     - ff_hot
     - 10
     - 4.6792
     - 4.375
     - 5.1484
     - 16.243
     - 2.7778
     - 2.9688
     - 11.214
     - 462.46
     - 848.11
     - 1.4076 to 1.4094
     - lock_range
   * - 3_capacitance
     - tt
     - 01
     - 4.7622
     - 4.2578
     - 5.5734 (at bound)
     - 26.764
     - 5.3819
     - 11.469
     - 10.311
     - 456.21
     - 959.43
     - 1.3376 to 1.3399
     - none
   * - 3_capacitance
     - ss_cold
     - 00
     - 4.6656
     - 4.0938
     - 5.5734 (at bound)
     - 30.613
     - 9.0278
     - 11.469
     - 9.0618
     - 382.64
     - 909.69
     - 1.2917 to 1.2944
     - none
   * - 3_capacitance
     - ff_hot
     - 11
     - 4.6225
     - 4.2578
     - 5.2547
     - 20.959
     - 5.3819
     - 5.0938
     - 11.216
     - 496.74
     - 895.25
     - 1.4062 to 1.408
     - lock_range

Figures
-------

baseline
~~~~~~~~

divide bench:

.. list-table::
   :header-rows: 1

   * - Case
     - iavdd_ma
     - locked
     - lock_ns
     - ready_margin_ns
   * - tt
     - 10.307
     - 1
     - 25.548
     - 37.309
   * - ss_cold
     - 9.0501
     - 1
     - 26.611
     - 36.246
   * - ff_hot
     - 11.215
     - 1
     - 25.944
     - 36.914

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
   * - tt
     - 887.46
     - 9.7053e-8
     - 1.056e-7
     - 1.2009e-7
     - 1.2861e-7
     - 443.73
     - 0.39761
     - 4.6785
   * - ss_cold
     - 742.61
     - 9.7003e-8
     - 1.0609e-7
     - 1.2013e-7
     - 1.2919e-7
     - 371.3
     - 0.39457
     - 4.4011
   * - ff_hot
     - 966.73
     - 9.709e-8
     - 1.0526e-7
     - 1.2032e-7
     - 1.2845e-7
     - 483.36
     - 0.40646
     - 4.8979

edges bench:

.. list-table::
   :header-rows: 1

   * - Case
     - trim_code
     - lower_ghz
     - upper_ghz
     - range_pct
     - lower_margin_pct
     - upper_margin_pct
   * - tt
     - 1
     - 4.3047
     - 5.2281
     - 19.374
     - 4.3403
     - 4.5625
   * - ss_cold
     - 0
     - 4.1641
     - 5.2016
     - 22.155
     - 7.4653
     - 4.0312
   * - ff_hot
     - 2
     - 4.4219
     - 5.175
     - 15.695
     - 1.7361
     - 3.5

loss bench:

.. list-table::
   :header-rows: 1

   * - Case
     - f_peak_ghz
     - f_odd_ghz
     - z_peak_ohm
     - z_peak_inj_off_ohm
     - share_xfmr_pct
     - share_band_pct
     - share_inj_pct
     - share_core_rest_pct
     - r_inj_ohm
   * - tt
     - 2.34
     - 6.02
     - 197.63
     - 1155.3
     - 14.719
     - 1.1437
     - 66.642
     - 17.496
     - 296.56
   * - ss_cold
     - 2.164
     - 5.61
     - 175.57
     - 1070
     - 15.374
     - 1.0429
     - 72.119
     - 11.464
     - 243.44
   * - ff_hot
     - 2.508
     - 6.36
     - 227.67
     - 1210.3
     - 14.701
     - 1.3785
     - 55.778
     - 28.142
     - 408.19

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
   * - tt lo_dbm=0.0 lo_ghz=4.5
     - 1
     - 1
     - 967.25
     - 1.3385
     - 30.45
     - 62.858
     - 32.407
   * - tt lo_dbm=0.0 lo_ghz=5.0
     - 1
     - 1
     - 928.01
     - 1.3417
     - 24.538
     - 62.858
     - 38.32
   * - ss_cold lo_dbm=0.0 lo_ghz=4.5
     - 0
     - 1
     - 899.56
     - 1.2917
     - 29.355
     - 62.858
     - 33.503
   * - ss_cold lo_dbm=0.0 lo_ghz=5.0
     - 0
     - 1
     - 854.4
     - 1.2973
     - 26.346
     - 62.858
     - 36.511
   * - ff_hot lo_dbm=0.0 lo_ghz=4.5
     - 2
     - 1
     - 923.79
     - 1.4081
     - 29.768
     - 62.858
     - 33.089
   * - ff_hot lo_dbm=0.0 lo_ghz=5.0
     - 2
     - 1
     - 875.16
     - 1.4084
     - 23.733
     - 62.858
     - 39.124

1_current
~~~~~~~~~

divide bench:

.. list-table::
   :header-rows: 1

   * - Case
     - iavdd_ma
     - locked
     - lock_ns
     - ready_margin_ns
   * - tt
     - 9.3882
     - 1
     - 25.549
     - 37.309
   * - ss_cold
     - 8.2713
     - 1
     - 25.778
     - 37.079
   * - ff_hot
     - 10.24
     - 1
     - 25.944
     - 36.913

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
   * - tt
     - 614.31
     - 9.7069e-8
     - 1.057e-7
     - 1.2031e-7
     - 1.2891e-7
     - 307.16
     - 0.41398
     - 4.6362
   * - ss_cold
     - 514.6
     - 9.7058e-8
     - 1.0625e-7
     - 1.2044e-7
     - 1.296e-7
     - 257.3
     - 0.4155
     - 4.3521
   * - ff_hot
     - 672.4
     - 9.7191e-8
     - 1.0538e-7
     - 1.2009e-7
     - 1.2825e-7
     - 336.2
     - 0.3928
     - 4.8816

edges bench:

.. list-table::
   :header-rows: 1

   * - Case
     - trim_code
     - lower_ghz
     - upper_ghz
     - range_pct
     - lower_margin_pct
     - upper_margin_pct
   * - tt
     - 1
     - 4.2812
     - 5.2281
     - 19.915
     - 4.8611
     - 4.5625
   * - ss_cold
     - 0
     - 4.1406
     - 5.2016
     - 22.713
     - 7.9861
     - 4.0312
   * - ff_hot
     - 2
     - 4.3984
     - 5.2016
     - 16.732
     - 2.2569
     - 4.0312

loss bench:

.. list-table::
   :header-rows: 1

   * - Case
     - f_peak_ghz
     - f_odd_ghz
     - z_peak_ohm
     - z_peak_inj_off_ohm
     - share_xfmr_pct
     - share_band_pct
     - share_inj_pct
     - share_core_rest_pct
     - r_inj_ohm
   * - tt
     - 2.34
     - 6.02
     - 197.63
     - 1155.3
     - 14.719
     - 1.1437
     - 66.642
     - 17.496
     - 296.56
   * - ss_cold
     - 2.164
     - 5.61
     - 175.57
     - 1070
     - 15.374
     - 1.0429
     - 72.119
     - 11.464
     - 243.44
   * - ff_hot
     - 2.508
     - 6.36
     - 227.67
     - 1210.3
     - 14.701
     - 1.3785
     - 55.778
     - 28.142
     - 408.19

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
   * - tt lo_dbm=0.0 lo_ghz=4.5
     - 1
     - 1
     - 918.39
     - 1.3419
     - 25.831
     - 62.858
     - 37.026
   * - tt lo_dbm=0.0 lo_ghz=5.0
     - 1
     - 1
     - 862.09
     - 1.3446
     - 24.938
     - 62.858
     - 37.92
   * - ss_cold lo_dbm=0.0 lo_ghz=4.5
     - 0
     - 1
     - 861.26
     - 1.2951
     - 28.468
     - 62.858
     - 34.39
   * - ss_cold lo_dbm=0.0 lo_ghz=5.0
     - 0
     - 1
     - 808.03
     - 1.3004
     - 25.546
     - 62.858
     - 37.312
   * - ff_hot lo_dbm=0.0 lo_ghz=4.5
     - 2
     - 1
     - 825.02
     - 1.4097
     - 29.77
     - 62.858
     - 33.087
   * - ff_hot lo_dbm=0.0 lo_ghz=5.0
     - 2
     - 1
     - 765.05
     - 1.4104
     - 23.531
     - 62.858
     - 39.327

2_injection
~~~~~~~~~~~

divide bench:

.. list-table::
   :header-rows: 1

   * - Case
     - iavdd_ma
     - locked
     - lock_ns
     - ready_margin_ns
   * - tt
     - 10.305
     - 1
     - 25.342
     - 37.515
   * - ss_cold
     - 9.0467
     - 1
     - 26.613
     - 36.245
   * - ff_hot
     - 11.214
     - 1
     - 25.531
     - 37.326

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
   * - tt
     - 844.74
     - 9.7325e-8
     - 1.0598e-7
     - 1.2021e-7
     - 1.2883e-7
     - 422.37
     - 0.39882
     - 4.6217
   * - ss_cold
     - 707.69
     - 9.7126e-8
     - 1.0632e-7
     - 1.2007e-7
     - 1.2923e-7
     - 353.84
     - 0.37772
     - 4.3502
   * - ff_hot
     - 924.92
     - 9.7355e-8
     - 1.0562e-7
     - 1.2002e-7
     - 1.2825e-7
     - 462.46
     - 0.39525
     - 4.8425

edges bench:

.. list-table::
   :header-rows: 1

   * - Case
     - trim_code
     - lower_ghz
     - upper_ghz
     - range_pct
     - lower_margin_pct
     - upper_margin_pct
   * - tt
     - 1
     - 4.2578
     - 5.2016
     - 19.954
     - 5.3819
     - 4.0312
   * - ss_cold
     - 0
     - 4.1172
     - 5.175
     - 22.768
     - 8.5069
     - 3.5
   * - ff_hot
     - 2
     - 4.375
     - 5.1484
     - 16.243
     - 2.7778
     - 2.9688

loss bench:

.. list-table::
   :header-rows: 1

   * - Case
     - f_peak_ghz
     - f_odd_ghz
     - z_peak_ohm
     - z_peak_inj_off_ohm
     - share_xfmr_pct
     - share_band_pct
     - share_inj_pct
     - share_core_rest_pct
     - r_inj_ohm
   * - tt
     - 2.336
     - 6.01
     - 197.74
     - 1154.8
     - 14.785
     - 1.1408
     - 66.778
     - 17.296
     - 296.12
   * - ss_cold
     - 2.16
     - 5.6
     - 175.67
     - 1069.4
     - 15.45
     - 1.0399
     - 72.216
     - 11.294
     - 243.25
   * - ff_hot
     - 2.504
     - 6.35
     - 228.31
     - 1210.1
     - 14.794
     - 1.3786
     - 55.932
     - 27.895
     - 408.23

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
   * - tt lo_dbm=0.0 lo_ghz=4.5
     - 1
     - 1
     - 961.23
     - 1.338
     - 28.013
     - 62.858
     - 34.845
   * - tt lo_dbm=0.0 lo_ghz=5.0
     - 1
     - 1
     - 913.55
     - 1.3427
     - 25.14
     - 62.858
     - 37.718
   * - ss_cold lo_dbm=0.0 lo_ghz=4.5
     - 0
     - 1
     - 888.64
     - 1.2925
     - 28.914
     - 62.858
     - 33.944
   * - ss_cold lo_dbm=0.0 lo_ghz=5.0
     - 0
     - 1
     - 844.09
     - 1.2977
     - 26.547
     - 62.858
     - 36.31
   * - ff_hot lo_dbm=0.0 lo_ghz=4.5
     - 2
     - 1
     - 927.36
     - 1.4076
     - 28.887
     - 62.858
     - 33.97
   * - ff_hot lo_dbm=0.0 lo_ghz=5.0
     - 2
     - 1
     - 848.11
     - 1.4094
     - 23.936
     - 62.858
     - 38.922

3_capacitance
~~~~~~~~~~~~~

divide bench:

.. list-table::
   :header-rows: 1

   * - Case
     - iavdd_ma
     - locked
     - lock_ns
     - ready_margin_ns
   * - tt
     - 10.311
     - 1
     - 26.581
     - 36.276
   * - ss_cold
     - 9.0618
     - 1
     - 26.181
     - 36.676
   * - ff_hot
     - 11.216
     - 1
     - 25.731
     - 37.127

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
   * - tt
     - 912.42
     - 9.7031e-8
     - 1.0541e-7
     - 1.204e-7
     - 1.2873e-7
     - 456.21
     - 0.60869
     - 4.776
   * - ss_cold
     - 765.27
     - 9.7307e-8
     - 1.0622e-7
     - 1.2041e-7
     - 1.2927e-7
     - 382.64
     - 0.58671
     - 4.4877
   * - ff_hot
     - 993.48
     - 9.725e-8
     - 1.0531e-7
     - 1.2015e-7
     - 1.2816e-7
     - 496.74
     - 0.57835
     - 4.9636

edges bench:

.. list-table::
   :header-rows: 1

   * - Case
     - trim_code
     - lower_ghz
     - upper_ghz
     - range_pct
     - lower_margin_pct
     - upper_margin_pct
   * - tt
     - 1
     - 4.2578
     - 5.5734
     - 26.764
     - 5.3819
     - 11.469
   * - ss_cold
     - 0
     - 4.0938
     - 5.5734
     - 30.613
     - 9.0278
     - 11.469
   * - ff_hot
     - 3
     - 4.2578
     - 5.2547
     - 20.959
     - 5.3819
     - 5.0938

loss bench:

.. list-table::
   :header-rows: 1

   * - Case
     - f_peak_ghz
     - f_odd_ghz
     - z_peak_ohm
     - z_peak_inj_off_ohm
     - share_xfmr_pct
     - share_band_pct
     - share_inj_pct
     - share_core_rest_pct
     - r_inj_ohm
   * - tt
     - 2.364
     - 5.85
     - 205.43
     - 1564.7
     - 11.265
     - 0.96305
     - 70.844
     - 16.928
     - 290.02
   * - ss_cold
     - 2.156
     - 5.42
     - 182.72
     - 1469.2
     - 12.262
     - 0.85983
     - 76.436
     - 10.443
     - 239.18
   * - ff_hot
     - 2.548
     - 6.18
     - 237.46
     - 1618.6
     - 11.038
     - 1.0593
     - 58.996
     - 28.907
     - 402.51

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
   * - tt lo_dbm=0.0 lo_ghz=4.5
     - 1
     - 1
     - 980.76
     - 1.3376
     - 26.949
     - 62.858
     - 35.909
   * - tt lo_dbm=0.0 lo_ghz=5.0
     - 1
     - 1
     - 959.43
     - 1.3399
     - 24.926
     - 62.858
     - 37.932
   * - ss_cold lo_dbm=0.0 lo_ghz=4.5
     - 0
     - 1
     - 928.74
     - 1.2917
     - 29.794
     - 62.858
     - 33.063
   * - ss_cold lo_dbm=0.0 lo_ghz=5.0
     - 0
     - 1
     - 909.69
     - 1.2944
     - 26.533
     - 62.858
     - 36.325
   * - ff_hot lo_dbm=0.0 lo_ghz=4.5
     - 3
     - 1
     - 954.85
     - 1.4062
     - 26.227
     - 62.858
     - 36.63
   * - ff_hot lo_dbm=0.0 lo_ghz=5.0
     - 3
     - 1
     - 895.25
     - 1.408
     - 23.332
     - 62.858
     - 39.525

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure
   * - divide_tt (baseline)
     - met on the schematic
     - 1 (at least 1) at tt
   * - divide (baseline)
     - met on the schematic
     - 1 (at least 1) at tt
   * - active_current (baseline)
     - met on the schematic
     - 10.30735 mA (at most 14) at tt
   * - core_start (baseline)
     - met on the schematic
     - 443.7289 mV (at least 200) at tt
   * - lock_range (baseline)
     - missed on the schematic
     - 19.3739 % (at least 22) at tt
   * - divide_tt (baseline)
     - met on the schematic
     - 1 (at least 1) at ss_cold
   * - divide (baseline)
     - met on the schematic
     - 1 (at least 1) at ss_cold
   * - active_current (baseline)
     - met on the schematic
     - 9.050076 mA (at most 14) at ss_cold
   * - core_start (baseline)
     - met on the schematic
     - 371.3037 mV (at least 200) at ss_cold
   * - lock_range (baseline)
     - met on the schematic
     - 22.1555 % (at least 22) at ss_cold
   * - divide_tt (baseline)
     - met on the schematic
     - 1 (at least 1) at ff_hot
   * - divide (baseline)
     - met on the schematic
     - 1 (at least 1) at ff_hot
   * - active_current (baseline)
     - met on the schematic
     - 11.21475 mA (at most 14) at ff_hot
   * - core_start (baseline)
     - met on the schematic
     - 483.3628 mV (at least 200) at ff_hot
   * - lock_range (baseline)
     - missed on the schematic
     - 15.6952 % (at least 22) at ff_hot
   * - lock_band (baseline)
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - lock_sens (baseline)
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - swing (baseline)
     - met on the schematic
     - 928.007 mV (at least 300) at tt lo_dbm=0.0 lo_ghz=5.0; 2 values from 928.01 to 967.25
   * - wake_lock (baseline)
     - met on the schematic
     - 30.4503 ns (at most 60) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 24.538 to 30.45
   * - wake_ready (baseline)
     - met on the schematic
     - 32.4072 ns (at least 0) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 32.407 to 38.32
   * - out_cm (baseline)
     - met on the schematic
     - 1.33852 V (at least 1.2, at most 1.5) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 1.3385 to 1.3417
   * - lock_band (baseline)
     - met on the schematic
     - 1 (at least 1) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - lock_sens (baseline)
     - met on the schematic
     - 1 (at least 1) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - swing (baseline)
     - met on the schematic
     - 854.404 mV (at least 300) at ss_cold lo_dbm=0.0 lo_ghz=5.0; 2 values from 854.4 to 899.56
   * - wake_lock (baseline)
     - met on the schematic
     - 29.3548 ns (at most 60) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 26.346 to 29.355
   * - wake_ready (baseline)
     - met on the schematic
     - 33.5027 ns (at least 0) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 33.503 to 36.511
   * - out_cm (baseline)
     - met on the schematic
     - 1.29171 V (at least 1.2, at most 1.5) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 1.2917 to 1.2973
   * - lock_band (baseline)
     - met on the schematic
     - 1 (at least 1) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - lock_sens (baseline)
     - met on the schematic
     - 1 (at least 1) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - swing (baseline)
     - met on the schematic
     - 875.164 mV (at least 300) at ff_hot lo_dbm=0.0 lo_ghz=5.0; 2 values from 875.16 to 923.79
   * - wake_lock (baseline)
     - met on the schematic
     - 29.7682 ns (at most 60) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 23.733 to 29.768
   * - wake_ready (baseline)
     - met on the schematic
     - 33.0893 ns (at least 0) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 33.089 to 39.124
   * - out_cm (baseline)
     - met on the schematic
     - 1.40843 V (at least 1.2, at most 1.5) at ff_hot lo_dbm=0.0 lo_ghz=5.0; 2 values from 1.4081 to 1.4084
   * - divide_tt (1_current)
     - met on the schematic
     - 1 (at least 1) at tt
   * - divide (1_current)
     - met on the schematic
     - 1 (at least 1) at tt
   * - active_current (1_current)
     - met on the schematic
     - 9.388219 mA (at most 14) at tt
   * - core_start (1_current)
     - met on the schematic
     - 307.1556 mV (at least 200) at tt
   * - lock_range (1_current)
     - missed on the schematic
     - 19.9146 % (at least 22) at tt
   * - divide_tt (1_current)
     - met on the schematic
     - 1 (at least 1) at ss_cold
   * - divide (1_current)
     - met on the schematic
     - 1 (at least 1) at ss_cold
   * - active_current (1_current)
     - met on the schematic
     - 8.271271 mA (at most 14) at ss_cold
   * - core_start (1_current)
     - met on the schematic
     - 257.2996 mV (at least 200) at ss_cold
   * - lock_range (1_current)
     - met on the schematic
     - 22.7128 % (at least 22) at ss_cold
   * - divide_tt (1_current)
     - met on the schematic
     - 1 (at least 1) at ff_hot
   * - divide (1_current)
     - met on the schematic
     - 1 (at least 1) at ff_hot
   * - active_current (1_current)
     - met on the schematic
     - 10.23988 mA (at most 14) at ff_hot
   * - core_start (1_current)
     - met on the schematic
     - 336.1991 mV (at least 200) at ff_hot
   * - lock_range (1_current)
     - missed on the schematic
     - 16.7318 % (at least 22) at ff_hot
   * - lock_band (1_current)
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - lock_sens (1_current)
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - swing (1_current)
     - met on the schematic
     - 862.087 mV (at least 300) at tt lo_dbm=0.0 lo_ghz=5.0; 2 values from 862.09 to 918.39
   * - wake_lock (1_current)
     - met on the schematic
     - 25.8315 ns (at most 60) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 24.938 to 25.831
   * - wake_ready (1_current)
     - met on the schematic
     - 37.026 ns (at least 0) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 37.026 to 37.92
   * - out_cm (1_current)
     - met on the schematic
     - 1.34188 V (at least 1.2, at most 1.5) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 1.3419 to 1.3446
   * - lock_band (1_current)
     - met on the schematic
     - 1 (at least 1) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - lock_sens (1_current)
     - met on the schematic
     - 1 (at least 1) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - swing (1_current)
     - met on the schematic
     - 808.028 mV (at least 300) at ss_cold lo_dbm=0.0 lo_ghz=5.0; 2 values from 808.03 to 861.26
   * - wake_lock (1_current)
     - met on the schematic
     - 28.4679 ns (at most 60) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 25.546 to 28.468
   * - wake_ready (1_current)
     - met on the schematic
     - 34.3896 ns (at least 0) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 34.39 to 37.312
   * - out_cm (1_current)
     - met on the schematic
     - 1.29514 V (at least 1.2, at most 1.5) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 1.2951 to 1.3004
   * - lock_band (1_current)
     - met on the schematic
     - 1 (at least 1) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - lock_sens (1_current)
     - met on the schematic
     - 1 (at least 1) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - swing (1_current)
     - met on the schematic
     - 765.055 mV (at least 300) at ff_hot lo_dbm=0.0 lo_ghz=5.0; 2 values from 765.05 to 825.02
   * - wake_lock (1_current)
     - met on the schematic
     - 29.7701 ns (at most 60) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 23.531 to 29.77
   * - wake_ready (1_current)
     - met on the schematic
     - 33.0874 ns (at least 0) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 33.087 to 39.327
   * - out_cm (1_current)
     - met on the schematic
     - 1.41038 V (at least 1.2, at most 1.5) at ff_hot lo_dbm=0.0 lo_ghz=5.0; 2 values from 1.4097 to 1.4104
   * - divide_tt (2_injection)
     - met on the schematic
     - 1 (at least 1) at tt
   * - divide (2_injection)
     - met on the schematic
     - 1 (at least 1) at tt
   * - active_current (2_injection)
     - met on the schematic
     - 10.30467 mA (at most 14) at tt
   * - core_start (2_injection)
     - met on the schematic
     - 422.3677 mV (at least 200) at tt
   * - lock_range (2_injection)
     - missed on the schematic
     - 19.9537 % (at least 22) at tt
   * - divide_tt (2_injection)
     - met on the schematic
     - 1 (at least 1) at ss_cold
   * - divide (2_injection)
     - met on the schematic
     - 1 (at least 1) at ss_cold
   * - active_current (2_injection)
     - met on the schematic
     - 9.046729 mA (at most 14) at ss_cold
   * - core_start (2_injection)
     - met on the schematic
     - 353.8447 mV (at least 200) at ss_cold
   * - lock_range (2_injection)
     - met on the schematic
     - 22.7678 % (at least 22) at ss_cold
   * - divide_tt (2_injection)
     - met on the schematic
     - 1 (at least 1) at ff_hot
   * - divide (2_injection)
     - met on the schematic
     - 1 (at least 1) at ff_hot
   * - active_current (2_injection)
     - met on the schematic
     - 11.21414 mA (at most 14) at ff_hot
   * - core_start (2_injection)
     - met on the schematic
     - 462.459 mV (at least 200) at ff_hot
   * - lock_range (2_injection)
     - missed on the schematic
     - 16.2428 % (at least 22) at ff_hot
   * - lock_band (2_injection)
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - lock_sens (2_injection)
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - swing (2_injection)
     - met on the schematic
     - 913.553 mV (at least 300) at tt lo_dbm=0.0 lo_ghz=5.0; 2 values from 913.55 to 961.23
   * - wake_lock (2_injection)
     - met on the schematic
     - 28.0127 ns (at most 60) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 25.14 to 28.013
   * - wake_ready (2_injection)
     - met on the schematic
     - 34.8448 ns (at least 0) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 34.845 to 37.718
   * - out_cm (2_injection)
     - met on the schematic
     - 1.33798 V (at least 1.2, at most 1.5) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 1.338 to 1.3427
   * - lock_band (2_injection)
     - met on the schematic
     - 1 (at least 1) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - lock_sens (2_injection)
     - met on the schematic
     - 1 (at least 1) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - swing (2_injection)
     - met on the schematic
     - 844.094 mV (at least 300) at ss_cold lo_dbm=0.0 lo_ghz=5.0; 2 values from 844.09 to 888.64
   * - wake_lock (2_injection)
     - met on the schematic
     - 28.9138 ns (at most 60) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 26.547 to 28.914
   * - wake_ready (2_injection)
     - met on the schematic
     - 33.9437 ns (at least 0) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 33.944 to 36.31
   * - out_cm (2_injection)
     - met on the schematic
     - 1.29252 V (at least 1.2, at most 1.5) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 1.2925 to 1.2977
   * - lock_band (2_injection)
     - met on the schematic
     - 1 (at least 1) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - lock_sens (2_injection)
     - met on the schematic
     - 1 (at least 1) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - swing (2_injection)
     - met on the schematic
     - 848.105 mV (at least 300) at ff_hot lo_dbm=0.0 lo_ghz=5.0; 2 values from 848.11 to 927.36
   * - wake_lock (2_injection)
     - met on the schematic
     - 28.8872 ns (at most 60) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 23.936 to 28.887
   * - wake_ready (2_injection)
     - met on the schematic
     - 33.9703 ns (at least 0) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 33.97 to 38.922
   * - out_cm (2_injection)
     - met on the schematic
     - 1.40941 V (at least 1.2, at most 1.5) at ff_hot lo_dbm=0.0 lo_ghz=5.0; 2 values from 1.4076 to 1.4094
   * - divide_tt (3_capacitance)
     - met on the schematic
     - 1 (at least 1) at tt
   * - divide (3_capacitance)
     - met on the schematic
     - 1 (at least 1) at tt
   * - active_current (3_capacitance)
     - met on the schematic
     - 10.31109 mA (at most 14) at tt
   * - core_start (3_capacitance)
     - met on the schematic
     - 456.2105 mV (at least 200) at tt
   * - lock_range (3_capacitance)
     - met on the schematic
     - 26.7641 % (at least 22) at tt
   * - divide_tt (3_capacitance)
     - met on the schematic
     - 1 (at least 1) at ss_cold
   * - divide (3_capacitance)
     - met on the schematic
     - 1 (at least 1) at ss_cold
   * - active_current (3_capacitance)
     - met on the schematic
     - 9.061806 mA (at most 14) at ss_cold
   * - core_start (3_capacitance)
     - met on the schematic
     - 382.6356 mV (at least 200) at ss_cold
   * - lock_range (3_capacitance)
     - met on the schematic
     - 30.6126 % (at least 22) at ss_cold
   * - divide_tt (3_capacitance)
     - met on the schematic
     - 1 (at least 1) at ff_hot
   * - divide (3_capacitance)
     - met on the schematic
     - 1 (at least 1) at ff_hot
   * - active_current (3_capacitance)
     - met on the schematic
     - 11.21618 mA (at most 14) at ff_hot
   * - core_start (3_capacitance)
     - met on the schematic
     - 496.7407 mV (at least 200) at ff_hot
   * - lock_range (3_capacitance)
     - missed on the schematic
     - 20.9593 % (at least 22) at ff_hot
   * - lock_band (3_capacitance)
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - lock_sens (3_capacitance)
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - swing (3_capacitance)
     - met on the schematic
     - 959.434 mV (at least 300) at tt lo_dbm=0.0 lo_ghz=5.0; 2 values from 959.43 to 980.76
   * - wake_lock (3_capacitance)
     - met on the schematic
     - 26.9488 ns (at most 60) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 24.926 to 26.949
   * - wake_ready (3_capacitance)
     - met on the schematic
     - 35.9087 ns (at least 0) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 35.909 to 37.932
   * - out_cm (3_capacitance)
     - met on the schematic
     - 1.33763 V (at least 1.2, at most 1.5) at tt lo_dbm=0.0 lo_ghz=4.5; 2 values from 1.3376 to 1.3399
   * - lock_band (3_capacitance)
     - met on the schematic
     - 1 (at least 1) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - lock_sens (3_capacitance)
     - met on the schematic
     - 1 (at least 1) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - swing (3_capacitance)
     - met on the schematic
     - 909.686 mV (at least 300) at ss_cold lo_dbm=0.0 lo_ghz=5.0; 2 values from 909.69 to 928.74
   * - wake_lock (3_capacitance)
     - met on the schematic
     - 29.7944 ns (at most 60) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 26.533 to 29.794
   * - wake_ready (3_capacitance)
     - met on the schematic
     - 33.0631 ns (at least 0) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 33.063 to 36.325
   * - out_cm (3_capacitance)
     - met on the schematic
     - 1.29173 V (at least 1.2, at most 1.5) at ss_cold lo_dbm=0.0 lo_ghz=4.5; 2 values from 1.2917 to 1.2944
   * - lock_band (3_capacitance)
     - met on the schematic
     - 1 (at least 1) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - lock_sens (3_capacitance)
     - met on the schematic
     - 1 (at least 1) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 1 to 1
   * - swing (3_capacitance)
     - met on the schematic
     - 895.248 mV (at least 300) at ff_hot lo_dbm=0.0 lo_ghz=5.0; 2 values from 895.25 to 954.85
   * - wake_lock (3_capacitance)
     - met on the schematic
     - 26.2271 ns (at most 60) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 23.332 to 26.227
   * - wake_ready (3_capacitance)
     - met on the schematic
     - 36.6304 ns (at least 0) at ff_hot lo_dbm=0.0 lo_ghz=4.5; 2 values from 36.63 to 39.525
   * - out_cm (3_capacitance)
     - met on the schematic
     - 1.40802 V (at least 1.2, at most 1.5) at ff_hot lo_dbm=0.0 lo_ghz=5.0; 2 values from 1.4062 to 1.408
