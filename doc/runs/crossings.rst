Crossing runs
=============

The shortest bench of each block runs once at each crossing of process, passives, supply and temperature below,
which CI's three corners (tt, ss_cold, ff_hot) leave out. The rows are those of signoff/khor.toml, judged at
each crossing as at a corner. The lock case is 4.8 GHz at 0 dBm after band trim. Because --at sets the LO case
of every row, the lock bench's rows are all judged on that one case, lock_sens among them.

This file was written by runs/crossings.tcl (``make crossings``) at 2026-12-20 21:29 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_core, khor_inbuf. The runs took 2.6 CPU minutes and 2.6 minutes of wall time.

::

    signoff sim runs/crossings.toml biasstart --corner ff_hot_1v71 -j 1
    signoff sim runs/crossings.toml lock --corner ff_hot_1v71 --at lo_ghz=4.8 --at lo_dbm=0 -j 1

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
   * - ff_hot_1v71
     - ff
     - low
     - 1.71 V
     - 85 C
     - fast and hot at the low supply, where ff_hot has the high one

Figures
-------

biasstart bench:

.. list-table::
   :header-rows: 1

   * - Case
     - final_n
     - final_p
     - settle_ns
   * - ff_hot_1v71
     - 0.00019
     - 0.00010136
     - 16.158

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
   * - ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
     - 3
     - 1
     - 694.15
     - 24.699
     - 62.858
     - 38.158

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure
   * - bias_start
     - met on the schematic
     - 16.15756 ns (at most 20) at ff_hot_1v71
   * - lock_band
     - met on the schematic
     - 1 (at least 1) at ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
   * - lock_sens
     - met on the schematic
     - 1 (at least 1) at ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
   * - swing
     - met on the schematic
     - 694.15 mV (at least 300) at ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
   * - wake_lock
     - met on the schematic
     - 24.6994 ns (at most 60) at ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
   * - wake_ready
     - met on the schematic
     - 38.1581 ns (at least 0) at ff_hot_1v71 lo_dbm=0.0 lo_ghz=4.8
