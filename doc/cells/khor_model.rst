khor_model
==========

The model (model/khor_ilfd.va) is a Verilog-A description of the divider from the LO pins to the two coils,
built from the circuit elements of the locking-range analysis in *Research on Millimeter-Wave Frequency
Dividers and Phase Shifters*, section 2.3.3.1: two coupled tanks, a negative conductance for each pair and an
injection device that mixes the LO with the coil-1 voltage. OpenVAF compiles it (``make model``, which ``make
all`` runs) to build/model/khor_ilfd.osdi, which our decks load with ``pre_osdi``. It uses continuous
constructs only. A 90 ns lock run of the model takes about half a second, against about 3 CPU minutes for the
same run of the transistors with the extracted core, so we use it for the sweeps that are too long to run on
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

The small-signal tank gives a free-running 2 f0 a few per cent below the one the trim measures on the
transistors, because the devices' capacitance is lower at full swing. The fit therefore scales c1 and c2 by one
factor until the model's own free-running 2 f0, timed like the trim's, equals the trim's 2 f0 at the chosen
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
one 1% outside each model edge and runs three probes at once. A bracket that holds no transition is moved by
its own width. Each edge is then bisected until its bracket is at most 1% of the model edge wide, and the edge
is taken at the middle, so it is known to 0.5%. edge_error_pct is the larger of the two edges' errors, in per
cent of the transistor edge.

The model's own rows
~~~~~~~~~~~~~~~~~~~~

The model must lock at 4.8 GHz with -10 dBm at every corner, as the transistors must (lock_sens), and its
0 dBm lock range must hold 4.5 to 5.0 GHz at every corner, as lock_band asks of the transistors. These three
rows are the project's own and come from modelfit, which costs a trim and about a minute more at each corner.

The circuit fault tests/faults/vinj_feed_size.patch draws MPF0 in khor_bias, the mirror that feeds the vinj
replica, 4 um wide where 40 um was meant. Its two [[fault]] entries catch it in the injop bench (inj_overdrive)
and in the model fitted from the patched bias (model_band_high). The same slip does not move model_sens the
wrong way, since the trim recentres 2 f0 and a lower vinj loads the tank less (doc/failures.rst).
