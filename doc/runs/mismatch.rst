Lock under mismatch
===================

The lock bench runs at tt with the LO at 4.8 GHz and -10 dBm, the case of lock_sens, once without mismatch and
once for each mismatch sample. Each sample is trimmed on its own, as a part would be. The rows
lock_sens_mismatch and wake_lock_mismatch of runs/mismatch.toml judge every sample. Because --at sets the LO
case of every row, signoff also judges the lock bench's rows of signoff/khor.toml on this one case.

This file was written by runs/mismatch.tcl (``make mismatch``) at 2026-12-21 03:00 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 45.5 CPU minutes and 16.8 minutes of wall time.

::

    signoff sim runs/mismatch.toml lock --corner tt --samples 20 --at lo_ghz=4.8 --at lo_dbm=-10 -j 3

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
     - 872.26
     - 1.3447
     - 36.806
     - 62.858
     - 26.052
   * - tt lo_dbm=-10.0 lo_ghz=4.8 mismatch
     - 1
     - 1
     - 850.13..898.97(sigma 14.3)
     - 1.334..1.352(sigma 0.00451)
     - 35.345..37.433(sigma 0.622)
     - 62.858
     - 25.424..27.512(sigma 0.622)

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
     - 35.9714
     - 876.106
   * - 2
     - 2
     - 1
     - 37.2285
     - 850.13
   * - 3
     - 3
     - 1
     - 35.9708
     - 877.364
   * - 4
     - 4
     - 1
     - 37.2243
     - 860.79
   * - 5
     - 5
     - 1
     - 36.5967
     - 893.732
   * - 6
     - 6
     - 1
     - 37.2234
     - 883.294
   * - 7
     - 7
     - 1
     - 35.3453
     - 893.984
   * - 8
     - 8
     - 1
     - 35.97
     - 870.057
   * - 9
     - 9
     - 1
     - 36.1825
     - 890.227
   * - 10
     - 10
     - 1
     - 37.015
     - 865.355
   * - 11
     - 11
     - 1
     - 37.0139
     - 891.76
   * - 12
     - 12
     - 1
     - 35.7639
     - 873.796
   * - 13
     - 13
     - 1
     - 36.8077
     - 876.652
   * - 14
     - 14
     - 1
     - 36.1803
     - 861.504
   * - 15
     - 15
     - 1
     - 37.0141
     - 856.266
   * - 16
     - 16
     - 1
     - 36.8052
     - 881.939
   * - 17
     - 17
     - 1
     - 37.4333
     - 866.845
   * - 18
     - 18
     - 1
     - 35.5518
     - 854.654
   * - 19
     - 19
     - 1
     - 36.8046
     - 898.968
   * - 20
     - 20
     - 1
     - 36.3878
     - 875.488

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
     - 872.261 mV (at least 300) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - wake_lock
     - met on the schematic
     - 36.8057 ns (at most 60) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - wake_ready
     - met on the schematic
     - 26.0518 ns (at least 0) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - out_cm
     - met on the schematic
     - 1.34471 V (at least 1.2, at most 1.5) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - lock_sens_mismatch
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=-10.0 lo_ghz=4.8 sample 1; 20 values from 1 to 1
   * - wake_lock_mismatch
     - met on the schematic
     - 37.4333 ns (at most 60) at tt lo_dbm=-10.0 lo_ghz=4.8 sample 17; 20 values from 35.345 to 37.433
