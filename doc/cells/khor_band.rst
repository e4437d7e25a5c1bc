khor_band
=========

The band switches put two binary-weighted cap_mim_m3_1 units on each coil. Each unit is a pair of MIMs, one from each coil end to its own switch node, with an nfet_01v8 between the two switch nodes. band1 is the MSB. A high bit closes the switch and adds the series pair across the coil. An open switch leaves only the MIMs in series with the switch junctions. Each switch node is held at avss through 40 kOhm of res_high_po, so the switch has its full gate drive when on and its nodes cannot drift when off.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - C10P/N, C20P/N (LSB)
     - 8.3 x 8.3 um each
     - about 3.5 % of frequency per step
   * - C11P/N, C21P/N (MSB)
     - 11.8 x 11.8 um each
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

Free-running runs of the core with the band cell (schematic, tt, out_en high, seeded start-up noise, 40 ns) give the doubled frequency 2 f0 for each code below. 01 is the default code, nearest 4.8 GHz at tt.

.. list-table::
   :header-rows: 1

   * - band1 band0
     - 2 f0 (GHz)
   * - 00
     - 5.01
   * - 01
     - 4.82
   * - 10
     - 4.65
   * - 11
     - 4.50

The band cell has not been run at ss_cold or ff_hot yet.
