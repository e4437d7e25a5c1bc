khor_model
==========

The model (model/khor_ilfd.va) is a Verilog-A description of the divider from the LO pins to the two coils,
built from the circuit elements of the locking-range analysis in *Research on Millimeter-Wave Frequency
Dividers and Phase Shifters*, section 2.3.3.1: two coupled tanks, a negative conductance for each pair and an
injection device that mixes the LO with the coil-1 voltage. OpenVAF compiles it (``make model``, which ``make
all`` runs) to build/model/khor_ilfd.osdi, which our decks load with ``pre_osdi``. It uses continuous
constructs only. A 90 ns lock run of the model takes about a second, against 30 to 60 CPU seconds for the same
run of the transistors with the extracted core, so we use it for the sweeps that are too long to run on
transistors, such as the sensitivity curve.

Every parameter is set by the bench from simulations of the kit's transistors at the same corner, after the
band trim, with the core extracted from its layout and the other cells from their schematics. Nothing in the
model is typed in except the defaults, which the benches always override, and nothing is tuned to a lock edge
or to the trim's frequency.

Equations
---------

The model has the differential voltages v1 and v2 across coil 1 and coil 2, and the coil currents i1 and i2.

.. code-block:: text

   coils      v1 = l1 di1/dt + M di2/dt + r1 i1        M = k sqrt(l1 l2)
              v2 = l2 di2/dt + M di1/dt + r2 i2
   tank 1     i1 + c1 dv1/dt + g1 v1 + cx/2 d(v1 - v2)/dt + pair_a(v1) + i_cc = 0
   tank 2     i2 + c2 dv2/dt + g2 v2 + cx/2 d(v2 - v1)/dt + pair_b(v2) = 0
   pairs      pair(v) = -isat tanh(g0 v / isat)
   injection  i_cc = cc d(v1 - vx)/dt = F(vg + n vx/2) - F(vg - n vx/2)
              F(u) = gmax od^2 / (vk + od),   od = slope ln(1 + exp((u - vt) / slope))
   gate       vg = vinj + a,   a + da/dt / (2 pi fpole) = vlim tanh(gain v_lo / vlim)
   LO pins    i_lo = gterm v_lo

cx is the winding's capacitance between like ends of the two coils (c1p to c2p and c1n to c2n). The wanted
mode does not charge it, but coil 1 carries the injection branch and coil 2 does not, so v1 and v2 differ and
cx pulls the tank. Each like-end capacitor then sits at half of v1 - v2, which is one cx / 2 across v1 - v2.

The injection device sits across coil 1 behind its coupling capacitors (cc is CI1 and CI2 in series, with
their fringe). Its channel current is a forward part less a reverse part, each a function of the gate voltage
less n times one terminal's voltage, with the terminals at plus and minus vx/2 about avss, as the return
resistors hold them. n, the slope factor, weighs a terminal against the gate: a terminal that swings below
avss turns the channel on more than the same rise of the gate would. Each part rises as the square of its
overdrive od while od is under vk and linearly above it, as a short channel does. The LO reaches the gate
through the input stage, modelled as a gain with one pole from the differential voltage at the pins, limited
by a tanh as the input pair's tail switches over.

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
     - c = Im(Y) / w and g = Re(Y), less the injection branch on coil 1 as measured (gate on less gate
       off) and plus each pair's own g0, since the model adds those back
   * - c1, c2 (large signal)
     - the coils' swing free-running with the LO off, from the trim's settled start (40 ns); then both
       coils forced at that swing and phase at f0, tail free, injection gate held at 0 V, against the same
       drive at a fiftieth of it
     - each coil takes the capacitance that it loses at full swing, Im(Y) / w at full swing less that at a
       fiftieth
   * - cx
     - the AC of the wanted mode with coil 2 driven in antiphase (the odd mode)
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
   * - gmax, vk, vt, slope, n
     - DC sweeps of the injection device with its terminals at +v/2 and -v/2 for v from -0.6 to 0.6 V, at
       each gate voltage within 0.4 V of vinj in 50 mV steps, less the same sweep with the gate at -1 V
       (the return resistors)
     - relative error, counted from 0.2 mA, by two simplex runs on vt, slope, n and vk with gmax in
       closed form
   * - gain, fpole, gterm
     - AC from a 100 Ohm source to the pins, the injection gate and inj_p, 4.0 to 5.6 GHz
     - 1 / gain^2 linear in f^2; gterm from the share of the source voltage at the pins
   * - vlim
     - DC sweep of the input pair's gates about vcmi
     - tanh fit of inj_p, times the share of inj_p that reaches the injection gate

The fit prints the model's own free-running 2 f0 (fit_free_twice_ghz) beside the trim's. It lies 1.5 to 1.8%
under the trim's at the three corners, which is the model's error on a free-running core, mostly the
injection branch with no LO (Open items).

The lock edges and how they are compared
----------------------------------------

Every lock, of the model or of the transistors, is judged by the lock measurement (tcl/khor_lock) on a 90 ns
run at 0 dBm, with the model's coil-2 voltage as its output. The model bisects its own edges to 0.1% from
4.75 GHz. The transistor search starts with one probe 1% inside and one 1% outside each model edge and runs
three probes at once. A bracket that holds no transition is moved in or out by 1% of the model edge. Each
edge is then bisected until its bracket is at most 0.25% of the model edge wide. tran_lower_ghz and
tran_upper_ghz are the middles of the brackets. edge_error_pct is the largest error of the model edge against
either end of either bracket, in per cent of that end, so it bounds the true error from above and reads at
most 0.25% high.

The model starts from its operating point, with its bias ideal and a 0.2 pC kick across coil 1, and the LO on
from the start. The transistor probes start the same way: every control on from the operating point, with
the trim's kick across each coil (``settled`` in khor::bench::locks). From power-down, with the controls in
the sequencer's order, the free-running 2 f0 starts about 13% high and drifts down over 40 to 50 ns, and
that start will change once the injection device is biased from core_en on. At 0 dBm neither the start nor
the run length moves the transistors' edges, as these probes of khor::bench::locks at tt show (code 01,
scratch runs on the netlists of 81db149):

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - From power-down, 90 ns
     - Settled, 90 ns
     - Settled, 180 ns
   * - 4.13, 4.15
     - 4.15: not locked
     - 4.15: not locked
     - neither locked
   * - 4.17
     - not locked (output at 1.980 LO periods)
     - not locked (1.980)
     -
   * - 4.175, 4.18, 4.185
     - 4.18: locked
     - 4.175 and 4.18: locked
     - 4.175 and 4.185: locked
   * - 4.19
     - locked 29.1 ns after the start
     - locked 3.5 ns after the start
     -
   * - 5.60, 5.63
     - locked
     - locked
     - 5.63: locked
   * - 5.66
     - not locked
     - not locked
     - not locked

The start changes how long the lock takes, not where the edge lies, since a 0 dBm edge is where the locked
state stops existing. The model's edges are the same to 0.1% in 90, 180 and 360 ns runs. So the model bench
compares both at 90 ns from the settled start, which is the like-for-like comparison, and it stays so when the
transistors' start from power-down changes.

Where the low-side error came from
----------------------------------

Before this change the model's 0 dBm lower edge lay 2.5% under the transistors' at tt and its upper edge 0.4%
over (Results). We traced it with block simulations at tt (scratch decks on the netlists of 81db149, the core
extracted), each setting one part of the model against the same part on transistors.

The describing function of the injection. Coil 1 is forced at the swing of a locked run, coil 2 at its own
swing and phase, the coils' common mode held at the tail's DC level, and the LO at 0 dBm. The current into
coil 1 at the output frequency, less the same with the LO off, over coil 1's voltage, is the admittance that
the LO adds. Turning the phase of the coils against the LO moves it round a circle, whose centre shifts the
tank and whose radius pulls it.

.. list-table::
   :header-rows: 1

   * - LO, coil-1 swing
     - Transistors: centre, radius (mS)
     - Model as it was
     - Model gate drive, drawn branch
     - Drawn branch, the old channel equation
     - Model now
   * - 4.2 GHz, 0.6 V
     - -0.06 - j0.32, 2.61
     - +0.30 - j0.58, 2.97
     - -0.09 - j0.31, 2.55
     - +0.35 - j0.67, 3.07
     - -0.05 - j0.31, 2.52
   * - 5.5 GHz, 0.4 V
     - -0.09 - j0.47, 3.20
     - +0.28 - j0.89, 3.58
     - -0.12 - j0.47, 3.20
     -
     - -0.08 - j0.49, 3.23

The model's gate drive with the injection branch as drawn (the kit's device, CI1, CI2, RI1, RI2 and the
extracted capacitances) gives the transistors' figures, and the drawn branch with the old channel equation in
place of the device gives the model's. So the error lay in the channel equation. The old fit took the
channel's conductance with 5 mV across the device, but coil 1 puts up to about 0.55 V across it. With 0.4 V
across and the gate at vinj the device carries 2.96 mA where the old equation gave 2.48 mA, and with the gate
0.5 V lower and 1 V across it carries 1.79 mA against 0.48 mA, because the terminal that swings below avss
turns the channel on by more than the gate does. With the gate 0.5 V higher it carries 15.0 mA against
26.3 mA, since the short channel turns linear. The same drawn branch run ten times slower, with every
capacitor and resistor scaled to match, gives a radius of 2.60 mS against 2.54 mS, so the device's DC
behaviour accounts for all of it. The channel is now fitted to that DC behaviour (the slope factor n and the
linear law above vk), with an rms error of 4.3% of the current (counted from 0.2 mA) over the sweep at tt,
and the model's injection now agrees within 3.5% in radius and 0.02 mS in centre at both ends of the band.

The capacitance scale. The model used to scale c1 and c2 by one factor until its free-running 2 f0 equalled
the trim's. That factor also took up the channel's error with the LO off. With the new channel it came out
at 0.918, against 0.985 before, and it put the upper edge 4% high (5.869 GHz). The forced-swing run shows
the real large-signal change instead: at the free-running swing (0.306 V on coil 1, 0.300 V on coil 2 at tt)
the pairs' capacitance is 11.0 fF lower on coil 1 and 12.8 fF lower on coil 2 than at small signal, 4 to
5%, and the model now takes exactly that.

The common mode of the injection device. What remains is that the drawn device's terminals carry a common
mode at twice the output frequency (34 mV at 4.2 GHz in a locked run, against a 0.35 V swing on the gate),
mostly the tail's ripple reaching them through the coils' common mode and CI1, CI2 (with the coils forced
at 0.6 V and the tail free, it is 69 mV with the LO off and 63 mV with it on). The model has no common
mode, since its terminals sit at plus and minus vx/2 about avss. With a centre-tapped pair of 1 uH coils
(k = 0.9999) from inj_d and inj_s to avss added to the settled probe, which holds their common mode at avss
and leaves their difference alone, the transistors lock down to between 4.00 and 4.03 GHz, about 3.7% further
down than the drawn circuit, while 5.645 GHz still locks and 5.66 GHz does not (the same scratch probes).
The describing function shows it too: with the coils' common mode left to the tail instead of held, the
transistors' centre at 4.2 GHz moves from -0.06 - j0.32 to -0.06 - j0.08 mS and the radius from 2.61 to
2.48 mS. That common mode is the next part to model (Open items).

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Rows
   * - model (benches/model.tcl)
     - trim, fit, the model's 0 dBm edges bisected to 0.1% from 4.75 GHz, its sensitivity at 4.8 GHz
       bisected to 0.25 dB between -40 and +5 dBm, then the transistors' 0 dBm edges from the settled start
     - model_agreement (at most 3%, tt), model_sensitivity (stretch, at most -15 dBm, tt)
   * - modelfit (benches/modelfit.tcl)
     - trim, fit, the model's sensitivity at 4.8 GHz and its 0 dBm edges, at every corner
     - model_sens (at most -10 dBm), model_band_low (at most 4.5 GHz), model_band_high (at least 5.0 GHz)
   * - sensitivity (benches/sensitivity.tcl, runs/sensitivity.toml)
     - the model's sensitivity from 4.0 to 5.6 GHz, and transistor points
     - none, run by ``make sensitivity``

The model must lock at 4.8 GHz with -10 dBm at every corner, as the transistors must (lock_sens), and its
0 dBm lock range must hold 4.5 to 5.0 GHz at every corner, as lock_band asks of the transistors. These three
rows are the project's own and come from modelfit, which takes about three minutes at each corner, most of it
in the trim and the forced-swing runs.

Results
-------

``signoff sim signoff/khor.toml model --corner tt``, then ``--corner ss_cold,ff_hot``, on commit 2cb7d21
with the bench's probe count set to one in the working copy to keep the run on two cores (the count changes
only the order of the probes). Model figures come from the model fitted in that run, transistor figures from
the whole khor_analog with the core extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trim code, 2 f0 (GHz)
     - 01, 4.6487
     - 00, 4.5477
     - 10, 4.7061
   * - Model's free-running 2 f0 (GHz)
     - 4.5632
     - 4.4731
     - 4.6377
   * - vinj (V)
     - 0.770
     - 0.842
     - 0.688
   * - cc (fF)
     - 699
     - 796
     - 607
   * - c1, c2, cx (fF)
     - 258, 231, 105
     - 267, 238, 129
     - 256, 232, 92
   * - Large-signal change of c1, c2 (fF)
     - -11.0, -12.8
     - -10.4, -12.6
     - -9.7, -10.3
   * - g0, isat of each pair (mS, mA)
     - 3.92, 0.710
     - 4.19, 0.635
     - 3.48, 0.751
   * - gmax (mS), vk (mV), vt (V), slope (mV), n
     - 17.89, 480, 0.674, 72.2, 1.372
     - 19.27, 439, 0.752, 58.1, 1.357
     - 16.89, 522, 0.599, 86.8, 1.423
   * - gain, fpole (GHz), vlim (V)
     - 1.146, 7.47, 0.457
     - 1.414, 6.33, 0.464
     - 0.898, 9.15, 0.420
   * - sens_4g8_dbm (model_sens, at most -10; model_sensitivity, stretch, at most -15 at tt)
     - -19.61
     - -20.84
     - -18.73
   * - Model edges at 0 dBm (GHz; model_band_low at most 4.5, model_band_high at least 5.0)
     - 4.0885 to 5.7327
     - 3.9493 to 5.7950
     - 4.1918 to 5.5812
   * - Transistor lower edge, bracket (GHz)
     - 4.1703 to 4.1805
     - 4.0035 to 4.0085
     - 4.2757 to 4.2861
   * - Transistor upper edge, bracket (GHz)
     - 5.6324 to 5.6467
     - 5.6791 to 5.6936
     - 5.4975 to 5.5114
   * - Lower, upper edge error (%)
     - -2.20, +1.78
     - -1.48, +2.04
     - -2.20, +1.52
   * - edge_error_pct (model_agreement, at most 3%, tt only)
     - 2.200, met
     - 2.041 (no row)
     - 2.199 (no row)

Each edge error is taken against the end of its bracket farther from the model edge, which is the locked end
in all six. The tt run took 10.4 minutes and the other two corners 24.3 minutes, one probe at a time. At tt
the error was 2.913% in the sign-off run on d0d6aa1, which compared the model with transistors started from
power-down and bracketed to 1%. The transistors' edges lie within the 40 MHz brackets of ``make edges``
(doc/runs/edges.rst), which starts from power-down. The model now reaches 1.5 to 2.2% further down than the
transistors and 1.5 to 2.0% further up, so its 0 dBm range is about 4% too wide at every corner. Against the
same settled brackets the model of d0d6aa1 (edges from its sign-off run) was 2.5% low and 0.4% high at tt,
1.9% low and 2.4% high at ss_cold, and 2.4% low and 1.1% low at ff_hot, so its largest error was 2.4 to 2.5%
where this model's is 2.0 to 2.2%. The aim of 1.5% at tt is not met.

The table above comes from the netlists of 81db149, before the core was settled at release. On the present
design the sign-off run on 2e43958 (``signoff run signoff/khor.toml``, extracted core) gives edge_error_pct
2.04% at tt, which the stretch row model_agreement_aim prints against the 1.5% aim, and sens_4g8_dbm -16.62 dBm
at tt. Its modelfit bench gives model edges at 0 dBm of 3.958 to 5.755 GHz at the widest and 4.212 to 5.474 GHz
at ff_hot, and sens_4g8_dbm of -14.51 dBm at ff_hot, the closest to model_sens.

Circuit fault
-------------

tests/faults/vinj_feed_size.patch draws MPF0 in khor_bias 4 um wide where 40 um was meant, so the vinj replica
runs at a tenth of its current. Its [[fault]] entry vinj_feed_size_model expects model_band_low to fail. With
the model of this change it no longer does. ``signoff sim signoff/khor.toml modelfit --corner
ff_hot,tt`` and ``--corner ss_cold`` on a scratch copy of the tree at 2cb7d21 with the patch applied and
``make netlists layout model`` run gave:

.. list-table::
   :header-rows: 1

   * - Figure (fault applied)
     - tt
     - ss_cold
     - ff_hot
   * - vinj (V)
     - 0.632
     - 0.722
     - 0.537
   * - Trim code
     - 11
     - 10
     - 11
   * - Model edges at 0 dBm (GHz)
     - 4.1918 to 5.1054
     - 4.0099 to 5.0290
     - 4.4726 to 5.2923
   * - sens_4g8_dbm
     - -15.04
     - -14.16
     - -20.49

The slip still narrows the model's 0 dBm range by about 40% and moves both ends toward the band, but on those
netlists every model row was met at every corner, by about 0.6% at the closest: model_band_low read 4.4726 GHz
at ff_hot against 4.5, and model_band_high 5.029 GHz at ss_cold against 5.0. The model of d0d6aa1, with its
injection too strong, missed model_band_low at ff_hot (4.5636 GHz). The patch's other entry, on inj_overdrive,
runs on transistors and is not touched by this change.

On the present design, settled at release, the slip is caught again, though narrowly: in the sign-off run on
2e43958 model_band_low reads 4.5411 GHz at ff_hot with the patch, 0.9% past its limit. A second circuit fault
that moves the model, tests/faults/inbuf_coupling_size.patch (the input coupling MIMs of khor_inbuf drawn 3.5 um
square where 15.5 um was meant), leaves a clear margin: with it sens_4g8_dbm reads -7.83 to -1.86 dBm, against
model_sens's -10 dBm, at all three corners.

Sensitivity curve
-----------------

``make sensitivity`` (runs/sensitivity.tcl, recorded in doc/runs/sensitivity.rst) fits the model at tt,
ss_cold and ff_hot and bisects the least LO power that holds it in steady state at each 100 MHz step from 4.0 to
5.6 GHz, on 300 ns runs from a kicked tank. Beside it are transistor points from the same kind of start, a
settled khor_analog, and the least power that locks the whole circuit from en within 60 ns. On commit 2e43958
the model lies within 1.5 dB of the settled transistors at 4.8 and 5.0 GHz at every corner (-16.71 against
-17.74 dBm at tt and 4.8 GHz). At 4.5 GHz it lies 6.5 dB under them at ff_hot and 18.4 dB under them at tt,
because its free-running 2 f0 sits 1.5 to 1.8% under the transistors' (Open items), which puts 4.5 GHz near the
bottom of its notch, where the least power falls steeply.

Note that the model's input stage limits the gate swing to vlim (0.46 V at tt), so power above 0 dBm adds
little injection.

Open items
----------

- The model's lower edge lies 2.2% under the transistors' at tt, not under 1.5%. The injection device's
  terminals carry a common mode at twice the output frequency, which the model does not have, and holding it
  at avss in the transistors moves their lower edge 3.7% down. The common mode comes mostly from the tail's
  ripple through the coils' common mode and CI1, CI2. Modelling it needs the tail node and the coils' common
  mode as nodes of their own, each from a block simulation.
- The model's free-running 2 f0 lies 1.5 to 1.8% under the trim's. With the LO off and coil 1 free-running at
  0.3 V, the model's injection branch carries 215 fF and 4.71 mS of coil 1's admittance where the drawn branch
  carries 190 fF and 4.77 mS, since the channel equation gives 6.7 mS of small-signal conductance at vinj where
  the device has 5.9 mS with 50 mV across it. One equation does not fit both the small swing and the large
  swing within a few per cent.
- vinj_feed_size_model catches its fault by only 0.9% at ff_hot (Circuit fault).
- The pairs deliver about 0.4 mS more negative conductance at a 0.3 to 0.6 V swing at f0 than the DC sweep's
  tanh gives, so the model's free-running swing is lower than the core's (0.22 V against 0.31 V on coil 1 at
  tt). Why has not been found. The tail's capacitance, which a DC sweep cannot show, is one candidate. The
  0 dBm edges barely move with isat (30% more isat moves them by 0.1%).
- The transistor edges are known only to a bracket 0.25% of frequency wide. edge_error_pct is taken against
  the far end of each bracket, so it can read up to 0.25% high, never low.
- The edge search of the model bench has no tests of its own. tests/model.test covers the fits and the files.
  A search that walks outside 3.6 to 6.2 GHz stops the bench, and so does a model edge at its search bound.
- A fit can land on the bound of its grid without notice (fpole at 1e12 Hz where the gain is flat, and the
  simplex keeps slope above 5 mV, n between 0.8 and 3 and vk above 1 mV).
- The model bench stops before the transistor search if the model does not lock at 4.8 GHz even at +5 dBm,
  so the stretch row can take the agreement row's figure with it.
- The start-up noise of the trim and of every probe is sized from the tanknoise bench at tt and used at every
  corner. It only starts the oscillator. Its effect at the other corners has not been measured.
