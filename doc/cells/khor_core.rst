khor_core
=========

The core is the split transformer-coupled oscillator of *Research on Millimeter-Wave Frequency Dividers and Phase Shifters*, section 2.3. Pair A (MA1, MA2) is cross-coupled across coil 1 and pair B (MB1, MB2) across coil 2, both with sources on avss. A PMOS tail (MT) on vbp feeds the joined centre taps (ct) through MS, which core_en closes through a small inverter, so the tail gate stays on vbp. The tank common mode is one V_GS of the pairs.

The LO enters through MI, an nfet_01v8_lvt across coil 1. Its drain and source are AC-coupled to c1p and c1n by CI1 and CI2 and returned to avss by RI1 and RI2, so its DC V_GS is vinj itself. vinj is the V_GS of a diode-connected replica with the same 2 um finger at 33 uA/um, which gives MI 117 mV of overdrive at ss_cold (injop bench, below). The gate of MI is AC-coupled from inj_p. MID, on inj_n, has the same gate network so both sides of the input stage see the same load. While fast_charge is high, MTC1 and MTC2 clamp MI's taps to avss, so the tank's common-mode step at core_en does not reach MI (Settled at release, below). The output stage is a tailed common-source pair (MO1, MO2) whose gates are AC-coupled from coil 2 and biased from vob. Its tail (MOT, on vbr) is switched by out_en through MOE, so the gate load on coil 2 hardly moves with out_en. vbr comes from a reference leg in khor_bias whose current scales as 1 / R_L, which holds the output common mode inside 1.2 to 1.5 V (khor_bias note). CM1 and CM2 put the same load on coil 1 as the output stage puts on coil 2.

Injection sizing
----------------

With MI biased above threshold, its channel conductance loads coil 1 (R_inj in section 2.3.3.1 of the dissertation), and it grows with MI's width just as the mixing factor alpha_inj does. The lock range at the gain-condition edge is about 4 alpha_inj V_i / ((1 + k) C), so the first design widened it in two ways. The transformer went from 3 nH to 6 nH per coil (k from 0.6 to 0.75, see khor_xfmr), which halves the tank capacitance at the same frequency and raises its parallel resistance. MI went from 30 um class-C to 24 um in 2 um fingers at the replica bias, and the tail went from 2.5 mA to 4 mA, so the pairs still held the swing with MI loading coil 1. The present sizes, with 8.2 nH coils, MI at 28 um and a 3 mA tail, are explained under Wider lock at less power below.

The sweep below comes from design-time runs that are not kept as benches (tt, schematic, the real khor_bias and khor_inbuf, 0 dBm). The edges come from one run per direction in which the LO frequency ramps at about 8.5 MHz per ns from 4.75 GHz after 15 ns of lock, and the edge is where the phase first slips by half an LO cycle. These runs used the earlier band units and CT, so the centre was near 4.62 GHz. The sweep comes from the design of commit 44ee9be and earlier, before the sizes of Wider lock at less power, and is kept for its history.

.. list-table::
   :header-rows: 1

   * - Coils, k
     - MI
     - Tail
     - Lock range at 0 dBm (GHz)
   * - 3 nH, 0.6
     - 6/0.15, 3 fingers
     - 2.5 mA
     - 4.97 upper edge only, about 7 %
   * - 3 nH, 0.7
     - 2 x 12/0.15, both coils
     - 2.5 mA
     - tank dies without the LO
   * - 4.5 nH, 0.75
     - 12/0.15, 6 fingers
     - 3.5 mA
     - 4.32 to 4.89 (12.5 %)
   * - 4.5 nH, 0.75
     - 20/0.15, 10 fingers
     - 3.5 mA
     - 4.28 to 5.02 (15.8 %)
   * - 6 nH, 0.75
     - 16/0.15, 8 fingers
     - 3.5 mA
     - 4.38 to 5.25 (18.3 %)
   * - 6 nH, 0.75
     - 24/0.15, 12 fingers
     - 4 mA
     - 4.26 to 5.38 (23.3 %)

A second injection device across coil 2, driven from inj_p, kills the tank at the same bias, because it doubles the loading while the pairs' current stays the same. We kept single injection on coil 1, as in the dissertation's own design.

Wider lock at less power
~~~~~~~~~~~~~~~~~~~~~~~~

At a fixed 2 f0 the lock range follows 1 / C, so a larger coil with less fixed capacitance widens it. Each coil went from 6 nH to 8.2 nH (khor_xfmr), which cuts the capacitance needed at 2.4 GHz by about a quarter. The longer winding brings more capacitance of its own, so CT1 and CT2 went from 8.15 to 3.2 um and the band units shrank to about 0.73 of their area (khor_band). Most of the tank's loss is in the injection branch rather than in the pairs, so the core tail could fall from 4 mA to 3 mA (MT from 40 to 30 fingers). The vinj replica gained a sixth finger, which takes its density from 40 to 33 uA/um, and MI and MID went from 12 to 14 fingers. MI then loads coil 1 about as before, while the LO modulates about a sixth more conductance. In the output stage RL1 and RL2 went from L = 2.7 to 3.7 um and RREF in khor_bias from 30 to 38 um, so the output tail falls by the ratio by which R_L rises and the output common mode holds (1.313 V at tt in the lock bench, see Whole circuit on the extracted core). MOE went to eight 3 um fingers for current density (Current density, below).

Each of the three levers (less core current, stronger injection, less tank capacitance) was first tried alone as a patch on commit 44ee9be, and doc/runs/lockrange.rst (``make lockrange``) gives their runs beside the signed-off design. Only the larger coil moved the range much: 26.8% at tt against 19.4%, where the other two gave 19.9% and 20.0%. The combination, as drawn, gave 4.175 to 5.634 GHz at tt (29.7%), 4.031 to 5.679 GHz at ss_cold and 4.283 to 5.498 GHz at ff_hot, at least 4.8% beyond each band end (``make edges``, extracted core of d0d6aa1), and the active current at tt fell from 10.31 to 9.00 mA (sign-off run on d0d6aa1). The settled release below lowered RI1 and RI2 to 1.1 kOhm, which loads coil 1 a little more, and the edges are now 4.175 to 5.543 GHz at tt (28.2%), 3.995 to 5.611 GHz at ss_cold and 4.283 to 5.407 GHz at ff_hot, still at least 4.8% beyond each band end (``make edges`` on 2d98dcf, doc/runs/edges.rst).

Settled at release
------------------

The core must run at its settled frequency from the moment it is released, because the quadrature variant
releases its second core one sequencer cycle (5 ns) after the first and seeds it from the first. Until this
change it did not. With the LO off and the controls in the sequencer's order, 2 f0 started about 13% high and fell
over 40 to 50 ns (5.28 to 4.66 GHz at tt, band 01, commit d0d6aa1), because MI stayed off for about 20 ns after
core_en. The free-running frequency is very steep in MI's bias: shifting inj_g by 7.4 mV with a bias current moves
2 f0 by 1.9% at tt, about 0.26% per mV. The channel of MI sits in series with CI1 and CI2 across coil 1, and at
2.4 GHz its resistance is close to their reactance, so the tank capacitance that the branch adds follows the
channel conductance.

Three things kept MI off, and each is now settled before the window that matters.

- vinj came through a series filter resistor from a replica that can only source its own 400 uA. When the input
  stage turns on, its output falls by 0.5 V and CG1 and CG2 pull that charge out of vinj. vinj is now the
  replica's own node (khor_bias note).
- MI's gate followed inj_p through CG1 for about 2 ns (RG1 at 4.9 kOhm). RG1 and RG2 are now 0.9 kOhm, which
  settles the gate in about 0.4 ns and costs almost none of the LO swing, since the gate itself is about 660 Ohm
  at 4.8 GHz.
- At core_en the tank common mode steps from avss to about 0.75 V, and CI1 and CI2 carried the step onto MI's
  taps, which RI1 and RI2 returned with 4.5 ns. MTC1 and MTC2 now hold the taps at avss while fast_charge is
  high, that is through the step and until one sequencer cycle after core_en, and RI1 and RI2 are 1.1 kOhm, so
  the taps follow the common mode's later small moves within 1.7 ns.

The clamps must be weak. Stronger ones load coil 1 while they hold, so the tank is still growing when they let
go, and its common mode, which falls as the swing grows, then pulls the taps below avss. With 2 um clamps the
drift read -1.10% at tt and -1.37% at ss_cold. With 1 um the taps rose with the step at ss_cold and the drift read
+2.29%. 1.5 um sits between the two. Since fast_charge also ends the bias boost, the boost must release cleanly at
the same edge (khor_bias note).

The release bench (benches/release.sp) runs khor_analog from power-down with the LO off and the controls 5 ns
apart in the sequencer's order. It times 2 f0 over the ten tank cycles from the first rising crossing one cycle
after core_en, against the 40 cycles before the output stage is dropped 85 ns after core_en, and then times the
step that the output stage makes. MI's overdrive over the same ten cycles is read from a one-finger monitor fed
with MI's gate and the mean of its taps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - drift of 2 f0 one cycle after core_en (%, row at most 1, aim 0.4)
     - -0.10
     - -0.12
     - -0.01
   * - MI's overdrive there (mV, row at least 100)
     - 166
     - 121
     - 203
   * - step of 2 f0 when the output stage turns off (%)
     - 0.59
     - 0.56
     - 0.58
   * - settled 2 f0, band 01 (GHz)
     - 4.606
     - 4.324
     - 4.825

These come from ``signoff run signoff/khor.toml`` on commit 2e43958, extracted core (the release bench's run.log
at each corner). At the six crossings of ``make crossings`` (doc/runs/crossings.rst) the drift lies between
-0.49% and +0.45%, with the overdrive at least 120 mV. Those crossings ran on commit 2d98dcf, before the start-up
noise of parts.spice moved from 1.76 to 1.77 uA. The output stage's step is inside the drift: the ten cycles run with out_en low and the settled mean with
it high, so without it the drift would read about 0.6% lower at each corner. The lock from en shows the same
change. At 4.8 GHz and -10 dBm it came 41.9 to 43.6 ns after en at two held-out conditions of the older design,
and it now comes 25.67 to 25.68 ns after en at the three corners, with en raised just after a clk edge, which is
as soon as the output stage is enabled. At 0 dBm it comes 25.35 to 25.75 ns after en (wake_lock_sens and
wake_lock in the same sign-off run).

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - MA1, MA2, MB1, MB2
     - nfet_01v8 48/0.15, nf 8
     - tank common mode under 0.85 V at ss_cold (0.841 V in the injop bench)
   * - CT1, CT2
     - MIM 3.2 x 3.2
     - with the coil capacitance of khor_xfmr, puts one band code near 4.70 GHz at each corner
   * - CM1, CM2
     - MIM 4.3 x 4.3
     - the output stage's load on c2p and c2n, 41.3 and 41.9 fF at tt on the extracted core, against 39.6 fF for
       this MIM and about 2 fF for its wiring (tankload bench)
   * - MT
     - pfet_01v8 300/0.5, nf 30
     - 3 mA at 10 uA/um
   * - MS
     - pfet_01v8 360/0.35, nf 36
     - L = 0.35 as it is off in power-down
   * - MIP, MIN
     - 2/0.15, 1/0.15
     - switch gate inverter
   * - MI, MID
     - nfet_01v8_lvt 28/0.15, nf 14
     - 2 um fingers like the vinj replica. At 33 uA/um, 28 um loads coil 1 about as 24 um did at 40 uA/um
   * - CI1, CI2
     - MIM 27.2 x 27.2 (1.5 pF)
     - injection coupling
   * - RI1, RI2
     - res_high_po_0p69, L = 1.25 (1.1 kOhm at tt)
     - 1.7 ns with CI1, so the taps follow the tank common mode closely once MTC1 and MTC2 let go
   * - MTC1, MTC2
     - nfet_01v8 1.5/0.15, nf 1
     - tap clamps on fast_charge, which hold inj_d and inj_s at avss through the common-mode step of core_en
   * - CG1, CG2
     - MIM 14 x 14 (0.4 pF)
     - gate coupling
   * - RG1, RG2
     - res_high_po_0p69, L = 0.75 (0.9 kOhm at tt)
     - gate bias from vinj that settles about 0.3 ns after a step on inj_p. MI's gate is 660 Ohm at 4.8 GHz, so the LO swing is kept
   * - RO1, RO2
     - res_high_po_0p35, L = 20
     - gate bias from vob
   * - MO1, MO2
     - nfet_01v8 20/0.15, nf 4
     - 0.8 mA a side at 40 uA/um
   * - RL1, RL2
     - res_high_po_2p85, L = 3.7 (565 Ohm at tt)
     - output common mode near 1.3 V at tt with the 1.6 mA tail
   * - CO1, CO2
     - MIM 10 x 10
     - output gate coupling
   * - MOE
     - nfet_01v8 24/0.15, nf 8
     - out_en switch in 3 um fingers, so no diffusion strip carries more than a quarter of the tail
   * - MOT
     - nfet_01v8 100/0.5, nf 10
     - 1.6 mA tail at 16 uA/um from vbr

Bias replicas
-------------

Every bias net must come from a replica with the same device type, L and finger width as its user, because the narrow-width effect moves V_GS by 30 to 50 mV between 1 um and 10 um fingers on these models.

.. list-table::
   :header-rows: 1

   * - Net
     - Replica
     - Finger W, L (um)
     - Density
     - Users
   * - vinj
     - six diode-connected nfet_01v8_lvt fingers, source on avss
     - 2, 0.15
     - 33 uA/um (six fingers, 400 uA)
     - MI, MID
   * - vbp
     - pfet_01v8 diode
     - 10, 0.5
     - 10 uA/um
     - MT
   * - vbn
     - nfet_01v8 diode
     - 10, 0.5
     - 20 uA/um
     - the input stage tail
   * - vbr
     - nfet_01v8 diode fed from avdd through res_high_po_2p85 (RREF)
     - 10, 0.5
     - 19 uA/um at tt, scaled as 1 / R_L
     - MOT
   * - vob
     - nfet_01v8 on a tail replica on vbr
     - 5, 0.15
     - 31 uA/um at tt (MO1, MO2 run at 42 uA/um)
     - MO1, MO2

RL1's 565 Ohm comes from an operating point of the resistor alone at tt (design-time deck). The vbr and vob densities come from
the injop bench's operating point of khor_analog at tt (extracted core), in a copy of its deck that also prints
the currents of MNR, MNO and MOT. There MOT carries 1.70 mA, about nine times the reference leg.

Seeded start-up noise
---------------------

The tanknoise bench (benches/tanknoise.sp, ``signoff sim signoff/khor.toml tanknoise --corner tt``) runs .noise
on the whole khor_analog with every control on and no LO, and refers the noise of v(c1p, c1n) to a current
across coil 1. Held Gaussian samples every 50 ps have a one-sided density of 2 sigma^2 T, less their sinc loss
at 2.4 GHz, so the transient benches put sigma = noise_sigma across each coil:

.. code-block:: spice

   I c1p c1n dc 0 trrandom(2 50p 0 {noise_sigma})
   I c2p c2n dc 0 trrandom(2 50p 0 {noise_sigma})

Coil 2 takes the coil 1 figure. The maximum time step must divide the 50 ps sample time, or trrandom stops after
its first sample. The figure is typed once, as noise_sigma in benches/parts.spice, which every transient deck
and the bench library include. On commit 2d98dcf, with the extracted core, the bench gives 17.3 pA/sqrt(Hz) and
a sigma of 1.77 uA, which is the figure typed there.

Band centre and trim
--------------------

The lock range sits above the free-running 2 f0 rather than around it. On the design of commit 44ee9be the
0 dBm edges after trim lay about 8% below and 12% above 2 f0 at tt, and 6.5% below and 10% above at ff_hot,
where the range is narrowest. At -10 dBm the range was about 4.5% below and 6% above at tt, and 3% below and
4% above at ff_hot (design-time edge searches at -10 dBm, below). These shares come from that design, before
the sizes of Wider lock at less power, and are kept for its history. The trim therefore aims 2 f0 at 4.70 GHz,
under the band centre, where the 4.5 GHz and 5.0 GHz ends at 0 dBm and 4.8 GHz at -10 dBm all kept margin at
every corner. There CT1 and CT2 at 8.15 um placed one code within 0.9% of 4.70 GHz at each corner on the
schematic (10 at tt, 01 at ss_cold, 11 at ff_hot), and within 0.9% on the extracted core, which ran about 4%
lower (01 at tt, 00 at ss_cold, 10 at ff_hot). That mattered most at ff_hot, where 2 f0 had to lie between
about 4.62 and 4.81 GHz for both band ends at 0 dBm and for 4.8 GHz at -10 dBm. With CT1 and CT2 at 3.2 um,
the trim at tt picks 01, 1.1% under the target (Whole circuit on the extracted core). The trim still picks one
code for the whole band, the one whose free-running 2 f0 lies nearest the target.

The trim runs khor_analog from its enabled operating point, LO off, and kicks both coils in the wanted mode
with 1 mA for 200 ps at 0.2 ns, so the tank reaches full swing within a few ns. Each code runs 25 ns, and 2 f0
is timed over the last 10 ns. Started from power-down instead, 2 f0 falls by about 7% over the first 40 ns
while vinj and the tank common mode settle, which is why the first cut ran 50 ns per code. The comparison run
continued the trim deck to 150 ns at tt, code 10 (design-time run, schematic). The table comes from the design
of commit 44ee9be and earlier, and is kept for its history.

.. list-table::
   :header-rows: 1

   * - Window
     - 2 f0 (GHz)
     - From the settled value
   * - 15 to 25 ns (the trim)
     - 4.6782
     - -0.16%
   * - 40 to 50 ns
     - 4.6860
     - 0.00%
   * - 130 to 150 ns (settled)
     - 4.6859
     -

One lock case (``signoff sim signoff/khor.toml lock --corner tt --at lo_ghz=4.8 --at lo_dbm=0 -j 1``, timed
with ``time``) took 198 s of CPU (user and system) with the first cut's trim and 147 s with this one, both on
the schematic. The whole-circuit run of 115 ns is unchanged and is most of the cost. On commit 057e200, with the
extracted core, the same case took 80 s of CPU.

Layout
------

The core is drawn by ``layout/khor_core.tcl``, which ``make layout`` runs in Magic and which writes
build/layout/khor_core.mag and .gds with one subcell per device kind. Every device comes from the kit's own
generator with its own guard ring, a p-tap ring for each nfet and an n-tap ring in the nwell of each pfet. In
each device cell the even diffusion strips join on a metal2 bar along the bottom of the active area (the source
side) and the odd strips on a bar along the top (the drain side), and the alternating gate contacts meet on a
metal1 column on the right. Where the source is a supply or a dummy's terminal, the cell also straps it to its
ring. The top cell only places these cells and wires each terminal with a straight metal2 drop to a metal3 track
of its net, or for a MIM plate a metal4 drop, so the script contains no router. The picture comes from
``make layout-picture``. The cell covers 14,416 um2 (the khor_core.area_um2 figure of ``signoff run
signoff/khor_core.toml -j 2`` on commit f3a0afe).

.. image:: ../khor_core_layout.png

Floorplan, from the bottom up:

- The tail row holds MT (30 fingers of 10/0.5), MS (36 fingers of 10/0.35) and the switch-gate inverter, with
  the ct and avdd tracks below it and the tail, core_enb, core_en and vbp tracks above.
- A full-width avss track runs under the two pair rows. Pair A is on the left and pair B, drawn exactly alike,
  64 um to the right. Each pair is one row of six cells, dummy, A, B, B, A, dummy, where A and B are halves
  (24/0.15, four 6 um fingers) of the device whose drain is the positive and the negative node. The two halves
  of each device sit symmetrically about the row's centre, so both devices share a centroid.
- Above each pair run its two tank tracks, the positive node first, and from them two metal4 straps rise
  8.92 um apart. On coil 1 they pass through CT1 (top plate on c1p, bottom plate on c1n), then CM1 and CM2,
  then CI1 and CI2. On coil 2 they pass through CT2, then CO1 and CO2. Every tank capacitor sits on the
  straps themselves. CT1 and CT2 are narrower than the strap pitch, so a short metal4 bridge joins each top
  plate to its positive strap.
- Above CI1 and CI2, MI and MID sit side by side between two dummies (14 fingers of 2/0.15 each), with the
  inj_s track below and the inj_d, inj_g, dum_g and fast_charge tracks above. Each end of the row holds the
  return resistor and the clamp of one tap, RI1 and MTC1 on inj_d at the left and RI2 and MTC2 on inj_s at
  the right. The two ends are mirror images (MTC1 is placed mirrored), so each tap reaches its track through
  drops of the same length, and the gate drop of MTC1 stays clear of the inj_d track. The left end's avss
  goes down to a short track on the left spine and the right end's up to the avss track above. RG1 and RG2
  stand past the right end, and CG1 and CG2 at the top with the inj_p and inj_n pins on their top plates.
- Above CO1 and CO2, MO1 and MO2 sit side by side between two dummies, followed by MOE (8 fingers of
  3/0.15) and MOT (10 fingers of 10/0.5), with the out_s track below and the out_n, out_p, out_g1, out_g2,
  out_x, out_en and vbr tracks above. RL1, RL2, RO1 and RO2 stand to the right, under the avdd and vob
  tracks.
- The avss tracks are joined by metal4 spines at both edges and in the middle, and the two avdd tracks by a
  spine on the right edge. The right-hand spines carry the output stage's current and are 1.98 um wide.

Every port is a label on metal in the top cell. The finger width, length and count of every device, every MIM
size and resistor length, and the design currents are variables at the head of the script, and every position
is computed from the cells' bounding boxes. The side of CM1 and CM2 is the one line ``set match_cap {4.0 4.0}``,
and CM2 stands above CM1 where the two are too wide to stand side by side (from 6 um up). We ran copies of the
script and schematic of commit f3a0afe with one size changed at a time through ``signoff run
signoff/khor_core.toml --only drc,lvs,pex -j 2`` (design-time runs). Magic's and KLayout's DRC, the LVS and
the extraction passed with CM1 and CM2 at 2, 3, 5, 6, 7, 8, 10 and 12 um, CT1 and CT2 at 2 and 12 um, MI and
MID at 8 and 30 fingers, and tail currents of 2 and 6 mA. With CM1 and CM2 at 3 um the cell covers 14,284 um2,
and at 8 um 16,239 um2. MOT's gate net is named once, by ``out_tail_gate``. The layout fault
tests/faults/pair_gate_on_own_drain.patch ties the gates of MA2 and MB2 to their own drains, and the sign-off
run reports it caught by LVS.

Sign-off of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/khor_core.toml judges the core alone, with DRC in Magic and KLayout, LVS in Netgen, capacitance-only
extraction and two rows of its own. In drawn_start the tank's differential peak 100 ns after core_en must be
at least 200 mV, as core_start asks of the whole circuit, and current_density is described in the next
section. signoff holds a row only where every cell of its bench is drawn, so the drawn_start bench
(benches/core_alone.sp) runs the extracted core by itself with the transformer model, the seeded start-up
noise and no LO. Its bias comes from diode replicas of khor_bias at their design
currents, fed by the bench's current sources, and the output stage is off. fast_charge falls 5 ns after
core_en rises, which stands for the sequencer cycle through which MTC1 and MTC2 hold the taps after the
release. With no band bank on the coils, its 2 f0 lies above that of every band code (4.949 GHz at tt on
commit f3a0afe, against 4.851 GHz at code 00 in the lock bench on commit 057e200). 2 f0 at the default
code comes from the whole circuit's startup bench, which prints f2_ghz at band 01 with the output stage on, on
the extracted core: 4.657, 4.369 and 4.882 GHz at tt, ss_cold and ff_hot. The same run gives core_start, the
tank peak 100 ns after core_en, as 303.1, 255.1 and 334.3 mV, and a shift of 2 f0 of 0.62 to 0.66% when
out_en falls (``signoff sim signoff/khor.toml startup --corner tt,ss_cold,ff_hot -j 2`` on commit 057e200).

``signoff run signoff/khor_core.toml -j 2`` on commit f3a0afe ends SIGNOFF PASS (DRC, LVS, extraction, both
rows at every corner, both layout faults caught). Its lock check was not applicable there, because the work
tree it ran in had no copy of the lock beside it.

.. list-table::
   :header-rows: 1

   * - Figure (extracted core)
     - tt
     - ss_cold
     - ff_hot
   * - drawn_start: tank peak 100 ns after core_en (mV, at least 200), core_alone bench
     - 279.1
     - 247.3
     - 301.1
   * - 2 f0 with no band bank (GHz), core_alone bench
     - 4.949
     - 4.594
     - 5.198
   * - current_density: worst ratio of a path's current to its allowed current (at most 1), density bench
     - 0.753
     - 0.607
     - 0.922

On commit 057e200, before the tap clamps and the present RI1, RI2, RG1 and RG2, the same run gave 289.5, 254.1
and 315.3 mV, with 2 f0 of 5.006, 4.644 and 5.260 GHz.

Current density
~~~~~~~~~~~~~~~

Every DC path of the core is drawn for 1.5 times its design current at tt, against the electromigration
limits of the kit's technology LEF at a 90 C junction: 2.8 mA per um of metal1 or metal2, 6.8 mA per um of
metal3 or metal4, and 0.36, 0.29 and 0.48 mA per mcon, via1, and via2 or via3 cut. The design currents are
3 mA in MT and MS, a quarter of that in each pair device, 1.6 mA in MOE and MOT, and half of that in MO1, MO2,
RL1 and RL2. MTC1 and MTC2 carry no DC, so the script lists no path for them. The design currents sit at the
head of the layout script with the finger counts, and every width and cut count follows from them:

- The source and drain bars of a transistor cell are as wide as its current needs and at least 1.2 um. The
  via1 column on each strip is sized for two fingers' share, since an inner strip collects from the fingers on
  both sides of it. MOE's eight 3 um fingers share its current over four drain strips, so no strip carries
  more than a quarter of it and MOE's bars stay at 1.2 um, with three via1 cuts on each strip.
- A drop from a bar lands on its track through a via2 array that takes every row of cuts the track holds,
  then as few columns as it can. A drop may be no wider than its bar and must keep clear of the cell's gate
  drop, so where a drop has no room for more columns the track grows instead (the tank tracks are 0.78 um
  wide, so that the 0.8 um foot of each strap takes its four via3 cuts in two rows).
- A track is sized for what enters it or what leaves it, whichever is more, so the tail track carries the
  tail current once.
- The coil can land on the top of a strap as well as on its pin, so each strap and its via3 foot carries its
  node's DC.

The current_density row checks the drawn result. Its bench (benches/density.tcl) runs the extracted core by
itself with the transformer model, every control on and the output stage enabled. vbp and vinj come from the
diode replicas of the core_alone bench, and vbr from the reference leg of khor_bias (RREF from avdd into a
10 um diode, with its vob replica), so the output tail current follows the corner's resistance and supply as
in the real bias. A kick across each coil starts the tank, and each device's drain current is averaged over
20 tank periods after 20 ns. The extraction renumbers the devices, so the bench finds each one by its model
and terminal nets (MT is the pfet on vbp between tail and avdd, MO1 the nfet with a channel terminal on out_n,
MOT the nfet on vbr with one on avss).

The layout script lists every piece of every DC path in build/layout/khor_core.paths, with the devices whose
currents flow through it, and the bench measures each piece in the saved layout (khor_core.mag and its
subcells). A wire counts at its least cross section along its centre line. A via array counts the cuts that
Magic puts into the GDS for its contact, from the cut size, spacing and border of the tech file's GDS style.
On the layout of commit 667b824 that agreed with a KLayout count of the GDS for all 76 arrays (design-time
check, not repeated since). The limits are read from the kit's technology LEF. A piece missing from the
layout, a device missing from the netlist, a device whose current no listed piece carries, or a failed
simulation stops the bench. The figure is the worst ratio of a piece's current to its allowed current, which
must be at most 1. The fault
tests/faults/tail_drop_single_cut.patch puts MT's drain drop back on a single via2 cut, and the sign-off run
of commit f3a0afe reports it caught with ratios of 5.48 to 5.93.

The table comes from the ff_hot run of the density bench in that sign-off run (``signoff run
signoff/khor_core.toml -j 2`` on commit f3a0afe, extracted core), the corner with the most current: MT and MS
carry 2.85 mA, the pair devices 0.71 to 0.72 mA, MOE and MOT 2.21 mA and MO1 and MO2 1.11 mA. A path's current
is the largest in any of its pieces, its allowed current is the current at which its first piece reaches the
limit, and a group of paths alike gives its worst. At tt the worst ratio is 0.753 and at ss_cold 0.607. At
every corner it falls on the five-cut arrays that carry the whole output tail (MOE's and MOT's drops, and the
avss and avdd spines where they meet the output stage's tracks).

.. list-table::
   :header-rows: 1

   * - Path
     - Current (mA)
     - Metal (um)
     - Cuts
     - Allowed (mA)
     - Ratio
   * - avdd track from the pin to MT and the avdd spine
     - 5.058
     - track 1.02
     - -
     - 6.94
     - 0.73
   * - MT source from the avdd track
     - 2.845
     - bar 1.61, drop 1.97
     - strip 4, array 10
     - 4.51
     - 0.63
   * - MT drain to the tail track
     - 2.845
     - bar 1.61, drop 3.97
     - strip 4, array 10
     - 4.51
     - 0.63
   * - tail track
     - 2.845
     - track 0.67
     - -
     - 4.56
     - 0.62
   * - MS from the tail track
     - 2.845
     - bar 1.61, drop 3.97
     - strip 4, array 10
     - 4.51
     - 0.63
   * - MS to the ct track
     - 2.845
     - bar 1.61, drop 3.97
     - strip 4, array 10
     - 4.51
     - 0.63
   * - ct track to the ct pin
     - 2.845
     - track 0.67
     - -
     - 4.56
     - 0.62
   * - pair unit drains, 8 alike
     - 0.359
     - bar 1.2, drop 0.5
     - strip 3, array 2
     - 0.96
     - 0.37
   * - tank tracks c1p, c1n, c2p, c2n
     - 0.717
     - track 0.78
     - -
     - 5.30
     - 0.14
   * - straps with their feet
     - 0.717
     - strap 0.8
     - foot 4
     - 1.92
     - 0.37
   * - pair unit sources, 8 alike
     - 0.359
     - bar 1.2, drop 0.5
     - strip 3, array 2
     - 0.96
     - 0.37
   * - avss track under the pairs, to the pin
     - 5.059
     - track 1.02
     - -
     - 6.94
     - 0.73
   * - avss spine from the output stage
     - 2.214
     - spine 1.98
     - feet 5 and 6
     - 2.40
     - 0.92
   * - avss track of the output stage
     - 2.214
     - track 0.5
     - -
     - 3.40
     - 0.65
   * - MOT source
     - 2.214
     - bar 1.2, drop 8.24
     - strip 3, array 5
     - 2.40
     - 0.92
   * - MOT drain
     - 2.214
     - bar 1.2, drop 1.97
     - strip 3, array 5
     - 2.40
     - 0.92
   * - out_x track
     - 2.214
     - track 0.5
     - -
     - 3.40
     - 0.65
   * - MOE to out_x
     - 2.214
     - bar 1.2, drop 1.97
     - strip 3, array 5
     - 2.40
     - 0.92
   * - MOE from out_s
     - 2.214
     - bar 1.2, drop 1.97
     - strip 3, array 5
     - 2.40
     - 0.92
   * - out_s track
     - 2.214
     - track 0.5
     - -
     - 3.40
     - 0.65
   * - MO1 and MO2 sources
     - 1.107
     - bar 1.2, drop 1.17
     - strip 3, array 3
     - 1.44
     - 0.77
   * - MO1 and MO2 drains
     - 1.107
     - bar 1.2, drop 1.17
     - strip 3, array 3
     - 1.44
     - 0.77
   * - out_n and out_p tracks
     - 1.107
     - track 0.5
     - -
     - 3.40
     - 0.33
   * - RL1 and RL2 at out_n and out_p
     - 1.107
     - drop 1.17
     - mcon 48, via1 5, array 3
     - 1.44
     - 0.77
   * - RL1 and RL2 at avdd
     - 1.107
     - drop 1.17
     - mcon 48, via1 5, array 3
     - 1.44
     - 0.77
   * - avdd track of the load resistors
     - 2.214
     - track 0.5
     - -
     - 3.40
     - 0.65
   * - avdd spine
     - 2.214
     - spine 1.98
     - feet 6 and 5
     - 2.40
     - 0.92

MOT's current in this bench is 1.81 mA at tt and 2.21 mA at ff_hot, 13% and 38% above its design current, so
the output stage's paths have the least margin.

The bench does not measure what the kit's generators draw along each diffusion strip (li1, its mcon cuts and
metal1). By hand, from the drawn strips and the currents of the ff_hot run above, each of MOE's drain strips
carries a quarter of MOE's current, 0.55 mA, and about 0.33 mA of that crosses the 0.23 um of metal1 below the
drain bar, where 0.64 mA is allowed (ratio 0.51). The busiest strips are now those of MO1 and MO2, where about
0.42 mA crosses the same 0.23 um (0.65), and MOT's come next at about 0.39 mA (0.61). Nor does the bench check
the RMS limits, which the tank's AC current reaches in the straps and tank capacitors.

Extracted loads
~~~~~~~~~~~~~~~

``signoff extract signoff/khor_core.toml khor_core`` on commit f3a0afe gives the capacitance below (Magic,
parasitics "c"). The total is the sum over every coupling capacitor on the net, and the share to avss is given apart. The schematic's
estimated wire loads, which went when the layout key came in, are given for comparison.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted total (fF)
     - To avss (fF)
     - Former schematic estimate (fF)
   * - c1p, c1n
     - 94.8, 94.2
     - 23.0, 21.4
     - 5, 5
   * - c2p, c2n
     - 33.3, 34.2
     - 17.3, 17.8
     - 5, 5
   * - inj_d, inj_s
     - 97.9, 95.9
     - 19.1, 19.9
     - 3, 3
   * - inj_g
     - 36.3
     - 11.2
     - 2
   * - out_p, out_n
     - 14.6, 13.0
     - 2.8, 3.6
     - 5, 5

The largest couplings are the fringe of the MIMs between their own plates: 65 fF from c1p to inj_d across CI1
(and the same from c1n to inj_s across CI2), 18 fF from inj_p to inj_g across CG1, 9.6 fF from c2p and c2n to
the output gates across CO1 and CO2, and 6.3 fF from c1p to c1n across CT1 (and from c2p to c2n across CT2).
They add to the capacitors rather than load a node to ground. The tank therefore sees 6.3 fF more across each
coil and 17 to 23 fF more to avss on each node than the schematic assumed. The totals on coil 1 include the
65 fF across CI1 or CI2. c1p carries 1.7 fF more to avss than c1n.

The tap clamps load inj_d and inj_s alike. Against a copy of the same layout with MTC1 and MTC2 left
unconnected (design-time extraction by layout/extract.tcl, commit f3a0afe), their wiring adds 1.56 fF to inj_d
and 1.13 fF to inj_s, and each tap also carries one clamp's drain junction, which the device model adds. These
figures are for the 2 um clamps of f3a0afe, which have since become 1.5 um. inj_d takes the larger share because MTC1's gate drop runs beside its drain drop up to
the inj_d track, so inj_d couples 0.97 fF to fast_charge and inj_s only 0.18 fF. With the tap resistors moved
into the injection row, inj_d and inj_s now differ by 2.0 fF in all, against 3.3 fF on commit 057e200.

Whole circuit on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/khor.toml gives khor_core its layout, so every bench of the whole circuit simulates the extracted core
with the other cells from their schematics. The trim lines of the lock bench show the shift of 2 f0
(``signoff sim signoff/khor.toml lock --corner tt,ss_cold,ff_hot --at lo_ghz=4.5 --at lo_dbm=0 -j 3``, against
the schematic figures of the next section). The table comes from the design of commit 44ee9be, before the
sizes of Wider lock at less power, and is kept for its history.

.. list-table::
   :header-rows: 1

   * - 2 f0 at codes 00, 01, 10, 11 (GHz)
     - tt
     - ss_cold
     - ff_hot
   * - Extracted core
     - 4.852, 4.669, 4.505, 4.358
     - 4.703, 4.508, 4.341, 4.188
     - 4.984, 4.813, 4.657, 4.517
   * - Schematic
     - 5.074, 4.862, 4.678, 4.512
     - 4.878, 4.658, 4.472, 4.303
     - 5.240, 5.041, 4.861, 4.702
   * - Shift
     - -4.4 to -3.4%
     - -3.6 to -2.7%
     - -4.9 to -3.9%
   * - Code picked (2 f0 from the 4.70 GHz target)
     - 01 (-0.7%)
     - 00 (+0.1%)
     - 10 (-0.9%)

The band had room for this shift with CT1 and CT2 at 8.15 um, but at ss_cold the trim used the top code, so
any further loss of frequency there (for example the coil's own capacitance at the kit's high corner) had no
code left above it.

On commit 057e200 the trim at tt gives 4.851, 4.649, 4.476 and 4.320 GHz at codes 00 to 11 and picks 01,
1.1% under the target. At 4.8 GHz and 0 dBm the whole circuit then locks 26.0 ns after en, with 975 mV of
swing and an output common mode of 1.313 V, and ready follows 36.9 ns after lock (``signoff sim
signoff/khor.toml lock --corner tt --at lo_ghz=4.8 --at lo_dbm=0``, extracted core). In the sign-off run on
2e43958, with the settled release, the trim at tt gives 4.803, 4.606, 4.436 and 4.282 GHz and picks 01, 2.0%
under the target, and at 4.8 GHz and 0 dBm the whole circuit locks 25.66 ns after en, with en raised just after a
clk edge, as soon as the output stage is enabled.

Magic extracts every finger of a multi-finger device as a transistor of its own, 188 devices against the
schematic's 25, and with them an extracted lock case took about 6.2 CPU minutes. The benches therefore
simulate a second Magic extraction of the same layout (layout/extract.tcl, run by ``make layout``), flattened,
capacitance only, with the identical parallel fingers merged into 34 devices. Each merged device gets m= for
ngspice and the kit's mult= for its mismatch, which scales as 1/sqrt(l w mult), so a merged device draws the
mismatch of its whole width. The benches find MI's terminals by the labels inj_d, inj_g and inj_s, which the
layout places on their metal3 tracks, since the merged netlist keeps Magic's names for the other inner nets.
signoff's pex check matches this netlist against the schematic (``signoff run signoff/khor_core.toml``, SIGNOFF
PASS). On a 40 ns lock probe at tt the two netlists gave output edges within 0.1 ps and peaks within 0.6%, in
30 s of CPU against 65 s, and the lock case at 4.8 GHz and 0 dBm at tt (``signoff sim signoff/khor.toml lock
--corner tt --at lo_ghz=4.8 --at lo_dbm=0 -j 1``) took 2.1 CPU minutes, with the same trim frequencies to
0.1 MHz, lock at 25.34 ns and 949 mV of swing.

The merge is not exact in two ways. Magic gives a merged device m copies of one finger's source and drain
areas, so the extra diffusion of the end fingers is lost: the junction perimeter on inj_s comes out 13% low
(27.96 against 32.54 um) and on ct 5% low. Dummies of 5 and 6 um merge into one device of w = 5 and m = 13.6,
which is harmless because all their terminals are on avss. Wiring capacitance between nets differs by up to
1.3 fF a pair, 789.80 against 790.15 fF in all. The core_alone bench at tt gave 435.78 mV and 2 f0 of
4.97563 GHz on the merged netlist against 436.02 mV and 4.97466 GHz on the unmerged one (``signoff sim
signoff/khor_core.toml core_alone --corner tt`` on each, 17 s of CPU against 84 s). The counts, times and
figures of these two paragraphs come from the design of commit 44ee9be and earlier, and are kept for its
history.

Schematic results
-----------------

These figures come from the schematic of every leaf cell, before the core had its layout key, with the real
bias and input stage, the sequencer in d_cosim where the bench has it, a ground-referenced 100 Ohm LO source
and the CML latch load. They set the band and the trim target. They come from the design of commit 44ee9be
and earlier, and are kept for its history. The commands were ``signoff sim signoff/khor.toml BENCH --corner
tt,ss_cold,ff_hot`` with the lock cases given by ``--at``. The figures of the whole circuit on the extracted
core are in the README's Results table, from the sign-off run of that design.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - 2 f0 at codes 00, 01, 10, 11 (GHz)
     - 5.074, 4.862, 4.678, 4.512
     - 4.878, 4.658, 4.472, 4.303
     - 5.240, 5.041, 4.861, 4.702
     - lock (trim)
   * - Code picked by the trim
     - 10
     - 01
     - 11
     - lock
   * - Lock at 4.5 and 5.0 GHz, 0 dBm, and 4.8 GHz, -10 dBm
     - locked
     - locked
     - locked
     - lock
   * - Lock time after en, 4.5 / 5.0 GHz at 0 dBm, 4.8 GHz at -10 dBm (ns)
     - 27.8, 23.3, 34.7
     - 27.2, 24.9, 37.0
     - 25.1, 22.9, 32.2
     - lock
   * - Ready less lock time, least of those cases (ns)
     - 28.1
     - 25.9
     - 30.6
     - lock
   * - Differential output swing, least of those cases (mV)
     - 885
     - 837
     - 827
     - lock
   * - Output common mode, range over those cases (V)
     - 1.345 to 1.352
     - 1.296 to 1.304
     - 1.417 to 1.422
     - lock
   * - Lock edges at 0 dBm after trim (GHz)
     - 4.305 to 5.255 (19.9%)
     - 4.234 to 5.361 (23.5%)
     - 4.398 to 5.175 (16.2%)
     - edges
   * - Margin beyond 4.5 GHz and 5.0 GHz (%)
     - 4.34, 5.09
     - 5.90, 7.22
     - 2.26, 3.50
     - edges
   * - MI overdrive at its operating point (mV)
     - 180
     - 141
     - 210
     - injop
   * - Tank common mode, core enabled, not oscillating (V)
     - 0.802
     - 0.858
     - 0.742
     - injop
   * - Tank peak 100 ns after core_en, no LO (mV)
     - 431
     - 346
     - 480
     - startup
   * - Shift of 2 f0 when out_en falls (%)
     - 0.53
     - 0.52
     - 0.53
     - startup

The first cut's edges were 4.469 to 5.388 GHz at tt, 4.422 to 5.414 GHz at ss_cold and 4.445 to 5.175 GHz at
ff_hot, which left 0.7 to 1.7% beyond 4.5 GHz. The edges bench bisects each edge to 40 MHz with runs of 90 ns,
each judged by the lock measurement (at least 100 output cycles inside 10 degrees after the lock time, slope
under 0.1 degrees per ns). Each corner of it took about 11 CPU minutes.

Design-time runs
----------------

These runs are not kept as benches. The -10 dBm edge searches used a copy of the edges bench with the LO at
-10 dBm and the same trim, on the schematic. They come from the design of commit 44ee9be, before the sizes of
Wider lock at less power, and are kept for its history.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, 2 f0 (GHz)
     - Edges at -10 dBm (GHz)
     - Margin of 4.8 GHz to the upper edge
   * - tt
     - 10, 4.678
     - 4.469 to 4.963 (10.5%)
     - 3.4%
   * - ff_hot
     - 11, 4.702
     - 4.563 to 4.883 (6.8%)
     - 1.7%

An earlier search at ss_cold, with CT1 and CT2 at 8.0 um and the trim aimed at 4.75 GHz (code 01, 2 f0 =
4.693 GHz), gave 4.422 to 5.148 GHz. The same earlier searches put the -10 dBm edges at -4.1% and +6.0% of
2 f0 at tt and -3.0% and +3.8% at ff_hot, which is where the 4.70 GHz target came from.

The lock bench also ran at two crossings defined only for this (``signoff sim`` with a scratch configuration
that adds the corners, 4.5 GHz at 0 dBm, schematic). The table comes from the design of commit 44ee9be and
earlier, and is kept for its history.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Lock time (ns)
     - Swing (mV)
     - Output common mode (V)
   * - ss, res and cap low, 1.71 V, -40 C
     - 10
     - 24.1
     - 789
     - 1.349
   * - ff, res and cap high, 1.89 V, 85 C
     - 01
     - 32.4
     - 1067
     - 1.363

An operating point of khor_analog with every control on (design-time deck, schematic) gave an output common
mode of 1.359 V at tt, 1.312 V at ss_cold and 1.423 V at ff_hot, and 1.34 to 1.38 V at five crossings: ss
with res and cap low at -40 C and at 85 C, ff with res and cap high at 85 C and at -40 C, and ff at 85 C with
a 1.71 V supply. The first cut's common mode was 1.21 V at ss_cold and 1.50 V at ff_hot by hand. These
figures come from the design of commit 44ee9be and earlier. On commit 057e200 the injop bench's operating point,
printed with the outputs in a copy of its deck (extracted core), gives 1.320 V at tt, 1.284 V at ss_cold and
1.369 V at ff_hot.

Duty
----

The duty row runs khor_analog locked at 4.8 GHz and 0 dBm at tt over 20 mismatch samples. In the sign-off run on
2e43958 it reads 49.56 to 50.56% with a mean of 50.10%. Without mismatch the same deck gives 50.09% on the
extracted core and 49.96% on the schematic (design-time copies of benches/duty.sp run through ``signoff sim``
with no samples, on 613f587 and, for the schematic, on 04640ce), so about 0.1% of systematic offset comes from the layout. We looked for its cause in
three places. Adding 4.7 fF to c2p, which evened out the output stage's load on coil 2 as it was then, moved the
duty by 0.03%. Replacing the CML latch by two equal capacitors moved it by less than 0.01%. The output stage's
tracks coupled out_g1 to out_p by 3.3 fF while out_g2 coupled to neither output, and reordering them so that each
gate lies beside the opposite output took the duty from 50.11% to 50.09%. The rest is spread over the p and n
sides of the tank and the injection taps, which differ by 1 to 2 fF in the extraction, and has not been traced
further.

Open items
----------

- At ss_cold the trim picks the top code, 00, which gives 2 f0 of 4.548 GHz, 3.2% under the 4.70 GHz target
  (``make edges``, doc/runs/edges.rst), so the band has no code above it there. Every lock row holds, and the
  0 dBm edges at ss_cold are 4.031 and 5.679 GHz.
- The sign-off does not run the antenna rules on the drawn core.
