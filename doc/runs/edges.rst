Lock edges at 0 dBm
===================

The edges bench trims the band with the LO off, then searches each lock edge at 0 dBm by bisection from 4.75 GHz
out to 4.0 and 5.6 GHz, to 40 MHz. range_pct is the lock range in per cent of its centre.

This file was written by runs/edges.tcl (``make edges``) at 2026-12-20 22:25 UTC from what signoff printed, with
these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias, khor_inbuf. The runs
took 97.3 CPU minutes and 19.6 minutes of wall time.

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
     - 4.3047
     - 5.2281
     - 19.374
     - 4.3403
     - 4.5625
   * - ss_cold
     - 0
     - 4.2578
     - 5.3609
     - 22.937
     - 5.3819
     - 7.2187
   * - ff_hot
     - 2
     - 4.375
     - 5.0953
     - 15.212
     - 2.7778
     - 1.9062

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
     - 15.212 % (at least 22) at ff_hot; 3 values from 15.212 to 22.937, 2 outside
