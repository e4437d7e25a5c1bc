KHOR datasheet
==============

KHOR is an injection-locked divide-by-two hard macro for SKY130. It takes a 4.5 to 5.0 GHz differential LO and
drives a 2.25 to 2.5 GHz differential half-rate clock into the next divider's CML latch. The core is a split
transformer-coupled oscillator (STCO) after *Research on Millimeter-Wave Frequency Dividers and Phase Shifters*,
section 2.3, which the LO locks through one NMOS device across coil 1. A 2-bit band code recentres the tank at
each corner, and a small sequencer on a 200 MHz clock wakes the divider in a fixed time.

Features
--------

- Divides 4.5 to 5.0 GHz by two at 0 dBm available LO power from a 100 Ohm differential source, with a lock
  range of 28.2% at tt and at least 23.2% at every corner, and 4.8 GHz down to -10 dBm at every corner
  (least LO power, in steady state and from en, below).
- No varactor. Two coupled 8.2 nH coils (k = 0.75), each with its own nfet_01v8 cross-coupled pair, keep the
  capacitance that the injection must pull small.
- 2-bit switched MIM band code on a static pin, about 4% of frequency a step.
- One 1.71 to 1.89 V supply on 1.8 V devices, -40 to 85 C.
- Enable pin with full power-down, which needs no clock. The core runs at its settled frequency from its
  release, so the output is locked as soon as the output stage is enabled, 25.8 ns after en at the latest, well
  within 60 ns, and ready follows at a fixed count of 11 clock cycles.
- LO pins with no DC current, which a ground-referenced source can drive directly.

Block diagram
-------------

::

    lo_p/lo_n ─► khor_inbuf ──inj──► ┌────────── khor_core ─────────────────────┐
    100 Ω term.  diff pair, R loads  │ pair A ═ coil 1 ≈k≈ coil 2 ═ pair B      │─► out_p/out_n ─► CML latch
                                     │ injection nfet, AC-coupled to coil 1     │
    band[1:0] ─► khor_band (2 bits)  │ PMOS tail + core_en switch, output stage │
                                     └──────────────────────────────────────────┘
    iref ─► khor_bias ── vbn, vbp, vinj, vob, vbr, vcmi (gated, boosted while fast_charge) ─► all blocks
    clk, en ─► khor_seq ── bias_en, fast_charge, core_en, out_en ─► khor_bias, khor_core;  ready ─►
    khor_xfmr: lumped coupled coils, Q = 10 at 2.4 GHz, metal5 capacitance, outside the drawn core

khor_core is drawn in Magic (layout/khor_core.tcl). The transformer is a lumped model outside the drawn core,
so the integrator draws the coils to the geometry in the khor_xfmr note: two interleaved 5-turn metal5 coils
of 8.2 nH each, 440 um across.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - avdd, avss
     - supply
     - 1.71 to 1.89 V
     - analog supply and ground
   * - dvdd, dvss
     - supply
     - 1.71 to 1.89 V
     - sequencer supply and ground
   * - lo_p, lo_n
     - in
     - 100 Ohm differential, any DC level from 0 V to avdd
     - LO
   * - out_p, out_n
     - out
     - CML, common mode 1.2 to 1.5 V
     - half-rate clock into the next CML latch
   * - en
     - in
     - CMOS, asynchronous
     - enable, active high, low is power-down
   * - clk
     - in
     - CMOS
     - sequencing clock, may stop while en is low
   * - band[1:0]
     - in
     - CMOS, static
     - tank band code, 00 is the highest frequency and 01 the default
   * - iref
     - in
     - current into the pin
     - bias reference
   * - ready
     - out
     - CMOS
     - 11 clock cycles after the synchronised en, not a lock detector

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Notes
   * - avdd, dvdd
     - 1.71
     - 1.8
     - 1.89
     - V
     -
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - LO frequency
     - 4.5
     - 4.8
     - 5.0
     - GHz
     - lock is shown at each 100 MHz step
   * - LO power
     - -10
     -
     - 0
     - dBm
     - available from a 100 Ohm differential source. Below 0 dBm the lock range is narrower (see the note
       after this table)
   * - iref
     -
     - 50
     -
     - uA
     - into the pin from a pfet source on avdd, which power-down leaves without headroom
   * - clk
     -
     - 200
     -
     - MHz
     - dvdd levels. The wake-up times scale with its period
   * - Output load
     -
     -
     -
     -
     - the next CML latch's clock pair (4/0.15 um nfets on a 1 mA tail)

The corners are tt (1.8 V, 27 C), ss_cold (ss, res and cap high, 1.71 V, -40 C) and ff_hot (ff, res and cap
low, 1.89 V, 85 C).

The lock rows hold the whole band at 0 dBm, and 4.8 GHz at -10 dBm. Below that, the least LO power that locks
depends on how long the LO has to pull, so it is given as two figures, both from ``make sensitivity``
(runs/sensitivity.tcl, recorded in doc/runs/sensitivity.rst):

- Steady state is the least power that holds the divider once it has settled, as in a PLL's prescaler that
  stays locked. Its curve comes from the Verilog-A model after trim (a model figure). The transistor points
  run khor_analog with the core extracted from a settled start, every control on from its operating point,
  on a 300 ns run. The run length is checked by doubling it at each corner's lowest point, where lock is
  slowest, and the record gives the result.
- From en is the least power that locks the whole circuit, sequencer included and core extracted, within the
  60 ns of the wake_lock row. en rises just after a clk rising edge, the synchroniser's slowest case. This is
  the figure for a divider that is woken with the LO already on.

Both transistor figures are bisected to about 1 dB, the model's to about 0.25 dB:

.. list-table::
   :header-rows: 1

   * - Corner
     - LO (GHz)
     - Steady state, model (dBm)
     - Steady state, extracted core (dBm)
     - From en, extracted core (dBm)
   * - tt
     - 4.5
     - -39.94
     - -21.54
     - -21.88
   * - tt
     - 4.8
     - -16.71
     - -17.74
     - -17.50
   * - tt
     - 5.0
     - -12.27
     - -11.99
     - -11.88
   * - ss_cold
     - 4.5
     - -32.45
     - -38.45 or less
     - -40.00 or less
   * - ss_cold
     - 4.8
     - -18.74
     - -18.55
     - -18.75
   * - ss_cold
     - 5.0
     - -15.06
     - -13.82
     - -13.75
   * - ff_hot
     - 4.5
     - -20.64
     - -14.15
     - -13.75
   * - ff_hot
     - 4.8
     - -14.55
     - -16.05
     - -16.25
   * - ff_hot
     - 5.0
     - -9.22
     - -8.56
     - -8.75

The figures come from ``make sensitivity`` (``tclsh runs/sensitivity.tcl -j 8``) on commit 2e43958. With the core
settled at release, the two transistor figures agree to within 0.4 dB at every point, so a divider woken with
the LO on locks at about the power that holds it. -10 dBm locks every point but one, 5.0 GHz at ff_hot, which
needs -8.6 dBm settled and -8.8 dBm from en. On the wider-lock design before the settled release that point read
-11.3 dBm (90 ns from power-down); RI1 and RI2 at 1.1 kOhm now load coil 1 a little more, and the 0 dBm upper
edge at ff_hot fell from 5.498 to 5.407 GHz. At ss_cold, 4.5 GHz lies 0.3% from the trimmed free-running
2 f0 of 4.515 GHz, and both searches locked at their floors, so the record gives only a bound there. The model
sits within 1.5 dB of the settled transistors at 4.8 and 5.0 GHz, but 6 to 18 dB lower at 4.5 GHz at tt and
ff_hot, because its free-running 2 f0 lies 1.5 to 1.8% under the transistors' and so nearer 4.5 GHz (khor_model
note). Doubling the run at each corner's lowest point moved no transistor point and the model's by at most
0.13 dB.

Electrical characteristics
--------------------------

The table below is generated from a sign-off run by ``make datasheet VALUES=... RUN="..."``
(runs/datasheet.tcl), which reads the run's spec/values.csv and the limits in signoff/khor.limits.toml and
signoff/khor.toml. Every figure names its view. "extracted core" means that khor_core was simulated from its
drawn layout with capacitance extracted in Magic, and khor_bias, khor_inbuf and khor_band from their
schematics (signoff's own table calls that mix "schematic"). "model" marks a figure of the Verilog-A model.
Lock is a 0 or 1 figure, where 1 is locked.

.. include:: datasheet_table.rst

The output's noise and the wake-up figures below come from runs outside the sign-off and name their own
commands.

Curves
------

The sensitivity plot gives the steady-state figure against LO frequency from 4.0 to 5.6 GHz. Its lines are
the model's curves (model figures). The filled circles are the settled transistor points and the open squares
the from-en points, both on the extracted core, from the same run of ``make sensitivity``. Each corner has one
colour:

.. image:: sensitivity.png

The wake-up of the whole circuit at tt with a 4.8 GHz LO at 0 dBm shows en, ready and the differential output,
with the lock and ready times marked. It is the run of ``make demo`` (the lock bench through ``signoff sim
signoff/khor.toml lock --corner tt --at lo_ghz=4.8 --at lo_dbm=0``, extracted core), plotted by ``make
wakeup-picture``. In that run, on commit 1c81c6a with en raised just after a clk rising edge, the output locked
25.7 ns after en, as soon as the output stage was enabled, ready rose 65.3 ns after en and the differential peak
output swing was 955 mV.

.. image:: wakeup.png

The drawn core, from ``make layout-picture``:

.. image:: khor_core_layout.png

Using the divider
-----------------

Power-up
~~~~~~~~

Hold en low until avdd and dvdd are both valid. The sequencer has no power-on reset, and en low is what clears
its flops. While en is low everything is off, iref draws nothing, and the clock may stop.

When en rises, the sequencer synchronises it on clk and then steps through the start-up one cycle at a time:

.. list-table::
   :header-rows: 1

   * - Cycle
     - Action
     - After en at 200 MHz
   * - 0
     - bias on, with the fast-charge boost
     - 5 to 10 ns
   * - 1
     - core tail switch closed
     - 10 to 15 ns
   * - 2
     - boost off
     - 15 to 20 ns
   * - 3
     - output stage on
     - 20 to 25 ns
   * - 11
     - ready raised
     - 60 to 65 ns

A low pulse on en of at least one clock period (5 ns) powers everything down and restarts the sequence from
cycle 0. A much shorter pulse can clear some of the sequencer's flops and miss others.

ready
~~~~~

ready is a fixed count of 11 clock cycles after the synchronised en. It is not a lock detector, since nothing
watches the output. It is timed to come after lock wherever the divider locks: across the band at 0 dBm, and
at 4.8 GHz at -10 dBm, at every corner, which the wake_ready and wake_ready_sens rows check. At ff_hot, 5.0 GHz
needs -8.8 dBm from en (the least LO power under Operating conditions), and at -10 dBm the divider does not lock
there while ready still rises. With no LO, or an LO outside its range, ready still rises on time while the core
free-runs near 2.4 GHz, so a system that must know that the divider is locked has to check the divided
frequency itself.

Band code
~~~~~~~~~

The lock range at 0 dBm reaches further above the free-running 2 f0 than below it (about 9% below and 20%
above at tt after trim), so the band code should put 2 f0 a little under the band centre. Our benches trim
with en high and the LO off. The core then free-runs, and the trim picks the code whose 2 f0 (twice the output
frequency) lies nearest 4.70 GHz. A part can be trimmed the same way at power-up, by counting the output with
the LO off at each code, for example with the synthesizer's own frequency counter after the next divider.

The free-running 2 f0 at each code, from the trim of the lock bench on the extracted core in the sign-off run on
commit 2e43958, with the coil capacitance at each corner's cap setting:

.. list-table::
   :header-rows: 1

   * - band1 band0
     - tt (GHz)
     - ss_cold (GHz)
     - ff_hot (GHz)
   * - 00
     - 4.803
     - 4.515
     - 5.017
   * - 01
     - 4.606
     - 4.324
     - 4.825
   * - 10
     - 4.436
     - 4.163
     - 4.654
   * - 11
     - 4.282
     - 4.015
     - 4.503
   * - Code picked
     - 01
     - 00
     - 10

Where no trim is possible, 01 is the default. It is the code the trim picks at tt, and the divide bench locks
at 4.8 GHz and 0 dBm with it at every corner. It leaves less margin at the band ends than the trimmed code,
and the lock rows at 4.5 and 5.0 GHz are shown only after trim. At ss_cold the trim already uses the top code,
00, so the band has no code above it there.

Output noise
------------

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the output noise of
the locked divider can only be estimated. The outnoise bench (benches/outnoise.sp) runs .noise on the whole
khor_analog at band 01 with the bias and output stage on, the LO source at zero behind its 100 Ohm, the latch
load on the outputs, and the core's tail switched off. With the tail on, the linearised tank has a negative
conductance and .noise means nothing, so the tank is left passive. Its output is the noise density on
out_p - out_n.

For additive white noise of density v_n on a carrier of differential peak A, half the noise power is phase
noise, which gives a far-out floor of

   L = 10 log10(v_n^2 / A^2) dBc/Hz.

The bench takes A as 847 mV, the least swing of the lock rows in the sign-off run on commit 2e43958 (ff_hot,
5.0 GHz), so the floor is the highest over the corners. From ``signoff sim signoff/khor.toml outnoise --corner
tt,ss_cold,ff_hot -j 3`` on the extracted core of 3d08431:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Output noise density at 2.4 GHz (nV/sqrt(Hz))
     - 9.82
     - 9.69
     - 8.78
   * - Highest density from 2.25 to 2.5 GHz (nV/sqrt(Hz))
     - 9.85
     - 9.78
     - 8.79
   * - Far-out floor against 847 mV (dBc/Hz)
     - -158.7
     - -158.8
     - -159.7

On the design of commit 44ee9be the output density at tt changed by less than 7% from 1.5 to 3 GHz, while
the passive tank's own noise across coil 2 peaked near 2.4 GHz at only 1.7 nV/sqrt(Hz) (design-time .noise
runs of the same deck, not kept as a bench, and not repeated on this design). Most of the output noise therefore comes from the output stage, its res_high_po loads and the
latch. The tank is this quiet because the injection device loads it heavily while the pairs are off.
The estimate leaves out the core's own noise while it oscillates, the upconversion of flicker noise, the
switching of the output stage, which samples the noise at the zero crossings, and the LO's own noise. It gives
the additive part only and is not a phase noise figure.

Inside the lock range the output follows the LO's phase, divided by two, so at offsets well inside the lock
range the LO's own phase noise appears 20 log10(2) = 6.0 dB lower at the output. *Research on Millimeter-Wave
Frequency Dividers and Phase Shifters*, section 2.3.5, measures this on its STCO divider: -97.2 dBc/Hz at the
input and -103.1 dBc/Hz at the output at 100 kHz offset, and above about 200 kHz the divider's own flat floor
takes over. No run here checks the 6 dB.

Limits not met
--------------

Every binding row is met, and of the stretch figures lock_range, model_sensitivity and release_drift_aim are
met (README, Results). Three items remain open:

- The model's agreement. Its 0 dBm lock edges lie 2.04% from the transistors' at tt, inside the 3% row but not
  under the 1.5% aim (khor_model note).
- Band code at ss_cold. With the coil capacitance at the kit's cap high, the top code, 00, gives 2 f0 of
  4.515 GHz at ss_cold, 3.9% under the 4.70 GHz target, and no code is left above it. Every lock row still
  holds there, and the lock edges at 0 dBm are 3.995 and 5.611 GHz (doc/runs/edges.rst).
- Antenna rules. signoff runs no antenna check on the drawn core. Magic's antennacheck, run by hand on the
  flattened core outside CI, printed no violation, but it is not part of CI and no planted case has shown that
  it would report one, so the rules count as unchecked.
