khor_xfmr
=========

The transformer is a lumped model written by hand in SPICE, since the specification defines it as coupled coils outside the drawn core. It has no process corner, so only capacitance moves the tank between corners.

Each coil is 8.2 nH end to end and is built from two coupled halves (coupling 0.5 between halves). Splitting the coils this way gives the centre taps the right common-mode inductance as well as the right differential inductance. The halves on the same side of the two coils couple with ks and the opposite halves with kx = 0.8 ks, which gives k = 0.75 between the whole coils. With equal coils the wanted mode sees L (1 + k) = 14.4 nH and the odd mode L (1 - k) = 2.05 nH.

Each half has series resistance for a coil Q of 10 at 2.4 GHz, scaled with lcoil. The winding's capacitance to the substrate and between the coils is lumped at the ends, the centre taps and across the coils, as derived below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - lcoil
     - 8.2n
     - inductance of one coil, end to end
   * - k
     - 0.75
     - coupling between the coils
   * - q, fq
     - 10, 2.4g
     - coil Q and the frequency it holds at
   * - csub
     - 940f
     - capacitance of one coil to sub
   * - cturn
     - 630f
     - sidewall capacitance between the two coils
   * - turns
     - 5
     - turns of each coil

Coil geometry
-------------

The two coils are wound together in metal5 as one square interleaved (bifilar) spiral, so every track of coil 1 has a track of coil 2 beside it. Each coil has 5 turns of 14 um track at 2 um spacing. The ten tracks make a ring 158 um wide with an outer diameter of 440 um, so the inner diameter is 124 um, the mean diameter 282 um and the fill ratio 0.56.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - L of one coil
     - 8.16 nH
     - modified Wheeler formula for a square spiral (K1 = 2.34, K2 = 2.75), 5 turns at 282 um mean diameter
   * - Track length of one coil
     - 5640 um
     - 5 turns of 4 sides at the mean diameter
   * - DC resistance of one coil
     - 11.7 Ohm
     - 403 squares at 29 mOhm/sq
   * - Q from the metal alone at 2.4 GHz
     - 10.5
     - 2 pi f L / R
   * - k between the coils
     - 0.75
     - usual for an interleaved winding (0.7 to 0.8); not field-solved here
   * - Capacitance of one coil to substrate
     - 0.94 pF
     - 0.50 pF of area and 0.44 pF of fringe
   * - Capacitance between the coils
     - 0.63 pF
     - 10150 um of 2 um gap at 62 aF/um (nine gaps of four sides)

The metal5 figures are the nominal ones of the kit's Magic technology file (extract section, metal5 entries): 29 mOhm/sq, 6.32 aF/um^2 of area and 38.85 aF/um of fringe capacitance to substrate, and a sidewall coupling of 155 aF/um divided by the spacing plus 0.5 um. The track is 1.26 um thick, under two skin depths at 2.4 GHz, so the AC resistance stays close to the DC figure, and Q = 10 in the model leaves about 5% for current crowding. Substrate loss is not counted. The fringe figure is for a lone edge. A neighbouring track 2 um away takes part of it, so 0.94 pF is the upper end of the estimate.

In the wanted mode the centre taps are at AC ground and the voltage along each half coil rises linearly to the end. Distributed capacitance C along a half coil then stores the energy of C / 3 at its end, so each end gets csub / 6 (157 fF) and the tap the remaining 2 csub / 3 (627 fF), which keeps the total common-mode capacitance right. The gaps between the coils are of two kinds, in equal parts. One faces the other coil at the same point of its length, which in the wanted mode is at the same voltage, so it is lumped between like ends (cturn / 6, 105 fF from c1p to c2p and from c1n to c2n) and acts in the odd mode only. The other faces the other coil one turn further on, a fifth of the coil voltage away, which stores the energy of cturn / 50 (12.6 fF) across each coil. In the wanted mode each coil therefore sees about 91 fF across it from its own winding (half of each end's 157 fF, plus 12.6 fF), about 30% of its tank capacitance.

The kit's extraction rules move the metal5 figures by -12% and +23% at their minimum and maximum (5.56 and 7.76 aF/um^2). The model follows that spread with the kit's cap corner: it scales csub and cturn by 0.88 at cap low, 1 at nominal and 1.23 at cap high. SPICE gives the model no corner name, so it reads the corner from sw_fox_cap, the kit's field-oxide factor, which the three parameter files set to 0.81, 1 and 1.19. The sign-off corners pair cap high with ss_cold and cap low with ff_hot, the two ends that move 2 f0 furthest. The kit's process Monte Carlo (MC_PR_SWITCH = 1) would scatter sw_fox_cap and make about 3.5% of samples jump to a whole cap corner, so the model does not support it. No run of the project sets that switch, since signoff's mismatch samples set only MC_MM_SWITCH. A deck without the kit's parameters stops with an undefined-parameter error.

The figures of this paragraph come from the 6 nH coils of commit 44ee9be. At ss_cold the extra capacitance lowered 2 f0 at the top code from 4.703 to 4.563 GHz, and at ff_hot the code picked, 10, rose from 4.657 to 4.730 GHz (``signoff sim signoff/khor.toml lock --corner ss_cold,ff_hot --at lo_ghz=4.5,5.0 --at lo_dbm=0``, extracted core, one run each). All four cases locked, and at ss_cold so did 4.8 GHz at -10 dBm (lock 39.9 ns after en, ready 22.9 ns later). The sign-off run of the present design holds every lock row with the coil capacitance at its cap corners (README, Results).

Choice of L and k
-----------------

We follow the locking-range analysis of *Research on Millimeter-Wave Frequency Dividers and Phase Shifters*, section 2.3.3.1. At the gain-condition edge the range is about 4 alpha_inj V_i / ((1 + k) C), where C is the total tank capacitance. At a fixed 2 f0, (1 + k) C is fixed by L alone, so k does not move the range, while a larger coil inductance cuts C and widens it in proportion. The first cut had 3 nH and k = 0.6, and going to 6 nH took the lock range at 0 dBm from about 11% to about 23% in design-time LO-ramp runs at tt.

The signed-off design of commit 44ee9be still had 6 nH coils, with CT1 and CT2 at 8.15 um to bring 2 f0 down to the band, and reached 19.4% at tt on the extracted core. Going to 8.2 nH let CT1 and CT2 shrink to 3.2 um and the band units to about 0.73 of their area. That was the third of the recorded lock-range attempts, and the only lever that moved the range much: 26.8% at tt (its upper edge at the old search bound of 5.6 GHz), 30.6% at ss_cold and 21.0% at ff_hot, against 19.4%, 22.2% and 15.7% before (``make lockrange``, doc/runs/lockrange.rst, extracted core). The winding's own capacitance is now about 30% of the tank's, so the cap corner moves 2 f0 further than before, and the band codes span the corners with little to spare.

A larger k raises the wanted mode's parallel resistance and moves the odd mode away from the LO. With k = 0.6 the odd mode would sit at exactly twice the wanted mode, which is the LO frequency. With k = 0.75 the ratio of the mode inductances gives sqrt(1.75 / 0.25) = 2.65, but the capacitance between like ends acts in the odd mode only and pulls it down. The loss bench drives the odd mode alone, with antiphase currents across the two coils, on the whole khor_analog with the core extracted and its tail off, and finds it at 5.84 GHz at tt, 5.42 GHz at ss_cold and 6.16 GHz at ff_hot (``signoff sim runs/lockrange.toml loss --corner tt,ss_cold,ff_hot -j 3`` on 057e200), against 6.02 GHz at tt for the 6 nH coils. That stays above the 5.0 GHz top of the LO band at every corner. At ss_cold it lies inside the 0 dBm lock range, which reaches past 5.5 GHz there, and the lock measurement judges those runs as it judges any other.
