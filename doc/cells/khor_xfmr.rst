khor_xfmr
=========

The transformer is a lumped model written by hand in SPICE, since the specification defines it as coupled coils outside the drawn core. It has no process corner, so only capacitance moves the tank between corners.

Each coil is 6 nH end to end and is built from two coupled halves (coupling 0.5 between halves). Splitting the coils this way gives the centre taps the right common-mode inductance as well as the right differential inductance. The halves on the same side of the two coils couple with ks and the opposite halves with kx = 0.8 ks, which gives k = 0.75 between the whole coils. With equal coils the wanted mode sees L (1 + k) = 10.5 nH and the odd mode L (1 - k) = 1.5 nH.

Each half has series resistance for a coil Q of 10 at 2.4 GHz, scaled with lcoil. Every end and each centre tap has 20 fF to the sub port.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - lcoil
     - 6n
     - inductance of one coil, end to end
   * - k
     - 0.75
     - coupling between the coils
   * - q, fq
     - 10, 2.4g
     - coil Q and the frequency it holds at
   * - csub
     - 20f
     - capacitance to sub at each end and tap

Choice of L and k
-----------------

We follow the locking-range analysis of *Research on Millimeter-Wave Frequency Dividers and Phase Shifters*, section 2.3.3.1. At the gain-condition edge the range is about 4 alpha_inj V_i / ((1 + k) C), where C is the total tank capacitance. At a fixed 2 f0, (1 + k) C is fixed by L alone, so k does not move the range, while a larger coil inductance cuts C and widens it in proportion. The first cut had 3 nH and k = 0.6. Going to 6 nH lowered the capacitance per coil by about half and took the lock range at 0 dBm from about 11 % to about 23 % in design-time LO-ramp runs at tt, and the edges bench of the sign-off run reads 18.6 % (see khor_core).

A larger k raises the wanted mode's parallel resistance, which lets the pairs carry a heavier injection device, and it moves the odd mode away from the LO. With k = 0.6 the odd mode sits at exactly twice the wanted mode, which is the LO frequency. With k = 0.75 the ratio is sqrt(1.75 / 0.25) = 2.65, so the odd mode is near 6.3 GHz while the wanted mode is near 2.37 GHz, well above the 5.0 GHz top of the LO band (hand calculation from the mode inductances, not an AC run).

The AC run of the first cut (3 nH, k = 0.6) has not been repeated with the new values, so the parallel resistances of the two modes are not listed here.
