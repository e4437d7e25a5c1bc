Lock under mismatch
===================

The lock bench runs at tt with the LO at 4.8 GHz and -10 dBm, the case of lock_sens, once without mismatch and
once for each mismatch sample. Each sample is trimmed on its own, as a part would be. The rows
lock_sens_mismatch and wake_lock_mismatch of runs/mismatch.toml judge every sample. Because --at sets the LO
case of every row, signoff also judges the lock bench's rows of signoff/khor.toml on this one case.

This file was written by runs/mismatch.tcl (``make mismatch``) at 2026-12-20 22:45 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 113.3 CPU minutes and 21.9 minutes of wall time.

::

    signoff sim runs/mismatch.toml lock --corner tt --samples 20 --at lo_ghz=4.8 --at lo_dbm=-10 -j 6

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
     - 872.01
     - 1.3443
     - 36.597
     - 62.858
     - 26.26
   * - tt lo_dbm=-10.0 lo_ghz=4.8 mismatch
     - 1
     - 1
     - 845.42..910.61(sigma 16.3)
     - 1.3301..1.3536(sigma 0.00698)
     - 35.551..37.646(sigma 0.539)
     - 62.858
     - 25.212..27.306(sigma 0.539)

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
     - 36.1806
     - 883.114
   * - 2
     - 2
     - 1
     - 37.646
     - 845.421
   * - 3
     - 3
     - 1
     - 36.5982
     - 856.479
   * - 4
     - 4
     - 1
     - 37.2245
     - 884.298
   * - 5
     - 5
     - 1
     - 36.8061
     - 882.076
   * - 6
     - 6
     - 1
     - 37.4323
     - 879.403
   * - 7
     - 7
     - 1
     - 36.1775
     - 886.905
   * - 8
     - 8
     - 1
     - 35.5511
     - 857.857
   * - 9
     - 9
     - 1
     - 36.1826
     - 910.607
   * - 10
     - 10
     - 1
     - 36.5973
     - 869.741
   * - 11
     - 11
     - 1
     - 36.8065
     - 880.344
   * - 12
     - 12
     - 1
     - 35.7616
     - 884.695
   * - 13
     - 13
     - 1
     - 36.3886
     - 889.821
   * - 14
     - 14
     - 1
     - 37.2259
     - 849.194
   * - 15
     - 15
     - 1
     - 36.5963
     - 862.039
   * - 16
     - 16
     - 1
     - 36.5974
     - 881.018
   * - 17
     - 17
     - 1
     - 36.5994
     - 875.756
   * - 18
     - 18
     - 1
     - 35.9702
     - 851.147
   * - 19
     - 19
     - 1
     - 36.8052
     - 886.189
   * - 20
     - 20
     - 1
     - 36.8052
     - 876.491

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
     - 872.012 mV (at least 300) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - wake_lock
     - met on the schematic
     - 36.5975 ns (at most 60) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - wake_ready
     - met on the schematic
     - 26.26 ns (at least 0) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - out_cm
     - met on the schematic
     - 1.34433 V (at least 1.2, at most 1.5) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - lock_sens_mismatch
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=-10.0 lo_ghz=4.8 sample 1; 20 values from 1 to 1
   * - wake_lock_mismatch
     - met on the schematic
     - 37.646 ns (at most 60) at tt lo_dbm=-10.0 lo_ghz=4.8 sample 2; 20 values from 35.551 to 37.646
