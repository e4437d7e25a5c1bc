Lock under mismatch
===================

The lock bench runs at tt with the LO at 4.8 GHz and -10 dBm, the case of lock_sens, once without mismatch and
once for each mismatch sample. Each sample is trimmed on its own, as a part would be. The rows
lock_sens_mismatch and wake_lock_mismatch of runs/mismatch.toml judge every sample. Because --at sets the LO
case of every row, signoff also judges the lock bench's rows of signoff/khor.toml on this one case.

This file was written by runs/mismatch.tcl (``make mismatch``) at 2026-12-20 21:34 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_core, khor_inbuf. The runs took 9.2 CPU minutes and 11.8 minutes of wall time.

::

    signoff sim runs/mismatch.toml lock --corner tt --samples 2 --at lo_ghz=4.8 --at lo_dbm=-10 -j 1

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
     - lock_ns
     - ready_ns
     - ready_margin_ns
   * - tt lo_dbm=-10.0 lo_ghz=4.8
     - 1
     - 1
     - 773.52
     - 35.111
     - 62.858
     - 27.747
   * - tt lo_dbm=-10.0 lo_ghz=4.8 mismatch
     - 1
     - 1
     - 782.74..784.03(sigma 0.914)
     - 34.699..35.112(sigma 0.292)
     - 62.858
     - 27.745..28.158(sigma 0.292)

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
     - 35.1122
     - 784.032
   * - 2
     - 2
     - 1
     - 34.6993
     - 782.74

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
     - 773.52 mV (at least 300) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - wake_lock
     - met on the schematic
     - 35.111 ns (at most 60) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - wake_ready
     - met on the schematic
     - 27.7465 ns (at least 0) at tt lo_dbm=-10.0 lo_ghz=4.8
   * - lock_sens_mismatch
     - met on the schematic
     - 1 (at least 1) at tt lo_dbm=-10.0 lo_ghz=4.8 sample 1; 2 values from 1 to 1
   * - wake_lock_mismatch
     - met on the schematic
     - 35.1122 ns (at most 60) at tt lo_dbm=-10.0 lo_ghz=4.8 sample 1; 2 values from 34.699 to 35.112
