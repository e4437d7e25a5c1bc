Lock edges at 0 dBm
===================

The edges bench trims the band with the LO off, then searches each lock edge at 0 dBm by bisection from 4.75 GHz
out to 3.6 and 6.2 GHz, to 40 MHz. range_pct is the lock range in per cent of its centre.

This file was written by runs/edges.tcl (``make edges``) at 2026-12-21 11:32 UTC from what signoff printed, with
these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias, khor_inbuf. The runs
took 31.7 CPU minutes and 6.6 minutes of wall time.

::

    signoff sim signoff/khor.toml edges --corner tt,ss_cold,ff_hot -j 6

Figures
-------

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
     - 4.175
     - 5.543
     - 28.153
     - 7.2222
     - 10.859
   * - ss_cold
     - 0
     - 3.9953
     - 5.6109
     - 33.637
     - 11.215
     - 12.219
   * - ff_hot
     - 2
     - 4.2828
     - 5.407
     - 23.204
     - 4.8264
     - 8.1406

No edge lies within 40 MHz of its search bound.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure
   * - lock_range
     - met on the schematic
     - 23.2041 % (at least 22) at ff_hot; 3 values from 23.204 to 33.637
