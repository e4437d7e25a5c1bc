Sensitivity against LO frequency
================================

The model is fitted after band trim at each corner from the block simulations of the model bench, and the least
LO power that locks it is bisected to 0.25 dB between -40 and +5 dBm at each 100 MHz step from 4.0 to 5.6 GHz.
The transistor points run the whole khor_analog with the core extracted, after the same trim, at 4.5, 4.8 and
5.0 GHz at each corner, bisected to 1 dB between -20 and 0 dBm. Every lock is judged by the lock measurement on
a 90 ns run. A model figure of -40 dBm is the bottom of its search, and a transistor figure of -20 dBm the
bottom of its own. "no lock" means no lock even at +5 dBm on the model, or at 0 dBm on the transistors. In the
plot each corner has one colour, its transistor points drawn as open marks.

This file was written by runs/sensitivity.tcl (``make sensitivity``) at 2026-12-21 07:36 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 39.5 CPU minutes and 27.7 minutes of wall time.

::

    signoff sim runs/sensitivity.toml sensitivity --corner tt,ss_cold,ff_hot -j 2
    signoff sim runs/sensitivity.toml sensitivity_tran --corner tt,ss_cold,ff_hot --at lo_ghz=4.5,4.8,5.0 -j 2

Curve
-----

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - model, tt (dBm)
     - model, ss_cold (dBm)
     - model, ff_hot (dBm)
     - transistors, tt (dBm)
     - transistors, ss_cold (dBm)
     - transistors, ff_hot (dBm)
   * - 4.0
     - no lock
     - -6.78
     - no lock
     -  
     -  
     -  
   * - 4.1
     - -2.21
     - -12.23
     - no lock
     -  
     -  
     -  
   * - 4.2
     - -8.18
     - -16.09
     - -0.8
     -  
     -  
     -  
   * - 4.3
     - -12.23
     - -20.14
     - -5.9
     -  
     -  
     -  
   * - 4.4
     - -16.45
     - -25.59
     - -9.94
     -  
     -  
     -  
   * - 4.5
     - -21.54
     - -35.96
     - -14.34
     - -16.88
     - -18.75
     - -11.88
   * - 4.6
     - -31.91
     - -35.43
     - -20.66
     -  
     -  
     -  
   * - 4.7
     - -31.74
     - -26.46
     - -40
     -  
     -  
     -  
   * - 4.8
     - -22.42
     - -22.25
     - -22.07
     - -20
     - -18.75
     - -20
   * - 4.9
     - -18.03
     - -19.43
     - -15.74
     -  
     -  
     -  
   * - 5.0
     - -15.04
     - -17.15
     - -12.05
     - -13.75
     - -15
     - -11.25
   * - 5.1
     - -12.75
     - -15.39
     - -9.24
     -  
     -  
     -  
   * - 5.2
     - -10.82
     - -13.81
     - -6.78
     -  
     -  
     -  
   * - 5.3
     - -8.89
     - -12.23
     - -4.32
     -  
     -  
     -  
   * - 5.4
     - -6.95
     - -10.82
     - -1.68
     -  
     -  
     -  
   * - 5.5
     - -5.02
     - -9.24
     - 2.54
     -  
     -  
     -  
   * - 5.6
     - -2.21
     - -7.48
     - no lock
     -  
     -  
     -  

.. image:: ../sensitivity.png

Figures
-------

sensitivity bench:

.. list-table::
   :header-rows: 1

   * - Case
     - trim_code
     - dbm_4g1
     - dbm_4g2
     - dbm_4g3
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
     - dbm_5g6
     - dbm_4g0
   * - tt
     - 1
     - -2.21
     - -8.18
     - -12.23
     - -16.45
     - -21.54
     - -31.91
     - -31.74
     - -22.42
     - -18.03
     - -15.04
     - -12.75
     - -10.82
     - -8.89
     - -6.95
     - -5.02
     - -2.21
     - none
   * - ss_cold
     - 0
     - -12.23
     - -16.09
     - -20.14
     - -25.59
     - -35.96
     - -35.43
     - -26.46
     - -22.25
     - -19.43
     - -17.15
     - -15.39
     - -13.81
     - -12.23
     - -10.82
     - -9.24
     - -7.48
     - -6.78
   * - ff_hot
     - 2
     - none
     - -0.8
     - -5.9
     - -9.94
     - -14.34
     - -20.66
     - -40
     - -22.07
     - -15.74
     - -12.05
     - -9.24
     - -6.78
     - -4.32
     - -1.68
     - 2.54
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
     - -16.88
   * - tt lo_ghz=4.8
     - 1
     - -20
   * - tt lo_ghz=5.0
     - 1
     - -13.75
   * - ss_cold lo_ghz=4.5
     - 0
     - -18.75
   * - ss_cold lo_ghz=4.8
     - 0
     - -18.75
   * - ss_cold lo_ghz=5.0
     - 0
     - -15
   * - ff_hot lo_ghz=4.5
     - 2
     - -11.88
   * - ff_hot lo_ghz=4.8
     - 2
     - -20
   * - ff_hot lo_ghz=5.0
     - 2
     - -11.25

Rows
----

signoff judged no row in these runs.
