khor_bias
=========

The bias cell turns the 50 uA reference at iref into the five bias voltages of the divider. iref flows into
MN0, a single 2.5/0.5 um nfet finger at 20 uA/um. Four copies of MN0 sink 200 uA from the vbp diode (MPVA and
MPVB), and two copies of that diode (MPV1A, MPV1B) feed 200 uA into the vbn diode MNV. The vbp and vbn diodes
are single 10 um fingers, the finger width of the core tail and of the nfet tails. The kit's models give a
2.5 um finger about 10% less current per um than a 10 um finger at the same V_GS, so every device in a
current ratio is a separate instance of the same finger, never a wider multi-finger device.

Each diode has a level-shift resistor between its drain and its gate, so it runs at the V_DS of the devices
that copy it. MNV sits at about 0.4 V, near the tails' V_DS, and the vbp diode at about the core tail's V_SD.
The vbp node is at 0.27 V at ss_cold, which would put a copy of MN0 there close to triode. Three of the four
copies therefore sink from the vbp diode's drain (xp3, 0.68 to 1.01 V) and only the fourth, which carries the
level-shift current through RLV2, sits on vbp. MN0's own 0.17 V level shift puts it at 0.75 V, between the two.

vbn and vbp are the diode nodes themselves, with no series filter resistor. vbn carries a 2 pF cap_mim_m3_1
to avss and vbp a 0.4 pF one to avdd.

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
vbr         out    output stage tail bias, scaled as 1 / R_L
vcmi        out    input pair gate bias
=========== ====== ==========================================================

Boost
-----

While fast_charge is high, vbn, vbp and the vcmi leg each get a boost source and a boost clamp. Both are
built from the node's own 1x devices and level-shift resistor units in parallel, in the same ratio as the 1x
leg. The node then lands on its settled value during the boost, and the 1x leg has nothing left to do when
the boost stops.

=========== ==================================== ===================================== =======
Node        Boost source or sink                 Clamp                                 Current
=========== ==================================== ===================================== =======
vbn         10 copies of MPV1A on vbp            5 copies of MNV with 5 RLV units      1 mA
vbp         8 copies of MN0, 6 of them at the    4 copies of MPVA with 2 RLV2 units    400 uA
            clamp drain
vcmi leg    8 copies of MPF2A on vbp             4 copies of MNC, RSC and MNCT         800 uA
=========== ==================================== ===================================== =======

The pfet sources are gated at their gates (MNG0, MPG0) on the undelayed fast_charge edge, and the clamps
open on fc_d, two inverters later. MPG0 must be strong (20 um). With a 4 um pull-up the 1 mA source kept
running for about 1 ns after the clamp had let go, and vbn overshot by 70 mV. The clamp switches sit below
the level-shift resistors, where they have 1.3 V or more of gate drive at 1.71 V. They are kept small because
their channel charge lands on vbn and vbp when they open.

The vbp sink is too weak to pull vbp and the 1 pF of boost source gates on it down from avdd quickly. A slew
helper (MNH3) therefore pulls vbp down while fast_charge is high and vbp is above about 0.9 V, as sensed by
two inverters. It is off well before vbp reaches its settled value (0.27 to 0.62 V), so it does not change
where the node lands.

The vcmi leg is boosted because vcmi must charge the 1 pF of input coupling capacitors in khor_inbuf. Before
it was, vcmi took more than 30 ns, and the inbuf tail node rose slowly with it. That tail is 150 um wide and
sat in triode, so its gate-drain capacitance dragged vbn along the whole time.

The 2 pF on vbn was put there for out_en, when the output stage tail was biased from vbn. The output stage
tail's drain sits at avss while out_en is low and jumps to about 0.3 V when it rises. With only 0.4 pF on vbn
the charge it couples in moved the tail current by 3.4% at tt. That tail is now on vbr, which has 1 pF (CFR)
of its own, and the 2 pF stays on vbn for the input stage tail.

Output tail reference
---------------------

The output common mode is avdd less half the output tail current times R_L, and R_L (res_high_po_2p85,
L = 3.7 um) runs from 499 Ohm at ff_hot to 624 Ohm at ss_cold (565 Ohm at tt). The output tail MOT therefore
takes its gate from vbr, the diode node of a reference leg in which a res_high_po_2p85 of the same body width
(RREF, L = 38 um, 4.47 kOhm at tt and 3.95 to 4.93 kOhm over the corners) runs from avdd into MNR, one 10 um
finger of MOT. Both resistances come from operating points of the resistor alone (design-time deck). The leg
carries (avdd - V_GS) / RREF, 188 uA at tt, and MOT is ten copies of MNR, so the common mode is

   avdd - a (avdd - V_GS), with a = I_tail R_L / (2 (avdd - V_GS)),

and a stays near 0.52 at every corner (0.519 to 0.525) because I_tail follows 1 / RREF. A low supply comes with
the high V_GS of the slow cold corner and a high supply with the low V_GS of the fast hot one, so the two terms
largely cancel. RL1, RL2 and RREF grew together (L from 2.7 to 3.7 um and from 30 to 38 um), so the output tail
falls by about the ratio by which R_L rises. MOT runs at only 0.23 to 0.33 V of V_DS, near the edge of triode, so
it carries about nine times the leg current, 1.70 mA at tt and 1.36 to 2.09 mA over the corners, and RREF was set
by simulation rather than from the ratio alone. These currents and voltages, and the figures for a, come from the
injop bench's operating point of khor_analog with every control on (``signoff sim signoff/khor.toml injop``,
extracted core, commit 057e200), in a copy of its deck that also prints them. The output common mode there is
1.320 V at tt, 1.284 V at ss_cold and 1.369 V at ff_hot. MPRS (20/0.35) opens the leg in power-down and MNPD18
holds vbr at avss.

The vob replica is fed from the same reference, so the output devices' gate bias follows the tail. MNRS copies MNR
into the pfet diode MPRD, and MPF1 copies that into MNO, a 5 um finger like those of MO1 and MO2, at 157 uA at tt
(31 uA/um against their 42 uA/um in the same operating point, so vob sits a little low, which comes out of the
tail's V_DS). RSO (1.5 kOhm) keeps the first cut's 0.3 V lift above the tail replica MNOT, which is on vbr and 20%
wider than a MOT finger so that the feed sets the current.

Power-down
----------

With bias_en low, nref, vbn, vinj, vob and vbr are pulled to avss, vbp to avdd, and MPIU pulls iref to avdd.
MPPU17 (2/0.35) pulls vcmi to avdd. The input pair's tail is then off and its drains sit at avdd, so with the
gates at avdd the LO that still reaches them through the coupling MIMs leaves the pair about 0.2 V drain to gate,
where a gate at avss gave 2.0 to 2.1 V, above the 1.95 V that 1.8 V devices allow. It draws nothing, since the
tail is off.
The series switch MPIS opens, so the iref source has no headroom and draws nothing. Every pfet that is off in
power-down has L of 0.35 um or more, including the fc_d inverter's pfet and the first inverter of the slew
helper.

Replicas
--------

vinj is the V_GS of six nfet_01v8_lvt fingers (MNI to MNI6, each W = 2, L = 0.15) at 33 uA/um, fed by a
400 uA pfet mirror (MPF0), with a 0.65 pF MIM (CFI) on the replica's own node. At the core's start the input
stage's output falls by 0.5 V, and the coupling capacitors of the injection gate and its dummy pull that step out
of vinj. With the first 80 uA replica vinj then took 60 ns to settle and the free-running frequency drifted by
10% over the band trim, so the replica carries five times that current. vinj used to reach the core through a
series filter resistor (RFI, about 2 kOhm at tt) with CFI behind it. The injection gates then drew their charge
through that resistor, and vinj was still 0.1 V short when the core was released, which kept MI off and the
core about 13% fast for tens of ns (doc/failures.rst). Without the resistor vinj has the replica's own
impedance, about 0.2 kOhm, and the biasstart bench finds it within 2% of its settled current 15 ns after bias_en
at every corner (schematic core, a1be240). MI's 2 f0 moves by about 0.26% per mV of its gate voltage, which is
why vinj must land this closely. A boost leg for vinj was tried and taken out again (doc/failures.rst). The sixth finger, which took the density from 40 to
33 uA/um, puts MI's overdrive at 161, 117 and 197 mV at tt, ss_cold and ff_hot (Simulation results), above the
100 mV that inj_overdrive asks at ss_cold.
vob is described under the output tail reference above. vcmi is the same arrangement for the input pair,
with a W = 6 device, a 1 kOhm lift and a single 10 um finger tail replica, fed with 200 uA by two copies of
MPVA.

Simulation results
------------------

Every figure is for the schematic of khor_bias with the kit's models, at tt (1.8 V, 27 C), ss_cold (ss, res and
cap high, 1.71 V, -40 C) and ff_hot (ff, res and cap low, 1.89 V, 85 C).

============================================================== ======== ======== ========
Run                                                            tt       ss_cold  ff_hot
============================================================== ======== ======== ========
biasstart settle_ns (limit 20)                                 13.56    12.76    16.10
biasstart vinj_settle_ns, to within 2% of its current          11.11    10.91    13.67
biasstart vcmi_settle_ns, to within 10 mV                      33.5     29.3     35.4
powerdown inpair_vdg_v, input pair drain to gate (V)           0.200    0.210    0.187
vbn, 100/0.5 um tail at V_DS = 0.4 V (design 2000 uA)          1955 uA  1857 uA  2016 uA
vbp, 250/0.5 um tail at V_SD = 0.9 V (design 2500 uA)          2451 uA  2345 uA  2522 uA
iref delivered by the bench's pfet source                      49.2 uA  48.5 uA  49.7 uA
Power-down current on avdd, bias cell with its iref source                       1.0 nA
Power-down current on avdd, inbuf, core and band                                 0.27 nA
Injection overdrive at MI's operating point, injop bench       161 mV   117 mV   197 mV
============================================================== ======== ======== ========

The three biasstart rows come from ``signoff sim signoff/khor.toml biasstart --corner tt,ss_cold,ff_hot -j 3`` on
commit 2d98dcf, where the bench also watches a monitor finger on vinj. inpair_vdg_v and the overdrive come from
``signoff sim signoff/khor.toml BENCH --corner tt,ss_cold,ff_hot -j 2`` (powerdown and injop benches) on commit
057e200. Both use khor_core extracted from its layout and the other cells from their schematics. The other rows come from design-time decks, not kept as
benches, that include the schematics from before the output tail reference and the vcmi pull-up went in. They come
from the design of commit 44ee9be and earlier, and are kept for its history. The tail figures are operating points
of khor_bias alone with bias_en high and fast_charge low. Relative to the iref that arrives, the tails are within
0.7% at tt, 4.3% low at ss_cold and 1.4% high at ff_hot. The power-down figures are averages from 20 to 40 ns of a
40 ns transient at ff_hot with every control low and the LO pins at 0 V through 50 Ohm. The injop bench takes V_GS
less V_th of MI itself from an operating point of the whole khor_analog with every control on. On commit 057e200
the powerdown bench gives 2.0 nA (tt), 2.5 nA (ss_cold) and 16.6 nA (ff_hot) for the whole circuit. The bias cell
drew 0.95 mA at tt when enabled, iref included (design-time deck), before the output tail reference went in. The
reference leg, the vob feed diode and the vob replica added about 0.6 mA by hand, and the divide bench's active
current went from 9.66 to 10.23 mA at tt. Those three figures come from the design of commit 44ee9be and earlier,
with RREF at 30 um.

Open items
----------

- vcmi now comes down from avdd, and the boost source and clamp of its leg carry equal currents above the
  settled value, so only the 1x leg's small imbalance pulls it down after the boost. It takes 30 to 38 ns to
  come within 10 mV, against landing within the boost when it came up from avss. Lock and ready held at every
  corner on the design of commit 44ee9be (khor_core note), and at tt on the present one. Taking two or three
  of the eight boost sources away made vcmi undershoot by up to 0.2 V and recover no faster.
- settle_ns sits between 12.8 and 16.1 ns (2d98dcf, with the wider MPFC and MNFD). Before they were widened, the
  clamps let go about 150 ps after the sources had stopped, vbn dipped by about 9% and recovered through the vbp
  and vbn diodes, and settle_ns sat between 16.5 and 17.9 ns. Switching the boost devices at their gates instead
  of their drains was tried and made it worse, because the gate switches were too slow to keep the clamp ratio
  during the boost.
- The output stage could remove the out_en step on vbn by steering its tail current to avdd while out_en is
  low, instead of opening a series switch, so that the tail never leaves saturation.
- At ss_cold the copy of MN0 on vbp and the pfet copies at lower V_SD still leave the tails 4.3% low.
