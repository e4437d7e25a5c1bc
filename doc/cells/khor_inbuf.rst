khor_inbuf
==========

The input stage terminates the LO and drives the injection gate (inj_p) and its dummy (inj_n). A 100 Ohm
res_high_po termination goes between lo_p and lo_n. Each half is three parallel 150 Ohm legs, because
res_high_po_5p73 has about 72 Ohm of end resistance. The centre tap goes to avss through a 0.8 pF
cap_mim_m3_1, so the pins carry no DC current and accept any DC level from 0 V to avdd. 0.5 pF MIMs couple
each pin to an nfet_01v8 gate. Each gate is biased from vcmi through 1 kOhm (0.6 ns with the coupling
capacitor).

======== ============================== =================================================
Device   Size                           Reason
======== ============================== =================================================
RT1, RT2 3 x res_high_po_5p73, L = 1.35 50 Ohm a side
CT       MIM 20 x 20 um                 common-mode AC ground
CC1, CC2 MIM 15.5 x 15.5 um             0.5 pF, so 0.85 of the pin swing reaches the gate
RB1, RB2 res_high_po_1p41, L = 3        1 kOhm gate bias from vcmi
M1, M2   nfet_01v8 48/0.15, 8 fingers   1.5 mA a side
RL1, RL2 res_high_po_5p73, L = 4.6      340 Ohm loads, output DC near 1.3 V
MT       nfet_01v8 150/0.5, 15 fingers  3 mA tail on vbn, 10 um fingers like the vbn diode
======== ============================== =================================================

Estimated wire loads are placed on lo_p, lo_n, the gates, inj_p, inj_n and the tail node.

The loads were 270 Ohm in the first cut. At 340 Ohm the swing at inj_p is 13 to 15% larger at the same 3 mA,
and the output still sits 0.75 V or more above the tail node at ss_cold. The 1 pF of coupling capacitance must
be brought to vcmi at every start, which is why khor_bias boosts its vcmi leg during fast_charge. In power-down
khor_bias parks vcmi at avdd, so the gates sit near the drains and the LO that still reaches them leaves the
pair about 0.2 V drain to gate (powerdown bench, inpair_vdg_v).

Simulation results
------------------

The figures come from design-time transients, not kept as benches, of the whole khor_analog (schematic, kit models) with the bias enabled,
core_en and out_en low, band 01, and a 4.8 GHz LO from a ground-referenced 100 Ohm differential source. The
source is 50 Ohm a side with an open-circuit peak of 0.1414 V a side at -10 dBm and 0.447 V at 0 dBm. The
load is the injection network and its dummy of the khor_core of that time (a 10/0.15 um nfet_01v8_lvt behind a
0.2 pF MIM on each side); the final core has a 24/0.15 um device behind 0.4 pF, which loads inj_p more. Each figure is measured from 5 to 8 ns. The gain is the peak-to-peak of inj_p minus
inj_n over that of lo_p minus lo_n, and the swing is half the peak-to-peak of inj_p.

=================================== ======= ======= =======
Run                                 tt      ss_cold ff_hot
=================================== ======= ======= =======
Differential gain at -10 dBm        2.29    2.65    1.96
inj_p single-ended peak at -10 dBm  0.157 V 0.191 V 0.126 V
Differential gain at 0 dBm          1.82    1.85    1.68
inj_p single-ended peak at 0 dBm    0.400 V 0.433 V 0.345 V
inj_p DC level                      1.30 V  1.19 V  1.43 V
=================================== ======= ======= =======

At 0 dBm the pair is compressing. ff_hot gives the least swing, because the load resistors are low there.
