khor_core
=========

The core is the split transformer-coupled oscillator of *Research on Millimeter-Wave Frequency Dividers and Phase Shifters*, section 2.3. Pair A (MA1, MA2) is cross-coupled across coil 1 and pair B (MB1, MB2) across coil 2, both with sources on avss. A PMOS tail (MT) on vbp feeds the joined centre taps (ct) through MS, which core_en closes through a small inverter, so the tail gate stays on vbp. The tank common mode is one V_GS of the pairs.

The LO enters through MI, an nfet_01v8_lvt across coil 1. Its drain and source are AC-coupled to c1p and c1n by CI1 and CI2 and returned to avss by RI1 and RI2, so its DC V_GS is vinj itself. vinj is the V_GS of a diode-connected replica with the same 2 um finger at 40 uA/um, which gives MI about 0.14 V of overdrive at ss_cold. The gate of MI is AC-coupled from inj_p. MID, on inj_n, has the same gate network so both sides of the input stage see the same load. The output stage is a tailed common-source pair (MO1, MO2) whose gates are AC-coupled from coil 2 and biased from vob. Its tail (MOT, on vbn) is switched by out_en through MOE, so the gate load on coil 2 hardly moves with out_en. CM1 and CM2 put roughly the same load on coil 1.

Injection sizing
----------------

With MI biased above threshold, its channel conductance loads coil 1 (R_inj in section 2.3.3.1 of the dissertation), and it grows with MI's width just as the mixing factor alpha_inj does. The lock range at the gain-condition edge is about 4 alpha_inj V_i / ((1 + k) C), so we widened it in two ways. The transformer went from 3 nH to 6 nH per coil (k from 0.6 to 0.75, see khor_xfmr), which halves the tank capacitance at the same frequency and raises its parallel resistance. MI went from 30 um class-C to 24 um in 2 um fingers at the replica bias, and the tail went from 2.5 mA to 4 mA, so the pairs still hold the swing with MI loading coil 1.

The sweep below comes from design-time runs that are not kept as benches (tt, schematic, the real khor_bias and khor_inbuf, 0 dBm). The edges come from one run per direction in which the LO frequency ramps at about 8.5 MHz per ns from 4.75 GHz after 15 ns of lock, and the edge is where the phase first slips by half an LO cycle. These runs used the earlier band units and CT, so the centre was near 4.62 GHz.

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

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - MA1, MA2, MB1, MB2
     - nfet_01v8 48/0.15, nf 8
     - tank common mode near 0.85 V at ss_cold (0.858 V in the injop bench)
   * - CT1, CT2
     - MIM 10.5 x 10.5
     - sets 2 f0 near 4.74 GHz at code 01
   * - CM1, CM2
     - MIM 4 x 4
     - hand estimate of the output stage load on coil 2
   * - MT
     - pfet_01v8 400/0.5, nf 40
     - 4 mA at 10 uA/um
   * - MS
     - pfet_01v8 360/0.35, nf 36
     - L = 0.35 as it is off in power-down
   * - MIP, MIN
     - 2/0.15, 1/0.15
     - switch gate inverter
   * - MI, MID
     - nfet_01v8_lvt 24/0.15, nf 12
     - 2 um fingers like the vinj replica
   * - CI1, CI2
     - MIM 27.2 x 27.2 (1.5 pF)
     - injection coupling
   * - RI1, RI2
     - res_high_po_0p69, L = 5.3 (3 kOhm)
     - 4.5 ns with CI1, so the taps settle soon after core_en
   * - CG1, CG2
     - MIM 14 x 14 (0.4 pF)
     - gate coupling
   * - RG1, RG2
     - res_high_po_0p35, L = 4 (3.7 kOhm)
     - gate bias from vinj, back within about 2 ns of the inj_p step at start-up
   * - RO1, RO2
     - res_high_po_0p35, L = 20
     - gate bias from vob
   * - MO1, MO2
     - nfet_01v8 20/0.15, nf 4
     - 1 mA a side at 50 uA/um
   * - RL1, RL2
     - res_high_po_2p85, L = 2.7 (441 Ohm at tt)
     - output common mode near 1.39 V at the design tail current
   * - CO1, CO2
     - MIM 10 x 10
     - output gate coupling
   * - MOE, MOT
     - nfet_01v8 20/0.15, 100/0.5 nf 10
     - out_en switch, 2 mA tail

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
     - five diode-connected nfet_01v8_lvt fingers, source on avss
     - 2, 0.15
     - 40 uA/um (five fingers, 400 uA)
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
     - MOT, and the input stage tail
   * - vob
     - nfet_01v8 on a tail replica
     - 5, 0.15
     - 50 uA/um
     - MO1, MO2

Seeded start-up noise
---------------------

The tanknoise bench (benches/tanknoise.sp, ``signoff sim signoff/khor.toml tanknoise --corner tt``, schematic)
runs .noise on the whole khor_analog with every control on and no LO, and refers the noise of v(c1p, c1n) to a
current across coil 1. It gives 18.4 pA/sqrt(Hz) at 2.4 GHz. Held Gaussian samples every 50 ps have a one-sided
density of 2 sigma^2 T, less their sinc loss at 2.4 GHz, so the transient benches use sigma = 1.9 uA across each
coil:

.. code-block:: spice

   I c1p c1n dc 0 trrandom(2 50p 0 1.9u)
   I c2p c2n dc 0 trrandom(2 50p 0 1.9u)

Coil 2 takes the coil 1 figure. The maximum time step must divide the 50 ps sample time, or trrandom stops after
its first sample.

Results
-------

The figures below come from the sign-off run, ``signoff run signoff/khor.toml`` (``make check``), on the
schematic of every leaf cell, with the real bias and input stage, the sequencer in d_cosim where the bench has
it, a ground-referenced 100 Ohm LO source and the CML latch load. The band trim measures 2 f0 with the core
free-running, out_en high and the LO off, over the last 10 ns of a 50 ns run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - 2 f0 at codes 00, 01, 10, 11 (GHz)
     - 5.03, 4.82, 4.63, 4.47
     - 4.80, 4.58, 4.40, 4.23
     - 5.28, 5.07, 4.88, 4.72
     - lock (trim, 4.8 GHz case)
   * - Code picked by the trim
     - 01
     - 00
     - 11
     - lock
   * - Lock at 4.5 to 5.0 GHz, 0 dBm, and 4.8 GHz, -10 dBm
     - locked
     - locked
     - locked
     - lock
   * - Lock edges at 0 dBm after trim
     - 4.469 to 5.388 GHz (18.6 %)
     - not run
     - not run
     - edges
   * - Differential output swing, least over the LO cases (mV)
     - 854
     - 879
     - 730
     - lock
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
     - 344
     - 276
     - 393
     - startup
   * - Shift of 2 f0 when out_en falls (%)
     - 0.57
     - 0.61
     - 0.54
     - startup

The edges bench bisects each edge to 40 MHz with runs of 90 ns, each judged by the lock measurement (at least
100 output cycles inside 10 degrees after the lock time, slope under 0.1 degrees per ns). Just outside the
edges the output runs at 1.5 to 1.7 LO periods below and 2.06 to 2.14 above, so it is free-running there rather
than slipping slowly.

Design-time runs
----------------

While sizing, we used short runs (30 ns free-running, 60 ns locked, judged over their last 30 ns) of the core
with the real bias and input stage, which are not kept as benches. With the injection device at 24/0.15 and the
6 nH, k = 0.75 transformer they gave a lock range of 4.37 to 5.50 GHz from one 100 ns LO ramp each way at tt.
A ramp keeps the core locked past the edge that a fixed-frequency run finds, which is why the edges bench reads
less. They also put the output common mode at 1.25 V (tt), 1.10 V (ss_cold) and 1.41 V (ff_hot), before the
bias mirrors were corrected. The sign-off run does not measure it yet.

Open items
----------

- The lock range at 0 dBm is 18.6 % at tt, under the 22 % stretch figure and the plan's 19 % at every corner.
  The edges at ss_cold and ff_hot have not been searched.
- The tank common mode at ss_cold is 0.858 V, above the plan's 0.85 V, since the tail went to 4 mA. Wider pairs
  would lower it at the cost of some capacitance.
- The free-running tank swing was under 0.5 V in the design-time runs. Locked, the output swing is well above
  its limit.
- The output common mode at ss_cold (1.10 V in the design-time runs, under the 1.2 V floor of the port table)
  has not been measured again.
- The band codes only just cover the corners: at ss_cold code 00 gives 4.80 GHz and at ff_hot code 11 gives
  4.72 GHz.
- The vob replica in khor_bias is still a 3 um finger, not the 5 um finger of MO1 and MO2.
- The load-matching check of CM1 and CM2 against the output stage and the AC run of the transformer with the
  new values have not been run.
