Sensitivity against LO frequency
================================

The model is fitted after band trim at each corner from the block simulations of the model bench, and the least
LO power that locks it is bisected to 0.25 dB between -40 and +5 dBm at each 100 MHz step from 4.0 to 5.6 GHz.
The transistor points run the whole khor_analog with the core extracted, after the same trim, bisected to 1 dB
between -20 and 0 dBm. Every lock is judged by the lock measurement on a 90 ns run. A model figure of -40 dBm is
the bottom of its search, and "no lock" means no lock even at +5 dBm.

This file was written by runs/sensitivity.tcl (``make sensitivity``) at 2026-12-21 03:46 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 69.0 CPU minutes and 24.6 minutes of wall time.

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
     - no lock
     - no lock
     -  
   * - 4.4
     - -8.01
     - -11.35
     - -4.14
     -  
   * - 4.5
     - -14.86
     - -17.68
     - -11.17
     - -11.25
   * - 4.6
     - -24
     - -24.88
     - -21.19
     -  
   * - 4.7
     - -31.39
     - -40
     - -24.18
     -  
   * - 4.8
     - -19.08
     - -26.46
     - -13.46
     - -16.25
   * - 4.9
     - -13.81
     - -20.31
     - -8.54
     -  
   * - 5.0
     - -10.29
     - -16.62
     - -4.49
     - -8.12
   * - 5.1
     - -7.3
     - -13.63
     - -0.45
     -  
   * - 5.2
     - -4.14
     - -11
     - no lock
     -  
   * - 5.3
     - 0.61
     - -8.54
     - no lock
     -  
   * - 5.4
     - no lock
     - -5.55
     - no lock
     -  
   * - 5.5
     - no lock
     - -0.1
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
     - dbm_5g4
     - dbm_5g5
   * - tt
     - 1
     - -8.01
     - -14.86
     - -24
     - -31.39
     - -19.08
     - -13.81
     - -10.29
     - -7.3
     - -4.14
     - 0.61
     - none
     - none
   * - ss_cold
     - 0
     - -11.35
     - -17.68
     - -24.88
     - -40
     - -26.46
     - -20.31
     - -16.62
     - -13.63
     - -11
     - -8.54
     - -5.55
     - -0.1
   * - ff_hot
     - 2
     - -4.14
     - -11.17
     - -21.19
     - -24.18
     - -13.46
     - -8.54
     - -4.49
     - -0.45
     - none
     - none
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
     - -11.25
   * - tt lo_ghz=4.8
     - 1
     - -16.25
   * - tt lo_ghz=5.0
     - 1
     - -8.12

Rows
----

signoff judged no row in these runs.
