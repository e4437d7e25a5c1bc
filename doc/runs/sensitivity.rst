Sensitivity against LO frequency
================================

The model is fitted after band trim at each corner from the block simulations of the model bench, and the least
LO power that locks it is bisected to 0.25 dB between -40 and +5 dBm at each 100 MHz step from 4.0 to 5.6 GHz.
The transistor points run the whole khor_analog with the core extracted, after the same trim, bisected to 1 dB
between -20 and 0 dBm. Every lock is judged by the lock measurement on a 90 ns run. A model figure of -40 dBm is
the bottom of its search, and "no lock" means no lock even at +5 dBm.

This file was written by runs/sensitivity.tcl (``make sensitivity``) at 2026-12-21 04:19 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 29.5 CPU minutes and 10.7 minutes of wall time.

::

    signoff sim runs/sensitivity.toml sensitivity --corner tt,ss_cold,ff_hot -j 3
    signoff sim runs/sensitivity.toml sensitivity_tran --corner tt --at lo_ghz=4.5,4.8,5.0 -j 3

Curve
-----

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - model, tt (dBm)
     - model, ss_cold (dBm)
     - model, ff_hot (dBm)
     - transistors, tt (dBm)
   * - 4.0
     - no lock
     - no lock
     - no lock
     -  
   * - 4.1
     - no lock
     - no lock
     - no lock
     -  
   * - 4.2
     - no lock
     - no lock
     - no lock
     -  
   * - 4.3
     - no lock
     - -12.75
     - no lock
     -  
   * - 4.4
     - -8.01
     - -19.43
     - 2.01
     -  
   * - 4.5
     - -14.86
     - -28.93
     - -6.6
     - -10.62
   * - 4.6
     - -24
     - -34.2
     - -13.63
     -  
   * - 4.7
     - -31.56
     - -22.95
     - -27.34
     -  
   * - 4.8
     - -19.08
     - -18.03
     - -20.14
     - -16.25
   * - 4.9
     - -13.98
     - -14.69
     - -12.23
     -  
   * - 5.0
     - -10.29
     - -11.88
     - -7.66
     - -8.12
   * - 5.1
     - -7.3
     - -9.24
     - -3.96
     -  
   * - 5.2
     - -4.14
     - -6.43
     - 0.25
     -  
   * - 5.3
     - 0.43
     - -1.68
     - no lock
     -  
   * - 5.4
     - no lock
     - no lock
     - no lock
     -  
   * - 5.5
     - no lock
     - no lock
     - no lock
     -  
   * - 5.6
     - no lock
     - no lock
     - no lock
     -  

.. image:: ../sensitivity.png

Figures
-------

sensitivity bench:

.. list-table::
   :header-rows: 1

   * - Case
     - trim_code
     - dbm_4g4
     - dbm_4g5
     - dbm_4g6
     - dbm_4g7
     - dbm_4g8
     - dbm_4g9
     - dbm_5g0
     - dbm_5g1
     - dbm_5g2
     - dbm_5g3
     - dbm_4g3
   * - tt
     - 1
     - -8.01
     - -14.86
     - -24
     - -31.56
     - -19.08
     - -13.98
     - -10.29
     - -7.3
     - -4.14
     - 0.43
     - none
   * - ss_cold
     - 0
     - -19.43
     - -28.93
     - -34.2
     - -22.95
     - -18.03
     - -14.69
     - -11.88
     - -9.24
     - -6.43
     - -1.68
     - -12.75
   * - ff_hot
     - 2
     - 2.01
     - -6.6
     - -13.63
     - -27.34
     - -20.14
     - -12.23
     - -7.66
     - -3.96
     - 0.25
     - none
     - none

sensitivity_tran bench:

.. list-table::
   :header-rows: 1

   * - Case
     - trim_code
     - dbm
   * - tt lo_ghz=4.5
     - 1
     - -10.62
   * - tt lo_ghz=4.8
     - 1
     - -16.25
   * - tt lo_ghz=5.0
     - 1
     - -8.12

Rows
----

signoff judged no row in these runs.
