Lock edges at 0 dBm
===================

The edges bench trims the band with the LO off, then searches each lock edge at 0 dBm by bisection from 4.75 GHz
out to 4.0 and 5.6 GHz, to 40 MHz. range_pct is the lock range in per cent of its centre.

This file was written by runs/edges.tcl (``make edges``) at 2026-12-21 02:18 UTC from what signoff printed, with
these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias, khor_inbuf. The runs
took 33.0 CPU minutes and 19.6 minutes of wall time.

::

    signoff sim signoff/khor.toml edges --corner tt,ss_cold,ff_hot -j 1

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

No edge lies within 40 MHz of its search bound.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure
   * - lock_range
     - missed on the schematic
     - 15.6952 % (at least 22) at ff_hot; 3 values from 15.695 to 22.155, 2 outside
