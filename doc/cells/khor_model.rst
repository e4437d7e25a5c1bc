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
   tank 1     i1 + c1 dv1/dt + g1 v1 + pair_a(v1) + i_cc = 0
   tank 2     i2 + c2 dv2/dt + g2 v2 + pair_b(v2) = 0
   pairs      pair(v) = -isat tanh(g0 v / isat)
   injection  i_cc = cc d(v1 - vx)/dt = F(vg + vx/2) - F(vg - vx/2)
              F(u) = beta slope^2 / 2 * ln^2(1 + exp((u - vt) / slope))
   gate       vg = vinj + a,   a + da/dt / (2 pi fpole) = vlim tanh(gain v_lo / vlim)
   LO pins    i_lo = gterm v_lo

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
schematics) trimmed to code 01, where the transistors' free-running 2 f0 is 4.6691 GHz, and fitted:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Parameter
     - tt
   * - l1, l2
     - 6.000 nH
     - cc
     - 702.6 fF
   * - k
     - 0.750
     - beta
     - 34.26 mS/V
   * - r1, r2
     - 9.048 Ohm
     - vt
     - 0.615 V
   * - c1
     - 375.2 fF
     - slope
     - 60 mV
   * - c2
     - 353.1 fF
     - vinj
     - 0.7886 V
   * - g1
     - 0.153 mS
     - gterm
     - 10.67 mS (94 Ohm)
   * - g2
     - 0.025 mS
     - gain
     - 1.159
   * - g0a, g0b
     - 4.690 mS
     - fpole
     - 7.77 GHz
   * - isata, isatb
     - 0.941 mA
     - vlim
     - 0.461 V
   * - capacitance scale
     - 0.9507
     - small-signal 2 f0
     - 4.5525 GHz

The pair's current limit, 0.94 mA, is a quarter of the 4 mA tail, as it should be with two pairs sharing it.
The injection branch takes 4.1 mS of real admittance from coil 1 at 2.33 GHz, almost as much as pair A gives,
so coil 1 on its own is barely above its loss and coil 2 carries most of the gain. The model's lock edges at
0 dBm against the transistors', from the model bench in the sign-off run of ``.ci/run`` on commit ad41e71
(the same fit, six transistor probes). The error of each edge is taken against the far end of its bracket:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Error
   * - Lower edge at 0 dBm (GHz)
     - 4.3237
     - 4.3021 (between 4.2805 and 4.3237)
     - at most 1.01%
   * - Upper edge at 0 dBm (GHz)
     - 5.2929
     - 5.2135 (between 5.1870 and 5.2399)
     - at most 2.04%
   * - edge_error_pct (model_agreement, at most 3%)
     - 
     - 
     - 2.041, met
   * - Least power that locks at 4.8 GHz (model_sensitivity, stretch, at most -15 dBm)
     - -19.08 dBm
     - 
     - met

The transistor edges agree with ``make edges`` (4.305 and 5.228 GHz to 40 MHz, doc/runs/edges.rst), which puts
the true errors near 0.4% and 1.2%. Earlier runs of the same bench with other brackets put the upper edge
between 5.2362 and 5.2399 GHz. The figures above are from the merged extraction of the core with the coil
capacitance at its cap corner (khor_core and khor_xfmr notes). On the unmerged extraction the same bench gave
the same edges to the last digit, and that run took 920 s of CPU (user and system of signoff
and every ngspice under it, from ``/usr/bin/time -v``) and 7.9 minutes of wall time, of which the trim was about
3.5 minutes and five transistor probes the rest. The first cut of the search started 2% either side of each
model edge and bisected to a bracket of 0.5% of frequency. It needed twelve probes and took 1941 s of CPU and
17.5 minutes of wall time. Starting 1% either side and stopping at a 1% bracket, with a bracket that holds no
transition moved by its own width, it took eight probes, 1473 s and 13.8 minutes.

Every corner
------------

``signoff sim signoff/khor.toml modelfit --corner tt,ss_cold,ff_hot -j 3`` fits the model at each corner and
judges the three rows of its own, in about 4 minutes of wall time for the three corners, most of it in the
trim. The run below is on the merged extraction, with the coil capacitance at each corner's cap setting.

.. list-table::
   :header-rows: 1

   * - Figure (model fitted on the extracted core)
     - tt
     - ss_cold
     - ff_hot
   * - Trim code, 2 f0 (GHz)
     - 01, 4.6691
     - 00, 4.5632
     - 10, 4.7303
   * - vinj (V)
     - 0.789
     - 0.859
     - 0.708
   * - cc (fF)
     - 703
     - 799
     - 610
   * - c1, c2 (fF)
     - 375, 353
     - 383, 359
     - 378, 356
   * - g0, isat of each pair (mS, mA)
     - 4.69, 0.941
     - 4.97, 0.831
     - 4.16, 1.00
   * - gain, vlim (V)
     - 1.159, 0.461
     - 1.428, 0.468
     - 0.909, 0.425
   * - Capacitance scale
     - 0.951
     - 0.934
     - 0.987
   * - sens_4g8_dbm (model_sens, at most -10)
     - -19.08
     - -18.03
     - -20.14
   * - Edges at 0 dBm (GHz; model_band_low at most 4.5, model_band_high at least 5.0)
     - 4.3237 to 5.2929
     - 4.2153 to 5.3194
     - 4.4146 to 5.1999
   * - Transistor edges at 0 dBm from ``make edges`` (GHz, to 40 MHz)
     - 4.305 to 5.228
     - 4.164 to 5.202
     - 4.422 to 5.175

All three rows are met at every corner. The model is only compared with the transistors at tt, as the
specification asks. Against ``make edges`` its edges lie 1.2% and 2.3% high at ss_cold and within 0.5% at
ff_hot, so the model is a little less faithful at ss_cold. The fault's figures in the next section were taken
before the merged extraction and the coil capacitance corners, on the unmerged netlist.

Circuit fault
-------------

tests/faults/vinj_feed_size.patch draws MPF0 4 um wide where 40 um was meant, so the vinj replica runs at a
tenth of its current. The figures below come from ``signoff sim signoff/khor.toml injop modelfit --corner
tt,ss_cold,ff_hot -j 3`` on a scratch clone with the patch applied and ``make netlists`` run, which is what
signoff does for the two [[fault]] entries.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - inj_overdrive_mv (at least 100)
     - 32.6
     - 4.5
     - 57.4
     - inj_overdrive, missed at every corner
   * - vinj (V)
     - 0.641
     - 0.729
     - 0.548
     -
   * - Trim code, 2 f0 (GHz)
     - 11, 4.6454
     - 10, 4.6513
     - 11, 4.7994
     -
   * - Model edges at 0 dBm (GHz)
     - 4.3472 to 4.9243
     - 4.2798 to 4.9708
     - 4.5581 to 5.0405
     - model_band_high missed at tt and ss_cold, model_band_low at ff_hot
   * - sens_4g8_dbm (at most -10)
     - -10.47
     - -15.21
     - -32.44
     - model_sens, still met

The lower vinj leaves the injection device near its threshold, where its conductance, and with it the mixing,
is small, so the model's 0 dBm range shrinks to 10 to 15%. Its sensitivity at 4.8 GHz stays under -10 dBm,
because the device also loads coil 1 less, 2 f0 moves up and the trim picks another code. At ff_hot 2 f0 lands
on 4.80 GHz itself. So the slip is aimed at model_band_high, which it misses at two corners.

Sensitivity curve
-----------------

``make sensitivity`` (runs/sensitivity.tcl, recorded in doc/runs/sensitivity.rst) fits the model at tt,
ss_cold and ff_hot and bisects the least LO power that locks it at each 100 MHz step from 4.0 to 5.6 GHz. It
also runs three transistor points at tt, bisected to 1 dB between -20 and 0 dBm.

.. image:: ../sensitivity.png

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - Model, tt (dBm)
     - Transistors, tt (dBm)
   * - 4.5
     - -14.86
     - -10.62
   * - 4.8
     - -19.08
     - -16.25
   * - 5.0
     - -10.29
     - -8.12

The model needs 2 to 4 dB less power than the transistors at these points, so it is optimistic at low power,
while its 0 dBm edges agree within the 2.04% that model_agreement reads. The least power falls to its lowest where the LO is near the trimmed
2 f0 (4.67 GHz at tt, 4.56 GHz at ss_cold, 4.73 GHz at ff_hot), -34.2 dBm at 4.6 GHz at ss_cold. No point of
the curve reached the -40 dBm bottom of the search. Below 4.3 GHz the model does not lock at any corner even
at +5 dBm. Note that its input
stage limits the gate swing to vlim (0.46 V at tt), so power above 0 dBm adds little injection.

Open items
----------

- The model is optimistic by 2 to 4 dB at low power (the sensitivity curve above), while its 0 dBm edges,
  which model_agreement judges, agree within 2.04%. Where that error comes from has not been found. The
  injection device's own capacitance, which the model leaves out, is one candidate.
- The capacitance scale that matches the model's 2 f0 to the trim's stands in for the devices' large-signal
  capacitance and the harmonics of the swing, which the model does not hold.
- The model is compared with the transistors at tt only, as the specification asks. At ss_cold its 0 dBm
  edges lie 1.2% and 2.3% above those of ``make edges``.
- The transistor edges are known only to a bracket 1% of frequency wide. edge_error_pct is taken against the
  far end of each bracket, so it can read up to 1% high, never low.
- The injection branch is not fitted consistently. c1 and g1 are what remains after the measured branch
  (4.083 + j2.009 mS at tt) is taken off, while the model puts back F'(vinj) in series with cc, 4.381 +
  j2.440 mS, so coil 1 carries 0.30 mS more loss and 29 fF more than measured. Putting back the measured
  branch instead moved the model's edges at tt from 4.3237 and 5.2929 to 4.3354 and 5.2796 GHz and its
  sensitivity at 4.8 GHz from -19.08 to -18.73 dBm (model runs with the logged parameters, not a bench).
- The edge search of the model bench has no tests of its own. tests/model.test covers the fits and the files.
  A search that walks outside 3.6 to 6.2 GHz stops the bench, and so does a model edge at its search bound.
- A fit can land on the bound of its grid without notice (slope stops at 0.12 V, and fpole at 1e12 Hz where
  the gain is flat). The fitted values at the three corners are inside their grids (slope 45 to 75 mV).
- The model bench stops before the transistor search if the model does not lock at 4.8 GHz even at +5 dBm,
  so the stretch row can take the agreement row's figure with it.
- The start-up noise of the trim and of every probe, 1.9 uA held 50 ps, is sized from the tanknoise bench at
  tt and used at every corner. It only starts the oscillator. Its effect at the other corners has not been
  measured.
