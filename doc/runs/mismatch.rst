Lock under mismatch
===================

The lock bench runs at tt with the LO at 4.8 GHz and -10 dBm, the case of lock_sens, once without mismatch and
once for each mismatch sample. Each sample is trimmed on its own, as a part would be. The rows
lock_sens_mismatch and wake_lock_mismatch of runs/mismatch.toml judge every sample. Because --at sets the LO
case of every row, signoff also judges the lock bench's rows of signoff/khor.toml on this one case.

This file was written by runs/mismatch.tcl (``make mismatch``) at 2026-12-21 07:36 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 28.7 CPU minutes and 20.5 minutes of wall time.

::

    signoff sim runs/mismatch.toml lock --corner tt --samples 20 --at lo_ghz=4.8 --at lo_dbm=-10 -j 2

Figures
-------

signoff's summary gives the nominal run and the spread over the samples, as lowest..highest with the standard
deviation.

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
   * - tt lo_dbm=-10.0 lo_ghz=4.8
     - 1
     - 1
     - 841.3
     - 1.3175
     - 35.758
     - 62.858
     - 27.099
   * - tt lo_dbm=-10.0 lo_ghz=4.8 mismatch
     - 0..1(sigma 0.224)
     - 1
     - 817.86..883.35(sigma 18.3)
     - 1.3117..1.326(sigma 0.00405)
     - 34.913..36.593(sigma 0.411)
     - 62.858
     - 26.264..27.944(sigma 0.411)

Each sample, from its run folder (lock_ns is none where the sample did not lock):

.. list-table::
   :header-rows: 1

   * - Sample
     - Seed
     - locked
     - lock_ns
     - swing_mv
   * - 1
     - 1
     - 1
     - 35.7605
     - 835.371
   * - 2
     - 2
     - 1
     - 34.9132
     - 847.849
   * - 3
     - 3
     - 1
     - 35.9674
     - 822.424
   * - 4
     - 4
     - 1
     - 35.9673
     - 822.619
   * - 5
     - 5
     - 1
     - 36.5932
     - 847.822
   * - 6
     - 6
     - 1
     - 36.1759
     - 849.008
   * - 7
     - 7
     - 1
     - 35.7597
     - 833.479
   * - 8
     - 8
     - 1
     - 35.3382
     - 827.55
   * - 9
     - 9
     - 1
     - 34.9249
     - 865.273
   * - 10
     - 10
     - 1
     - 35.5491
     - 846.903
   * - 11
     - 11
     - 1
     - 35.964
     - 883.349
   * - 12
     - 12
     - 1
     - 35.5486
     - 839.507
   * - 13
     - 13
     - 1
     - 35.7598
     - 841.59
   * - 14
     - 14
     - 1
     - 35.7604
     - 818.298
   * - 15
     - 15
     - 1
     - 35.7594
     - 818.967
   * - 16
     - 16
     - 1
     - 35.3389
     - 864.006
   * - 17
     - 17
     - 1
     - 35.9665
     - 845.292
   * - 18
     - 18
     - 1
     - 35.3401
     - 818.155
   * - 19
     - 19
     - 1
     - 36.176
     - 855.796
   * - 20
     - 20
     - 1
     - 35.7577
     - 817.861

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure
   * - lock_band
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - lock_sens
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - swing
     - met on the schematic
     - 841.296 mV (at least 300) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - wake_lock
     - met on the schematic
     - 35.7581 ns (at most 60) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - wake_ready
     - met on the schematic
     - 27.0994 ns (at least 0) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - out_cm
     - met on the schematic
     - 1.3175 V (at least 1.2, at most 1.5) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - lock_sens_mismatch
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=-10.0 lo_ghz=4.8 sample 1; 20 values from 1 to 1
   * - wake_lock_mismatch
     - met on the schematic
     - 36.5932 ns (at most 60) at tt lo_dbm=-10.0 lo_ghz=4.8 sample 5; 20 values from 34.913 to 36.593
