khor_band
=========

The band switches put two binary-weighted cap_mim_m3_1 units on each coil. Each unit is a pair of MIMs, one from each coil end to its own switch node, with an nfet_01v8 between the two switch nodes. band1 is the MSB. A high bit closes the switch and adds the series pair across the coil. An open switch leaves only the MIMs in series with the switch junctions. Each switch node is held at avss through about 45 kOhm of res_high_po (res_high_po_0p35, L = 40 um), so the switch has its full gate drive when on and its nodes cannot drift when off.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - C10P/N, C20P/N (LSB)
     - 4.8 x 4.8 um each
     - 3.5 to 4.2 % of frequency per step at tt with the 8.2 nH transformer
   * - C11P/N, C21P/N (MSB)
     - 6.75 x 6.75 um each
     - twice the LSB area
   * - M10, M20
     - nfet_01v8 7.4/0.15, nf 2
     - LSB switch, scaled with its unit
   * - M11, M21
     - nfet_01v8 14.8/0.15, nf 4
     - MSB switch, twice the LSB switch
   * - R*
     - res_high_po_0p35, L = 40 (45 kOhm, nominal figures of the kit's model)
     - holds the switch nodes at avss

The units were halved in area when the transformer went to 6 nH, because the tank capacitance per coil dropped by about half and the old units gave 10 % steps. When the coils went to 8.2 nH (khor_core note, Wider lock at less power) the tank capacitance fell again, so the units and the widths of their switches went to about 0.73 of what they were (from 5.6 and 7.9 um to 4.8 and 6.75 um, and from 10 and 20 um to 7.4 and 14.8 um) to keep each step near 3.5 to 4% of frequency.

The band trim of the lock bench gives the doubled frequency below at tt (``signoff sim signoff/khor.toml lock
--corner tt --at lo_ghz=4.8 --at lo_dbm=0`` on commit 057e200, trim lines of its log). The core is extracted from
its layout and the band and the other cells come from their schematics. The trim runs with out_en high and the
LO off, starts from the enabled operating point with a kick, and times 2 f0 over the last 10 ns of a 25 ns run.

.. list-table::
   :header-rows: 1

   * - band1 band0
     - 2 f0 at tt (GHz)
     - Step from the code above
   * - 00
     - 4.851
     -
   * - 01
     - 4.649
     - -4.2%
   * - 10
     - 4.476
     - -3.7%
   * - 11
     - 4.320
     - -3.5%

The trim aims at 4.70 GHz and picks 01 at tt, 1.1% under the target. The steps are 3.5 to 4.2%, largest at the
top of the band. 01 stays the default code of the port table. The trim has not been run at ss_cold or ff_hot on
this design. The startup bench, which holds band 01, gives 2 f0 of 4.369 GHz at ss_cold and 4.882 GHz at ff_hot
(khor_core note), so ss_cold will again need the top code.

On the design of commit 44ee9be, with the 6 nH transformer, CT1 and CT2 at 8.15 um square and the units above at
5.6 and 7.9 um, the same trim gave the figures below on the schematic of every cell (``signoff sim
signoff/khor.toml lock --corner tt,ss_cold,ff_hot``). They come from that design and are kept for its history.

.. list-table::
   :header-rows: 1

   * - band1 band0
     - tt (GHz)
     - ss_cold (GHz)
     - ff_hot (GHz)
   * - 00
     - 5.074
     - 4.878
     - 5.240
   * - 01
     - 4.862
     - 4.658
     - 5.041
   * - 10
     - 4.678
     - 4.472
     - 4.861
   * - 11
     - 4.512
     - 4.303
     - 4.702

There the trim picked 10 at tt, 01 at ss_cold and 11 at ff_hot, each within 0.9% of the target. Each step was
about 4%. The corner spread at a fixed code was about 4.4% down at ss_cold and 3.9% up at ff_hot, close to one
step, so the three picked codes sat within 1% of each other. ff_hot used the last code, 11, and had no room
below it. The divide bench held band 01 and locked at 4.8 GHz, 0 dBm, at all three corners.
