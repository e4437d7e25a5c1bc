khor_core
=========

The core is the split transformer-coupled oscillator of *Research on Millimeter-Wave Frequency Dividers and Phase Shifters*, section 2.3. Pair A (MA1, MA2) is cross-coupled across coil 1 and pair B (MB1, MB2) across coil 2, both with sources on avss. A PMOS tail (MT) on vbp feeds the joined centre taps (ct) through MS, which core_en closes through a small inverter, so the tail gate stays on vbp. The tank common mode is one V_GS of the pairs.

The LO enters through MI, an nfet_01v8_lvt across coil 1. Its drain and source are AC-coupled to c1p and c1n by CI1 and CI2 and returned to avss by RI1 and RI2, so vinj only has to be one V_GS above avss. Its gate is AC-coupled from inj_p and biased from vinj. MID, on inj_n, has the same gate network so both sides of the input stage see the same load. The output stage is a tailed common-source pair (MO1, MO2) whose gates are AC-coupled from coil 2 and biased from vob. Its tail (MOT, on vbn) is switched by out_en through MOE, so the gate load on coil 2 hardly moves with out_en. CM1 and CM2 put roughly the same load on coil 1.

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
     - MIM 19.3 x 19.3
     - sets 2 f0 near 5.0 GHz at code 00
   * - CM1, CM2
     - MIM 4 x 4
     - hand estimate of the output stage load on coil 2
   * - MT
     - pfet_01v8 250/0.5, nf 25
     - 2.5 mA at 10 uA/um
   * - MS
     - pfet_01v8 360/0.35, nf 36
     - under 0.1 V drop, L = 0.35 as it is off in power-down
   * - MIP, MIN
     - 2/0.15, 1/0.15
     - switch gate inverter
   * - MI, MID
     - nfet_01v8_lvt 30/0.15, nf 6
     - widest lock range found at tt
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
     - output common mode near 1.39 V
   * - CO1, CO2
     - MIM 10 x 10
     - output gate coupling
   * - MOE, MOT
     - nfet_01v8 20/0.15, 100/0.5 nf 10
     - out_en switch, 2 mA tail

Bias nets must come from replicas with the same finger width as their users (10 um fingers for MT and MOT, 5 um for MI and MO1), because the narrow-width effect moves V_GS by 30 to 50 mV between 1 um and 10 um fingers on these models.

Seeded start-up noise
---------------------

A .noise run of the core with the band cell and transformer, enabled at its operating point with band 01 and no LO (schematic, tt, noise of v(c1p, c1n) referred to a current source across coil 1, 2.3 to 2.5 GHz), gives 14.7 pA/sqrt(Hz) at 2.4 GHz. For held Gaussian samples every 10 ps the one-sided density is 2 sigma^2 dt, so sigma = 3.3 uA:

.. code-block:: spice

   I c1p c1n dc 0 trrandom(2 10p 0 3.3u)
   I c2p c2n dc 0 trrandom(2 10p 0 3.3u)

Coil 2 uses the coil 1 figure, since it was not run separately.

Results
-------

Every figure below is from the schematic at tt (1.8 V, 27 C) unless noted. The benches feed the bias nets from sources behind 1 kOhm (vbn 0.895 V, vbp 0.447 V, vinj 0.45 V, vob 1.40 V), the control nets through 1 kOhm with 100 ps edges, and inj_p and inj_n from antiphase sines at 1.3 V DC behind 300 Ohm. The outputs are loaded with 20 fF each. Lock means the output period is twice the LO's and its phase against the LO moves less than 0.1 degrees per ns over the last 20 ns of a 50 ns run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - 2 f0, out_en high (codes 00, 01, 10, 11)
     - 5.01, 4.82, 4.65, 4.50 GHz
     - free-running, 40 ns
   * - 2 f0 shift when out_en drops (00, 01, 11)
     - +0.2 % each
     - free-running, 40 ns
   * - Tank swing, free-running, band 01
     - 0.52 V differential peak per coil
     - free-running, 40 ns
   * - Tank swing, locked at 4.8 GHz
     - 0.84 V (0 dBm), 0.66 V (-10 dBm)
     - lock, 50 ns
   * - Highest node voltage
     - 1.81 V
     - lock at 4.8 GHz, 0 dBm
   * - Lock at 4.8 GHz, band 01
     - locked at 0 dBm (0.8 V peak on inj_p) and -10 dBm (0.4 V)
     - lock, 50 ns
   * - Lock at 0 dBm, band 01
     - locked at 4.4, 4.5, 4.6, 4.8 GHz; not at 5.0, 5.1 GHz
     - one run per frequency
   * - Lock at -10 dBm, band 01
     - not at 4.94 GHz, settling at 4.66 GHz (0.15 degrees per ns)
     - one run per frequency
   * - Self-start from rest, core_en at 1 ns
     - 90 % of full swing 9 ns after core_en
     - seeded noise, 30 ns
   * - Current from avdd
     - 4.16 mA (out_en high), 2.32 mA (out_en low)
     - free-running
   * - Tank common mode, core enabled, not oscillating
     - 0.76 V at tt, 0.83 V at ss_cold
     - operating point

The lock range at 0 dBm is about 4.35 to 4.9 GHz, near 11 %, which is short of the 19 % the budget asks for. Above about 4.9 GHz the tank quenches rather than slipping, so the upper edge is set by the gain condition of section 2.3.3.1. The lower edge below 4.4 GHz, the corners other than the ss_cold operating point, and the odd mode with a detuned LO have not been run.

Note that vinj here sits below the threshold of MI (0.45 V against about 0.59 V at tt), because a class-C bias gave the widest lock range. A higher vinj, nearer the 0.1 V of overdrive at ss_cold that the bias convention asks for, gave a narrower range at tt (locked from 4.7 to 5.0 GHz with MI at 10/0.15 and vinj = 0.6 V).
