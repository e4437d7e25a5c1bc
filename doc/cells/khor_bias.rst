khor_bias
=========

The bias cell turns the 50 uA reference at iref into the five bias voltages of the divider. iref flows into
MN0, a single 2.5/0.5 um nfet finger at 20 uA/um whose gate sits 0.49 V above its drain (RLN). Two copies of
MN0 sink 100 uA from the vbp diode MPV, and two copies of MPV feed 200 uA into the vbn diode MNV. MPV and MNV
are single 10 um fingers, the finger width of the core tail and of the nfet tails, because the kit's models
give a 2.5 um finger about 10% less current per um than a 10 um finger at the same V_GS. For the same reason
every copy in a current ratio is a separate instance of the same device, never a wider multi-finger one.

Each diode has a level-shift resistor between its drain and its gate. MPV then runs at about the core tail's
V_SD and MNV at about 0.4 V, near the tails' V_DS. vbn and vbp are the diode nodes themselves, with no series
filter resistor. vbn carries a 2 pF cap_mim_m3_1 to avss and vbp a 0.4 pF one to avdd.

Ports
-----

=========== ====== ==========================================================
Port        Dir    Function
=========== ====== ==========================================================
avdd        supply analog supply
avss        supply analog ground
iref        in     50 uA into the pin from a pfet source on avdd
bias_en     in     high enables the bias, low is power-down
fast_charge in     high turns on the boost legs
vbn         out    nfet_01v8 L = 0.5 mirrors at 20 uA/um
vbp         out    pfet_01v8 L = 0.5 mirrors at 10 uA/um
vinj        out    injection gate bias, one V_GS of an nfet_01v8_lvt L = 0.15
vob         out    output stage gate bias
vcmi        out    input pair gate bias
=========== ====== ==========================================================

Boost
-----

While fast_charge is high, each of vbn, vbp and the vcmi leg gets a boost source and a boost clamp. Each is
an exact multiple of the node's own 1x leg, built from the same devices and level-shift resistor units in
parallel. The node then lands on its settled value during the boost, and nothing is left to settle after it.

=========== ================================= ==================================== =======
Node        Boost source                      Clamp                                Current
=========== ================================= ==================================== =======
vbn         10 copies of MPV on vbp           5 copies of MNV with 5 RLV units     1 mA
vbp         10 copies of MN0 on nref          5 copies of MPV with 5 RLV2 units    500 uA
vcmi leg    8 copies of MPF2A on vbp          4 copies of MNC, RSC and MNCT        800 uA
=========== ================================= ==================================== =======

The boost sources on vbp are gated at their gates (MNG0, MPG0) on the undelayed fast_charge edge, while the
clamps open on fc_d, two inverters later. MPG0 must be strong (20 um). With a weak pull-up the 1 mA source
kept running for about 1 ns after the clamp had let go, and vbn overshot by 70 mV. The clamp switches sit
below the level-shift resistors, where they have 1.3 V or more of gate drive at 1.71 V, and are kept small
because their channel charge lands on vbn and vbp when they open.

The vcmi leg is boosted because vcmi must charge the 1 pF of input coupling capacitors in khor_inbuf. Before
it was, vcmi took more than 30 ns, and the inbuf tail node rose slowly with it. That tail is 150 um wide and sat in
triode, so its gate-drain capacitance dragged vbn along for the whole time.

The 2 pF on vbn is there for out_en. The output stage tail's drain sits at avss while out_en is low and jumps
to about 0.3 V when it rises, and the charge it couples into vbn moved the tail current by 3.4% at tt with
only 0.4 pF on vbn.

Power-down
----------

With bias_en low, nref, vbn, vinj, vob and vcmi are pulled to avss, vbp to avdd, and MPIU pulls iref to avdd.
The series switch MPIS opens, so the iref source has no headroom and draws nothing. Every pfet that is off in
power-down has L of 0.35 um or more, including the fc_d inverter's pfet.

Replicas
--------

vinj is the V_GS of one nfet_01v8_lvt (MNI, W = 2, L = 0.15) at 40 uA/um, fed by an 80 uA pfet mirror.
vob is a W = 3 output device at 50 uA/um on a tail replica that is 20% wide, lifted 0.3 V by a 2 kOhm
resistor. vcmi is the same arrangement for the input pair, with a W = 6 device, a 1 kOhm lift and a single
10 um finger tail replica, fed with 200 uA by two copies of MPV.

Simulation results
------------------

Every figure is from the schematic with the kit's models, at tt (1.8 V, 27 C), ss_cold (ss, res and cap high,
1.71 V, -40 C) and ff_hot (ff, res and cap low, 1.89 V, 85 C). khor_core and khor_band were not yet in the
project, so the runs used a scratch copy of the core designer's working khor_core and khor_band netlists. The
figures must be rerun once the real cells land.

========================================================= ======== ======== ========
Run                                                       tt       ss_cold  ff_hot
========================================================= ======== ======== ========
biasstart settle_ns (limit 20)                            15.07    15.10    15.09
vbn, 100/0.5 um tail at V_DS = 0.4 V, operating point     1966 uA  1820 uA  2049 uA
vbp, 250/0.5 um tail at V_SD = 0.9 V, operating point     2465 uA  2302 uA  2561 uA
iref delivered by the bench's pfet source                 49.2 uA  48.5 uA  49.7 uA
Power-down current on avdd, bias cell with its iref source            0.88 nA
Power-down current on avdd, inbuf, core and band                      0.27 nA
========================================================= ======== ======== ========

The tail figures come from operating points of khor_bias alone with bias_en high and fast_charge low, design
2000 uA and 2500 uA. The power-down figures come from a 40 ns transient at ff_hot with every control low and
the LO pins at 0 V through 50 Ohm, averaged from 20 to 40 ns. The bias cell draws about 0.86 mA at tt when
enabled, iref included.

Open items
----------

- At ss_cold the tails run 9% low, 6% of it in the cell (the rest is iref). The two copies of MN0 that feed MPV
  sit at V_DS = vbp = 0.27 V there, near triode, against 0.43 V for MN0. A cascode is not possible at that
  level. Feeding the copies at MPV's drain and splitting the level-shift current off would halve the error.
- settle_ns is now set by the small dip on vbn when the boost releases and by the out_en step. The output
  stage could remove the second one by steering its tail current to avdd while out_en is low, instead of
  opening a series switch, so that the tail never leaves saturation.
- The injection overdrive at ss_cold has not been rerun since the bias changed.
