khor_xfmr
=========

The transformer is a lumped model written by hand in SPICE, since the specification defines it as coupled coils outside the drawn core. It has no process corner, so only capacitance moves the tank between corners.

Each coil is 3 nH end to end and is built from two coupled halves (1 nH each, coupling 0.5 between halves). Splitting the coils this way gives the centre taps the right common-mode inductance as well as the right differential inductance. The halves on the same side of the two coils couple with ks = 0.5 and the opposite halves with kx = 0.4, which gives k = 0.6 between the whole coils. With equal coils the wanted mode sees L (1 + k) = 4.8 nH and the odd mode L (1 - k) = 1.2 nH. The value k = 0.6 follows the locking-range analysis in *Research on Millimeter-Wave Frequency Dividers and Phase Shifters*, sections 2.3.3 and 2.3.4.

Each half has 2.26 Ohm in series, so a coil has Q = 10 at 2.4 GHz. Every end and each centre tap has 20 fF to the sub port.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - lcoil
     - 3n
     - inductance of one coil, end to end
   * - k
     - 0.6
     - coupling between the coils
   * - q, fq
     - 10, 2.4g
     - coil Q and the frequency it holds at
   * - csub
     - 20f
     - capacitance to sub at each end and tap

An AC run of the model alone (schematic, tt, 0.935 pF across each coil, taps grounded) puts the wanted mode at 2.36 GHz with 1.13 kOhm across each coil, and the odd mode at 4.73 GHz with 283 Ohm. The odd mode therefore lies near the LO band, which is why the injection is kept symmetric.
