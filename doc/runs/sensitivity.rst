Sensitivity, steady state and from en
=====================================

The least LO power that locks depends on how long the LO has to pull, so this record gives two figures. The
steady-state figure is the least power that holds the divider once it has settled, as in a PLL's prescaler that
stays locked. The from-en figure is the least power that locks the whole circuit within the wake_lock limit of
60 ns after en. Every figure below comes from commit 2dbe565 (as committed), after band trim at each corner, on
khor_analog with the core extracted and the other cells from their schematics. Lock is judged by the lock
measurement, which wants 100 output cycles inside 10 degrees after the lock time, so a run must hold the lock
for up to its last 44 ns.

This file was written by runs/sensitivity.tcl (``make sensitivity``) at 2026-12-21 11:01 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 40.5 CPU minutes and 29.9 minutes of wall time.

::

    signoff sim runs/sensitivity.toml sensitivity --corner tt -j 1
    signoff sim runs/sensitivity.toml sensitivity_settled sensitivity_wake --corner tt --at lo_ghz=4.8 -j 2
    signoff sim runs/sensitivity.toml sensitivity_doubled --corner tt --at lo_ghz=4.8 --at lo_dbm=-22.205 --at floor_dbm=-28.422 -j 1 --out build/signoff/sensitivity_doubled_tt

Steady state
------------

The curve comes from the Verilog-A model, fitted after trim at each corner from the block simulations of the
model bench. Its least power is bisected to 0.25 dB between -60 and 5 dBm at each 100 MHz step, on a 300 ns run
from a kicked tank. The transistor points start settled: every control on from the operating point, and both
coils kicked as in the trim, so the bias, the injection device and the tank are at their operating point when
the LO starts. Each point is bisected to 1 dB between a floor 6 dB under the model's figure at the same LO
frequency and 0 dBm, on a run of 300 ns.

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - model, tt (dBm)
   * - 4.0
     - no lock
   * - 4.1
     - -2.24
   * - 4.2
     - -8.20
   * - 4.3
     - -12.27
   * - 4.4
     - -16.45
   * - 4.5
     - -21.66
   * - 4.6
     - -31.82
   * - 4.7
     - -31.69
   * - 4.8
     - -22.42
   * - 4.9
     - -18.11
   * - 5.0
     - -15.19
   * - 5.1
     - -12.77
   * - 5.2
     - -10.74
   * - 5.3
     - -8.96
   * - 5.4
     - -7.06
   * - 5.5
     - -5.03
   * - 5.6
     - -2.11

Model and transistors at the same points:

.. list-table::
   :header-rows: 1

   * - Corner
     - LO (GHz)
     - model (dBm)
     - search floor (dBm)
     - transistors, settled (dBm)
     - transistors less model (dB)
   * - tt
     - 4.8
     - -22.42
     - -28.42
     - -21.32
     - 1.11

No settled search stopped at its floor or at its top.

Near the least power the lock time grows about as 10^(-P/20), so lock takes longest where the figure is lowest.
At each corner's lowest point the model's search is repeated on a run twice as long, and the transistors' last
power that did not lock is run again twice as long. The figure stands where the longer run changes nothing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kind
     - LO (GHz)
     - 300 ns run (dBm)
     - 600 ns run (dBm)
     - Result
   * - tt
     - model
     - 4.6
     - -31.82
     - -31.82
     - no change
   * - tt
     - transistors
     - 4.8
     - -21.32
     - -21.32
     - no change, -22.20 dBm still does not lock

From en
-------

The whole circuit runs from en with the sequencer in Icarus through d_cosim, en rising 0.1 ns after a clk rising
edge, which is the synchroniser's slowest case. A power passes when the output is locked and the lock time after
en is at most 60 ns. Each point is bisected to 1 dB between -40 and 0 dBm, on a run of 115 ns. The lock time is
that of the least power that passed.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO (GHz)
     - search floor (dBm)
     - from en (dBm)
     - lock after en at that power (ns)
     - settled, for comparison (dBm)
     - from en less settled (dB)
   * - tt
     - 4.8
     - -40.00
     - -21.25
     - 57.77
     - -21.32
     - 0.07

No from-en search stopped at its floor or at its top.

Plot
----

Each corner has one colour. The lines are the model's steady-state curves, the filled circles the settled
transistor points and the open squares the from-en points. A point that stopped at a bound of its search is left
out of the plot.

.. image:: ../sensitivity.png

Figures
-------

sensitivity bench:

.. list-table::
   :header-rows: 1

   * - Case
     - trim_code
     - dbm_4g1
     - dbm_4g2
     - dbm_4g3
     - dbm_4g4
     - dbm_4g5
     - dbm_4g6
     - dbm_4g7
     - dbm_4g8
     - dbm_4g9
     - dbm_5g0
     - dbm_5g1
     - dbm_5g2
     - dbm_5g3
     - dbm_5g4
     - dbm_5g5
     - dbm_5g6
     - floor_dbm
     - top_dbm
     - step_db
     - run_ns
     - lowest_ghz
     - doubled_dbm
     - cpu_min
   * - tt
     - 1
     - -2.2363
     - -8.2031
     - -12.266
     - -16.455
     - -21.66
     - -31.816
     - -31.689
     - -22.422
     - -18.105
     - -15.185
     - -12.773
     - -10.742
     - -8.9648
     - -7.0606
     - -5.0293
     - -2.1094
     - -60
     - 5
     - 0.25
     - 300
     - 4.6
     - -31.816
     - 8.7287

sensitivity_settled bench:

.. list-table::
   :header-rows: 1

   * - Case
     - trim_code
     - model_dbm
     - floor_dbm
     - top_dbm
     - step_db
     - dbm
     - below_dbm
     - run_ns
     - difference_db
     - cpu_min
   * - tt lo_ghz=4.8
     - 1
     - -22.422
     - -28.422
     - 0
     - 1
     - -21.316
     - -22.205
     - 300
     - 1.1055
     - 16.269

sensitivity_wake bench:

.. list-table::
   :header-rows: 1

   * - Case
     - trim_code
     - floor_dbm
     - top_dbm
     - step_db
     - dbm
     - below_dbm
     - run_ns
     - limit_ns
     - lock_ns
     - cpu_min
   * - tt lo_ghz=4.8
     - 1
     - -40
     - 0
     - 1
     - -21.25
     - -21.875
     - 115
     - 60
     - 57.77
     - 10.592

sensitivity_doubled bench:

.. list-table::
   :header-rows: 1

   * - Case
     - trim_code
     - run_ns
     - below_locks
     - cpu_min
   * - tt floor_dbm=-28.422 lo_dbm=-22.205 lo_ghz=4.8
     - 1
     - 600
     - 0
     - 4.5565

Rows
----

signoff judged no row in these runs.
