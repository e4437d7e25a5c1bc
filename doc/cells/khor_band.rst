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

The band trim of the lock bench (``signoff run signoff/khor.toml``, schematic, out_en high, LO off, seeded
start-up noise, 2 f0 over the last 10 ns of a 50 ns run, 4.8 GHz case) gives the doubled frequency below. 01 is
the default code, nearest 4.8 GHz at tt.

.. list-table::
   :header-rows: 1

   * - band1 band0
     - tt (GHz)
     - ss_cold (GHz)
     - ff_hot (GHz)
   * - 00
     - 5.032
     - 4.800
     - 5.279
   * - 01
     - 4.819
     - 4.583
     - 5.070
   * - 10
     - 4.632
     - 4.399
     - 4.882
   * - 11
     - 4.466
     - 4.232
     - 4.717

The trim picks 01 at tt, 00 at ss_cold and 11 at ff_hot, each within 1.1 % of 4.75 GHz. Each step is about 4 %.
The corner spread at a fixed code is about 4.8 % down at ss_cold and 5.2 % up at ff_hot, so the four codes only
just cover the corners, and the edge codes have no room left there.
