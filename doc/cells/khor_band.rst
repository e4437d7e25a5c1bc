khor_band
=========

The band switches put two binary-weighted cap_mim_m3_1 units on each coil. Each unit is a pair of MIMs, one from each coil end to its own switch node, with an nfet_01v8 between the two switch nodes. band1 is the MSB. A high bit closes the switch and adds the series pair across the coil. An open switch leaves only the MIMs in series with the switch junctions. Each switch node is held at avss through about 45 kOhm of res_high_po (res_high_po_0p35, L = 40 um), so the switch has its full gate drive when on and its nodes cannot drift when off.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - C10P/N, C20P/N (LSB)
     - 5.6 x 5.6 um each
     - about 4 % of frequency per step with the 6 nH transformer
   * - C11P/N, C21P/N (MSB)
     - 7.9 x 7.9 um each
     - twice the LSB area
   * - M10, M20
     - nfet_01v8 10/0.15, nf 2
     - LSB switch
   * - M11, M21
     - nfet_01v8 20/0.15, nf 4
     - MSB switch, scaled with its unit
   * - R*
     - res_high_po_0p35, L = 40 (45 kOhm, nominal figures of the kit's model)
     - holds the switch nodes at avss

The units were halved in area when the transformer went to 6 nH, because the tank capacitance per coil dropped by about half and the old units gave 10 % steps.

The band trim of the lock bench (``signoff sim signoff/khor.toml lock --corner tt,ss_cold,ff_hot``, schematic,
out_en high, LO off, started from the enabled operating point with a kick, 2 f0 over the last 10 ns of a 25 ns
run) gives the doubled frequency below, with the transformer's metal5 capacitance in the model and CT1, CT2 at
8.15 um square.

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

The trim aims at 4.70 GHz and picks 10 at tt, 01 at ss_cold and 11 at ff_hot, each within 0.9% of the target.
Each step is about 4%. The corner spread at a fixed code is about 4.4% down at ss_cold and 3.9% up at ff_hot,
close to one step, so the three picked codes sit within 1% of each other. ff_hot uses the last code, 11, and
has no room below it. 01 stays the default code of the port table. The divide bench holds band 01 and locks at
4.8 GHz, 0 dBm, at all three corners.
