khor_model
==========

The model (model/khor_ilfd.va) is a Verilog-A description of the divider from the LO pins to the two coils,
built from the circuit elements of the locking-range analysis in *Research on Millimeter-Wave Frequency
Dividers and Phase Shifters*, section 2.3.3.1: two coupled tanks, a negative conductance for each pair and an
injection device that mixes the LO with the coil-1 voltage. OpenVAF compiles it (``make model``, which ``make
all`` runs) to build/model/khor_ilfd.osdi, which our decks load with ``pre_osdi``. It uses continuous
constructs only. A 90 ns lock run of the model takes about a second, against 2 to 3 CPU minutes for the same
run of the transistors with the extracted core, so we use it for the sweeps that are too long to run on
transistors, such as the sensitivity curve.

Every parameter is set by the bench from simulations of the kit's transistors at the same corner, after the
band trim, with the core extracted from its layout and the other cells from their schematics. Nothing in the
model is typed in except the defaults, which the benches always override.

Equations
---------

The model has the differential voltages v1 and v2 across coil 1 and coil 2, and the coil currents i1 and i2.

.. code-block:: text

   coils      v1 = l1 di1/dt + M di2/dt + r1 i1        M = k sqrt(l1 l2)
              v2 = l2 di2/dt + M di1/dt + r2 i2
   tank 1     i1 + c1 dv1/dt + g1 v1 + cx/2 d(v1 - v2)/dt + pair_a(v1) + i_cc = 0
   tank 2     i2 + c2 dv2/dt + g2 v2 + cx/2 d(v2 - v1)/dt + pair_b(v2) = 0
   pairs      pair(v) = -isat tanh(g0 v / isat)
   injection  i_cc = cc d(v1 - vx)/dt = F(vg + vx/2) - F(vg - vx/2)
              F(u) = beta slope^2 / 2 * ln^2(1 + exp((u - vt) / slope))
   gate       vg = vinj + a,   a + da/dt / (2 pi fpole) = vlim tanh(gain v_lo / vlim)
   LO pins    i_lo = gterm v_lo

cx is the winding's capacitance between like ends of the two coils (c1p to c2p and c1n to c2n). The wanted
mode does not charge it, but coil 1 carries the injection branch and coil 2 does not, so v1 and v2 differ and
cx pulls the tank. Each like-end capacitor then sits at half of v1 - v2, which is one cx / 2 across v1 - v2.

The injection device sits across coil 1 behind its coupling capacitors (cc is CI1 and CI2 in series, with
their fringe). Its channel current is a forward part less a reverse part, each a function of the gate voltage
less one terminal's voltage, with the terminals at plus and minus vx/2 about avss, as the return resistors hold
them. For a small vx this is the channel conductance F'(vg) times vx, which is the mixing term of the
analysis. For the coil-1 swing that the device really sees, the side whose terminal rises toward the gate
pinches off, which a plain conductance misses (doc/failures.rst). The LO reaches the gate through the input
stage, modelled as a gain with one pole from the differential voltage at the pins, limited by a tanh as the
input pair's tail switches over.

Block simulations and fit
-------------------------

benches/khor_model.tcl holds the block simulations and the fit. Each deck includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so signoff supplies the corner and the extracted core, and joins the leaf cells as
khor_analog does, every control on, at the trimmed band code, with the latch load on the outputs. Since the
extracted devices are renumbered, everything is measured through node voltages and source currents.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Simulation
     - Fit
   * - l1, l2, k, r1, r2
     - AC of khor_xfmr alone with its capacitance set to nothing, one copy driven on each coil, at f0
     - L = Im(Z11) / w, R = Re(Z11), k = Im(Z21) / (w sqrt(l1 l2))
   * - c1, c2, g1, g2
     - AC at f0 with both coils driven alike (the wanted mode), the transformer replaced by a 1 H copy of
       itself that keeps its capacitance and is a short at DC
     - c = Im(Y) / w and g = Re(Y), less the injection branch on coil 1 and plus each pair's own g0,
       since the model adds those back
   * - cx
     - the same AC with coil 2 driven in antiphase (the odd mode)
     - coil 1's Im(Y) in the odd mode less that in the wanted mode, over w
   * - cc
     - the same AC with the injection gate forced to vinj and to 0 V
     - the difference is the injection branch, 1 / Y = 1 / g + 1 / (j w cc)
   * - vinj
     - operating point
     - the injection gate's DC voltage
   * - g0a, isata, g0b, isatb
     - DC sweep of v from -1 to 1 V with both coils held at ct + v/2 and ct - v/2 and ct left to the tail,
       which shows the current limit of the tail that both pairs share
     - g0 from the slope within 40 mV of zero, isat by golden section on the squared error
   * - beta, vt, slope
     - DC sweep of the injection gate from 0 to 1.8 V with +-5 mV across the device, less its value at 0 V
       (the return resistors)
     - F' on a grid of vt and slope, beta in closed form, over vinj +- 0.5 V
   * - gain, fpole, gterm
     - AC from a 100 Ohm source to the pins, the injection gate and inj_p, 4.0 to 5.6 GHz
     - 1 / gain^2 linear in f^2; gterm from the share of the source voltage at the pins
   * - vlim
     - DC sweep of the input pair's gates about vcmi
     - tanh fit of inj_p, times the share of inj_p that reaches the injection gate

The small-signal tank gives a free-running 2 f0 up to 4% below the one the trim measures on the transistors,
since the devices' capacitance at full swing and the harmonics of the swing are not in an AC run. The fit
therefore scales c1 and c2 by one factor until the model's own free-running 2 f0, timed like the trim's, equals the trim's 2 f0 at the chosen
code. The factor is printed as fit_capacitance_scale.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Rows
   * - model (benches/model.tcl)
     - trim, fit, the model's 0 dBm edges bisected to 0.1% from 4.75 GHz, its sensitivity at 4.8 GHz
       bisected to 0.25 dB between -40 and +5 dBm, then the transistors' 0 dBm edges
     - model_agreement (at most 3%, tt), model_sensitivity (stretch, at most -15 dBm, tt)
   * - modelfit (benches/modelfit.tcl)
     - trim, fit, the model's sensitivity at 4.8 GHz and its 0 dBm edges, at every corner
     - model_sens (at most -10 dBm), model_band_low (at most 4.5 GHz), model_band_high (at least 5.0 GHz)
   * - sensitivity (benches/sensitivity.tcl, runs/sensitivity.toml)
     - the model's sensitivity from 4.0 to 5.6 GHz, and transistor points at tt
     - none, run by ``make sensitivity``

Every lock, of the model or of the transistors, is judged by the lock measurement (tcl/khor_lock) on a 90 ns
run, with the model's coil-2 voltage as its output. The transistor search starts with one probe 1% inside and
one 1% outside each model edge and runs three probes at once. A bracket that holds no transition is moved in
or out by 1% of the model edge. Each edge is then bisected until its bracket is at most 1% of the model edge
wide. tran_lower_ghz and tran_upper_ghz are the middles of the brackets. edge_error_pct is the largest
error of the model edge against either end of either bracket, in per cent of that end, so it bounds the true
error from above and reads at most 1% high.

The model's own rows
~~~~~~~~~~~~~~~~~~~~

The model must lock at 4.8 GHz with -10 dBm at every corner, as the transistors must (lock_sens), and its
0 dBm lock range must hold 4.5 to 5.0 GHz at every corner, as lock_band asks of the transistors. These three
rows are the project's own and come from modelfit, which costs a trim and about a minute more at each corner.

The circuit fault tests/faults/vinj_feed_size.patch draws MPF0 in khor_bias, the mirror that feeds the vinj
replica, 4 um wide where 40 um was meant. Its two [[fault]] entries catch it in the injop bench (inj_overdrive)
and in the model fitted from the patched bias (model_band_high). The same slip does not move model_sens the
wrong way, since the trim recentres 2 f0 and a lower vinj loads the tank less (doc/failures.rst).

Results at tt
-------------

``signoff sim signoff/khor.toml model --corner tt -j 1`` (the core extracted, the other cells from their
schematics) trimmed to code 01, where the transistors' free-running 2 f0 is 4.6487 GHz, and fitted:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Parameter
     - tt
   * - l1, l2
     - 8.200 nH
     - cc
     - 699.5 fF
   * - k
     - 0.750
     - beta
     - 40.53 mS/V
   * - r1, r2
     - 12.37 Ohm
     - vt
     - 0.620 V
   * - c1
     - 265.0 fF
     - slope
     - 55 mV
   * - c2
     - 240.5 fF
     - vinj
     - 0.7696 V
   * - cx
     - 105.0 fF
     - gterm
     - 10.67 mS (94 Ohm)
   * - g1
     - 0.143 mS
     - gain
     - 1.146
   * - g2
     - 0.020 mS
     - fpole
     - 7.47 GHz
   * - g0a, g0b
     - 3.921 mS
     - vlim
     - 0.457 V
   * - isata, isatb
     - 0.710 mA
     - capacitance scale, small-signal 2 f0
     - 0.9845, 4.6126 GHz

The pair's current limit, 0.71 mA, is a quarter of the 3 mA tail less the share that the extracted tail path
drops, as it should be with two pairs sharing it. cx equals the like-end capacitance of khor_xfmr (cturn / 6),
since nothing else joins the coils. The model's lock edges at 0 dBm against the transistors', from the model
bench in ``signoff run signoff/khor.toml`` on commit d0d6aa1 (the same fit, seven transistor probes). The error
of each edge is taken against the far end of its bracket:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Error
   * - Lower edge at 0 dBm (GHz)
     - 4.0750
     - 4.1769 (between 4.1565 and 4.1973)
     - at most 2.91%
   * - Upper edge at 0 dBm (GHz)
     - 5.6520
     - 5.6238 (between 5.5955 and 5.6520)
     - at most 1.01%
   * - edge_error_pct (model_agreement, at most 3%)
     - 
     - 
     - 2.913, met
   * - Least power that locks at 4.8 GHz (model_sensitivity, stretch, at most -15 dBm)
     - -22.42 dBm
     - 
     - met

The transistor edges agree with ``make edges`` (4.175 and 5.634 GHz to 40 MHz, doc/runs/edges.rst). The model
now reaches about 2.4% further down than the transistors, which is the closest of the rows to its limit.
Without cx the same fit gave a lower edge of 4.313 GHz, 4.17% above the transistors' (doc/failures.rst). The
figures of the signed-off design of commit 44ee9be, with 6 nH coils and no cx, were 4.3237 and 5.2929 GHz
against the transistors' 4.3021 and 5.2135 GHz, 2.04%.

Every corner
------------

``signoff sim signoff/khor.toml modelfit --corner tt,ss_cold,ff_hot -j 3`` fits the model at each corner and
judges the three rows of its own, in about 4 minutes of wall time for the three corners, most of it in the
trim. The figures below are from the modelfit bench in the same sign-off run on d0d6aa1, on the merged
extraction with the coil capacitance at each corner's cap setting.

.. list-table::
   :header-rows: 1

   * - Figure (model fitted on the extracted core)
     - tt
     - ss_cold
     - ff_hot
   * - Trim code, 2 f0 (GHz)
     - 01, 4.6487
     - 00, 4.5476
     - 10, 4.7062
   * - vinj (V)
     - 0.770
     - 0.842
     - 0.688
   * - cc (fF)
     - 699
     - 796
     - 607
   * - c1, c2, cx (fF)
     - 265, 241, 105
     - 265, 239, 129
     - 270, 246, 92
   * - g0, isat of each pair (mS, mA)
     - 3.92, 0.710
     - 4.19, 0.635
     - 3.48, 0.751
   * - gain, vlim (V)
     - 1.146, 0.457
     - 1.414, 0.464
     - 0.898, 0.420
   * - Capacitance scale
     - 0.985
     - 0.956
     - 1.018
   * - sens_4g8_dbm (model_sens, at most -10)
     - -22.42
     - -22.25
     - -22.07
   * - Edges at 0 dBm (GHz; model_band_low at most 4.5, model_band_high at least 5.0)
     - 4.0750 to 5.6520
     - 3.9313 to 5.8177
     - 4.1851 to 5.4481
   * - Transistor edges at 0 dBm from ``make edges`` (GHz, to 40 MHz)
     - 4.175 to 5.634
     - 4.031 to 5.679
     - 4.283 to 5.498

All three rows are met at every corner. The model is only compared with the transistors at tt, as the
specification asks. Against ``make edges`` its lower edge lies 2.4% low at ss_cold and 2.3% low at ff_hot, and
its upper edge 2.4% high at ss_cold and 0.9% low at ff_hot.

Circuit fault
-------------

tests/faults/vinj_feed_size.patch draws MPF0 4 um wide where 40 um was meant, so the vinj replica runs at a
tenth of its current. The figures below come from ``signoff sim signoff/khor.toml modelfit --corner
tt,ss_cold,ff_hot -j 3`` on a scratch copy of the tree at 0b7fcd6 with the patch applied and ``make netlists``
run, which is what signoff does for the two [[fault]] entries. The sign-off run on d0d6aa1 reports both
entries caught.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - vinj (V)
     - 0.632
     - 0.722
     - 0.537
     -
   * - Trim code
     - 11
     - 10
     - 11
     -
   * - Model edges at 0 dBm (GHz)
     - 4.2570 to 5.1960
     - 4.0436 to 5.1026
     - 4.5636 to 5.3915
     - model_band_low missed at ff_hot
   * - sens_4g8_dbm (at most -10)
     - -31.39
     - -19.79
     - -8.71
     - model_sens, missed at ff_hot

The lower vinj leaves the injection device near its threshold, where its conductance, and with it the mixing,
is small, so the model's 0 dBm range shrinks. It also loads coil 1 less, so 2 f0 moves up and the trim picks
another code. With the wider range of the 8.2 nH coils the upper edge stays above 5.0 GHz at every corner, so
the slip is aimed at model_band_low, which it misses at ff_hot by 64 MHz. On the 6 nH design of commit 44ee9be
the same slip missed model_band_high at tt and ss_cold.

Sensitivity curve
-----------------

``make sensitivity`` (runs/sensitivity.tcl, recorded in doc/runs/sensitivity.rst) fits the model at tt,
ss_cold and ff_hot and bisects the least LO power that locks it at each 100 MHz step from 4.0 to 5.6 GHz. It
also runs transistor points at 4.5, 4.8 and 5.0 GHz at each corner, bisected to about 1 dB between -20 and
0 dBm.

.. image:: ../sensitivity.png

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - Model, tt (dBm)
     - Transistors, tt (dBm)
     - Model, ss_cold (dBm)
     - Transistors, ss_cold (dBm)
     - Model, ff_hot (dBm)
     - Transistors, ff_hot (dBm)
   * - 4.5
     - -21.54
     - -16.88
     - -35.96
     - -18.75
     - -14.34
     - -11.88
   * - 4.8
     - -22.42
     - -20 or less
     - -22.25
     - -18.75
     - -22.07
     - -20 or less
   * - 5.0
     - -15.04
     - -13.75
     - -17.15
     - -15.00
     - -12.05
     - -11.25

The model needs 1 to 5 dB less power than the transistors at the band ends, and 17 dB less at 4.5 GHz at
ss_cold, so it is optimistic at low power, while its 0 dBm edges agree within the 2.91% that model_agreement
reads. The least power falls to its lowest where the LO is near the trimmed 2 f0 (4.65 GHz at tt, 4.55 GHz at
ss_cold, 4.71 GHz at ff_hot). At ff_hot the model locks at 4.7 GHz at the -40 dBm bottom of its search, which
is where the LO sits within 0.2% of the trimmed 2 f0. Note that its input stage limits the gate swing to vlim
(0.46 V at tt), so power above 0 dBm adds little injection.

Open items
----------

- The model is optimistic by 2 to 4 dB at low power (the sensitivity curve above), while its 0 dBm edges,
  which model_agreement judges, agree within 2.04%. Where that error comes from has not been found. The
  injection device's own capacitance, which the model leaves out, is one candidate.
- The capacitance scale that matches the model's 2 f0 to the trim's stands in for the devices' large-signal
  capacitance and the harmonics of the swing, which the model does not hold.
- The model is compared with the transistors at tt only, as the specification asks. At ss_cold its 0 dBm
  lower edge lies 2.4% below and its upper edge 2.4% above those of ``make edges``.
- The transistor edges are known only to a bracket 1% of frequency wide. edge_error_pct is taken against the
  far end of each bracket, so it can read up to 1% high, never low.
- The injection branch is not fitted consistently. On the design of commit 44ee9be, c1 and g1 were what
  remained after the measured branch (4.083 + j2.009 mS at tt) was taken off, while the model put back
  F'(vinj) in series with cc, 4.381 + j2.440 mS, so coil 1 carried 0.30 mS more loss and 29 fF more than
  measured. Putting back the measured branch instead moved the model's edges at tt from 4.3237 and 5.2929 to
  4.3354 and 5.2796 GHz and its sensitivity at 4.8 GHz from -19.08 to -18.73 dBm (model runs with the logged
  parameters, not a bench). The present design has not been checked for the same.
- The edge search of the model bench has no tests of its own. tests/model.test covers the fits and the files.
  A search that walks outside 3.6 to 6.2 GHz stops the bench, and so does a model edge at its search bound.
- A fit can land on the bound of its grid without notice (slope stops at 0.12 V, and fpole at 1e12 Hz where
  the gain is flat). The fitted values at the three corners are inside their grids (slope 45 to 75 mV).
- The model bench stops before the transistor search if the model does not lock at 4.8 GHz even at +5 dBm,
  so the stretch row can take the agreement row's figure with it.
- The start-up noise of the trim and of every probe, 1.9 uA held 50 ps, is sized from the tanknoise bench at
  tt and used at every corner. It only starts the oscillator. Its effect at the other corners has not been
  measured.
