Lock edges at 0 dBm
===================

The edges bench trims the band with the LO off, then searches each lock edge at 0 dBm by bisection from 4.75 GHz
out to 4.0 and 5.6 GHz, to 40 MHz. range_pct is the lock range in per cent of its centre.

This file was written by runs/edges.tcl (``make edges``) at 2026-12-20 21:15 UTC from what signoff printed, with
these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias, khor_core,
khor_inbuf. The runs took 11.7 CPU minutes and 11.7 minutes of wall time.

::

    signoff sim signoff/khor.toml edges --corner tt -j 1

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
   * - tt
     - 1
     - 4.4688
     - 5.3875
     - 18.643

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
     - 18.643 % (at least 22) at tt
