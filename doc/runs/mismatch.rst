Lock under mismatch
===================

The lock bench runs at tt with the LO at 4.8 GHz and -10 dBm, the case of lock_sens, once without mismatch and
once for each mismatch sample. Each sample is trimmed on its own, as a part would be. The rows
lock_sens_mismatch and wake_lock_mismatch of runs/mismatch.toml judge every sample. Because --at sets the LO
case of every row, signoff also judges the lock bench's rows of signoff/khor.toml on this one case.

This file was written by runs/mismatch.tcl (``make mismatch``) at 2026-12-21 11:45 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 58.0 CPU minutes and 12.6 minutes of wall time.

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
     - 807.71
     - 1.3174
     - 25.671
     - 65.257
     - 39.586
   * - tt lo_dbm=-10.0 lo_ghz=4.8 mismatch
     - 0..1(sigma 0.489)
     - 1
     - 779.33..850.21(sigma 19.1)
     - 1.3152..1.3339(sigma 0.00453)
     - 25.449..25.673(sigma 0.103)
     - 65.257
     - 39.585..39.808(sigma 0.103)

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
     - 25.6584
     - 818.687
   * - 2
     - 2
     - 1
     - 25.66
     - 804.428
   * - 3
     - 3
     - 1
     - 25.4634
     - 807.515
   * - 4
     - 4
     - 1
     - 25.4524
     - 809.206
   * - 5
     - 5
     - 1
     - 25.6713
     - 832.579
   * - 6
     - 6
     - 1
     - 25.4491
     - 839.881
   * - 7
     - 7
     - 1
     - 25.6582
     - 821.093
   * - 8
     - 8
     - 1
     - 25.4615
     - 779.329
   * - 9
     - 9
     - 1
     - 25.6586
     - 850.214
   * - 10
     - 10
     - 1
     - 25.4633
     - 817.59
   * - 11
     - 11
     - 1
     - 25.6564
     - 839.85
   * - 12
     - 12
     - 1
     - 25.4496
     - 808.206
   * - 13
     - 13
     - 1
     - 25.6534
     - 838.844
   * - 14
     - 14
     - 1
     - 25.6568
     - 814.511
   * - 15
     - 15
     - 1
     - 25.6682
     - 819.562
   * - 16
     - 16
     - 1
     - 25.6575
     - 820.425
   * - 17
     - 17
     - 1
     - 25.6554
     - 835.759
   * - 18
     - 18
     - 1
     - 25.4601
     - 781.51
   * - 19
     - 19
     - 1
     - 25.4511
     - 826.131
   * - 20
     - 20
     - 1
     - 25.6726
     - 793.908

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
     - 807.712 mV (at least 300) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - wake_lock
     - met on the schematic
     - 25.6713 ns (at most 60) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - wake_ready
     - met on the schematic
     - 39.5862 ns (at least 0) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - out_cm
     - met on the schematic
     - 1.31736 V (at least 1.2, at most 1.5) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - wake_lock_sens
     - met on the schematic
     - 25.6713 ns (at most 60) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - wake_ready_sens
     - met on the schematic
     - 39.5862 ns (at least 0) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - lock_sens_mismatch
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=-10.0 lo_ghz=4.8 sample 1; 20 values from 1 to 1
   * - wake_lock_mismatch
     - met on the schematic
     - 25.6726 ns (at most 60) at tt lo_dbm=-10.0 lo_ghz=4.8 sample 20; 20 values from 25.449 to 25.673
