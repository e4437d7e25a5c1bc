khor_band
=========

The band switches put two binary-weighted cap_mim_m3_1 units on each coil. Each unit is a pair of MIMs, one from each coil end to its own switch node, with an nfet_01v8 between the two switch nodes. band1 is the MSB. A high bit closes the switch and adds the series pair across the coil. An open switch leaves only the MIMs in series with the switch junctions. Each switch node is held at avss through 40 kOhm of res_high_po, so the switch has its full gate drive when on and its nodes cannot drift when off.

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
     - res_high_po_0p35, L = 20
     - holds the switch nodes at avss

The units were halved in area when the transformer went to 6 nH, because the tank capacitance per coil dropped by about half and the old units gave 10 % steps.

Free-running runs of the core with the band cell, transformer, the real khor_bias and khor_inbuf (schematic, out_en high, seeded start-up noise, 30 ns, no LO) give the doubled frequency 2 f0 below. 01 is the default code, nearest 4.8 GHz at tt.

.. list-table::
   :header-rows: 1

   * - band1 band0
     - tt (GHz)
     - ss_cold (GHz)
     - ff_hot (GHz)
   * - 00
     - 4.945
     - 4.749
     - 5.172
   * - 01
     - 4.739
     - 4.536
     - 4.969
   * - 10
     - 4.554
     - 4.351
     - 4.784
   * - 11
     - 4.396
     - 4.182
     - 4.627

The code nearest 4.75 GHz is 01 at tt, 00 at ss_cold and 10 at ff_hot, each within 0.7 % of it. The corner spread of 2 f0 at a fixed code is about 4.5 % down at ss_cold and 5 % up at ff_hot, a little more than one step. The swing in these free-running runs is 0.44 to 0.49 V differential peak per coil at tt, 0.38 to 0.44 V at ss_cold and 0.46 to 0.52 V at ff_hot.
