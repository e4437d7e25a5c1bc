Lock edges at 0 dBm
===================

The edges bench trims the band with the LO off, then searches each lock edge at 0 dBm by bisection from 4.75 GHz
out to 3.6 and 6.2 GHz, to 40 MHz. range_pct is the lock range in per cent of its centre.

This file was written by runs/edges.tcl (``make edges``) at 2026-12-21 07:35 UTC from what signoff printed, with
these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias, khor_inbuf. The runs
took 25.3 CPU minutes and 9.6 minutes of wall time.

::

    signoff sim signoff/khor.toml edges --corner tt,ss_cold,ff_hot -j 3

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
     - 5.6336
     - 29.741
     - 7.2222
     - 12.672
   * - ss_cold
     - 0
     - 4.0312
     - 5.6789
     - 33.937
     - 10.417
     - 13.578
   * - ff_hot
     - 2
     - 4.2828
     - 5.4977
     - 24.842
     - 4.8264
     - 9.9531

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
     - 24.8422 % (at least 22) at ff_hot; 3 values from 24.842 to 33.937
