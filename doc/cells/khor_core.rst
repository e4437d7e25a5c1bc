khor_core
=========

The core is the split transformer-coupled oscillator of *Research on Millimeter-Wave Frequency Dividers and Phase Shifters*, section 2.3. Pair A (MA1, MA2) is cross-coupled across coil 1 and pair B (MB1, MB2) across coil 2, both with sources on avss. A PMOS tail (MT) on vbp feeds the joined centre taps (ct) through MS, which core_en closes through a small inverter, so the tail gate stays on vbp. The tank common mode is one V_GS of the pairs.

The LO enters through MI, an nfet_01v8_lvt across coil 1. Its drain and source are AC-coupled to c1p and c1n by CI1 and CI2 and returned to avss by RI1 and RI2, so its DC V_GS is vinj itself. vinj is the V_GS of a diode-connected replica with the same 2 um finger at 40 uA/um, which gives MI about 0.14 V of overdrive at ss_cold. The gate of MI is AC-coupled from inj_p. MID, on inj_n, has the same gate network so both sides of the input stage see the same load. The output stage is a tailed common-source pair (MO1, MO2) whose gates are AC-coupled from coil 2 and biased from vob. Its tail (MOT, on vbn) is switched by out_en through MOE, so the gate load on coil 2 hardly moves with out_en. CM1 and CM2 put roughly the same load on coil 1.

Injection sizing
----------------

With MI biased above threshold, its channel conductance loads coil 1 (R_inj in section 2.3.3.1 of the dissertation), and it grows with MI's width just as the mixing factor alpha_inj does. The lock range at the gain-condition edge is about 4 alpha_inj V_i / ((1 + k) C), so we widened it in two ways. The transformer went from 3 nH to 6 nH per coil (k from 0.6 to 0.75, see khor_xfmr), which halves the tank capacitance at the same frequency and raises its parallel resistance. MI went from 30 um class-C to 24 um in 2 um fingers at the replica bias, and the tail went from 2.5 mA to 4 mA, so the pairs still hold the swing with MI loading coil 1.

The sweep below was run at tt on the schematic with the real khor_bias and khor_inbuf at 0 dBm. The edges come from one run per direction in which the LO frequency ramps at about 8.5 MHz per ns from 4.75 GHz after 15 ns of lock, and the edge is where the phase first slips by half an LO cycle. These runs used the earlier band units and CT, so the centre was near 4.62 GHz.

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
     - tank common mode at or under 0.85 V at ss_cold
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
   * - RG1, RG2, RO1, RO2
     - res_high_po_0p35, L = 20
     - gate bias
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
     - one diode-connected nfet_01v8_lvt, source on avss
     - 2, 0.15
     - 40 uA/um (80 uA)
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
current across coil 1. It gives 18.5 pA/sqrt(Hz) at 2.4 GHz. Held Gaussian samples every 50 ps have a one-sided
density of 2 sigma^2 T, less their sinc loss at 2.4 GHz, so the transient benches use sigma = 1.9 uA across each
coil:

.. code-block:: spice

   I c1p c1n dc 0 trrandom(2 50p 0 1.9u)
   I c2p c2n dc 0 trrandom(2 50p 0 1.9u)

Coil 2 takes the coil 1 figure. The maximum time step must divide the 50 ps sample time, or trrandom stops after
its first sample.

Results
-------

Every figure below is from the schematic. The benches hold the real khor_bias (iref 50 uA from an ideal source, bias_en high, fast_charge low) and the real khor_inbuf, fed from a ground-referenced 100 Ohm differential source (0 dBm is 0.447 V open-circuit peak per side behind 50 Ohm). core_en rises at 0.5 ns with a 100 ps edge behind 1 kOhm. The outputs are loaded with 20 fF each. Lock means the output period is twice the LO's and its phase against the LO moves less than 0.1 degrees per ns over the last 30 ns of a 60 ns run, which is shorter than the lock measurement's record.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - 2 f0 at codes 00, 01, 10, 11, tt
     - 4.945, 4.739, 4.554, 4.396 GHz
     - free-running, 30 ns
   * - 2 f0 at codes 00, 01, 10, 11, ss_cold
     - 4.749, 4.536, 4.351, 4.182 GHz
     - free-running, 30 ns
   * - 2 f0 at codes 00, 01, 10, 11, ff_hot
     - 5.172, 4.969, 4.784, 4.627 GHz
     - free-running, 30 ns
   * - Lock range at 0 dBm, band 01, tt
     - 4.368 to 5.503 GHz (23 % of the centre)
     - LO ramp from 4.75 GHz, 100 ns, one run each way
   * - Lock at -10 dBm, band 01, tt
     - locked at 4.597 and 4.881 GHz (2 f0 -3 % and +3 %)
     - lock, 60 ns
   * - Lock at 4.8 GHz, 0 dBm, band 01
     - locked at ss_cold and ff_hot
     - lock, 60 ns
   * - Swing at inj_p
     - 0.16 V peak (-10 dBm), 0.34 to 0.50 V peak (0 dBm, ff_hot to ss_cold)
     - lock, 60 ns
   * - Tank swing, free-running, band 01
     - 0.45 V (tt), 0.40 V (ss_cold), 0.46 V (ff_hot) differential peak, coil 1
     - free-running, 30 ns
   * - Tank swing, locked at 4.8 GHz, 0 dBm
     - 0.81 V coil 1, 0.54 V coil 2 (ss_cold), 0.82 V and 0.66 V (ff_hot)
     - lock, 60 ns
   * - Highest node voltage
     - 1.86 V (ff_hot, locked at 4.8 GHz)
     - lock, 60 ns
   * - MI at ss_cold
     - V_GS 0.868 V, V_th 0.692 V, overdrive 0.176 V
     - operating point, core enabled
   * - Tank common mode, ss_cold
     - 0.862 V not oscillating, 0.826 V free-running
     - operating point; free-running, 30 ns
   * - Tank common mode, tt and ff_hot, free-running
     - 0.768 V, 0.715 V
     - free-running, 30 ns
   * - Output common mode, free-running
     - 1.25 V (tt), 1.10 V (ss_cold), 1.41 V (ff_hot)
     - free-running, 30 ns
   * - Current from avdd, whole analog part
     - 11.3 mA (tt), 10.7 mA (ss_cold), 11.4 mA (ff_hot)
     - free-running, 30 ns


The following are not yet met or not yet run:

- MI's overdrive at ss_cold is 0.176 V, above the 0.10 to 0.15 V we aim for (R1 asks for at least 0.1 V, which it meets), because MI's own threshold in the operating point (0.692 V) is lower than the replica test device's. A lower replica density should bring it into the band, and the lock range must then be rerun.
- The tank common mode at ss_cold is 0.862 V with the core enabled and not oscillating, above the plan's 0.85 V, since the tail went to 4 mA. Wider pairs would lower it at the cost of some capacitance.
- The free-running swing is under 0.5 V at ss_cold and tt (0.40 and 0.45 V). It rises above 0.5 V once locked.
- The output common mode at ss_cold is 1.10 V, under its 1.2 V floor. The output stage has not changed, and the real khor_bias currently sets vbn about 20 % high.
- The lock range has been run at tt only, by LO ramps rather than fixed-frequency runs of at least 100 output cycles. The edges at ss_cold and ff_hot, the -10 dBm case at those corners, and the load-matching check of CM1 and CM2 against the output stage have not been run.
- The AC run of the transformer has not been repeated with the new values.

