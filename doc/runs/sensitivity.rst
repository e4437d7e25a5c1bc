Sensitivity, steady state and from en
=====================================

The least LO power that locks depends on how long the LO has to pull, so this record gives two figures. The
steady-state figure is the least power that holds the divider once it has settled, as in a PLL's prescaler that
stays locked. The from-en figure is the least power that locks the whole circuit within the wake_lock limit of
60 ns after en. Every figure below comes from commit 2e43958 (as committed), after band trim at each corner, on
khor_analog with the core extracted and the other cells from their schematics. Lock is judged by the lock
measurement, which wants 100 output cycles inside 10 degrees after the lock time, so a run must hold the lock
for up to its last 44 ns.

This file was written by runs/sensitivity.tcl (``make sensitivity``) at 2026-12-21 14:17 UTC from what signoff
printed, with these commands. The views simulated, in signoff's words: Schematic of khor_band, khor_bias,
khor_inbuf. The runs took 300.7 CPU minutes and 54.1 minutes of wall time.

::

    signoff sim runs/sensitivity.toml sensitivity --corner tt,ss_cold,ff_hot -j 3
    signoff sim runs/sensitivity.toml sensitivity_settled sensitivity_wake --corner tt,ss_cold,ff_hot --at lo_ghz=4.5,4.8,5.0 -j 8
    signoff sim runs/sensitivity.toml sensitivity_doubled --corner tt --at lo_ghz=4.5 --at lo_dbm=-22.253 --at floor_dbm=-45.941 -j 1 --out build/signoff/sensitivity_doubled_tt
    signoff sim runs/sensitivity.toml sensitivity_doubled --corner ss_cold --at lo_ghz=4.8 --at lo_dbm=-19.328 --at floor_dbm=-24.74 -j 1 --out build/signoff/sensitivity_doubled_ss_cold
    signoff sim runs/sensitivity.toml sensitivity_doubled --corner ff_hot --at lo_ghz=4.8 --at lo_dbm=-16.698 --at floor_dbm=-20.551 -j 1 --out build/signoff/sensitivity_doubled_ff_hot

Steady state
------------

The curve comes from the Verilog-A model, fitted after trim at each corner from the block simulations of the
model bench. Its least power is bisected to 0.25 dB between -60 and 5 dBm at each 100 MHz step, on a 300 ns run
from a kicked tank. The transistor points start settled: every control on from the operating point, and both
coils kicked as in the trim, so the bias, the injection device and the tank are at their operating point when
the LO starts. Each point is bisected to 1 dB between a floor 6 or 6.0002 dB under the model's figure at the
same LO frequency and 0 dBm, on a run of 300 ns.

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - model, tt (dBm)
     - model, ss_cold (dBm)
     - model, ff_hot (dBm)
   * - 4.0
     - no lock
     - -7.57
     - no lock
   * - 4.1
     - 0.18
     - -14.30
     - no lock
   * - 4.2
     - -10.23
     - -19.38
     - 1.95
   * - 4.3
     - -15.69
     - -25.47
     - -7.06
   * - 4.4
     - -22.30
     - -38.67
     - -12.90
   * - 4.5
     - -39.94
     - -32.45
     - -20.64
   * - 4.6
     - -26.74
     - -24.96
     - -38.16
   * - 4.7
     - -20.26
     - -21.28
     - -19.76
   * - 4.8
     - -16.71
     - -18.74
     - -14.55
   * - 4.9
     - -14.30
     - -16.71
     - -11.50
   * - 5.0
     - -12.27
     - -15.06
     - -9.22
   * - 5.1
     - -10.62
     - -13.54
     - -7.19
   * - 5.2
     - -8.96
     - -12.14
     - -5.28
   * - 5.3
     - -7.44
     - -10.74
     - -3.51
   * - 5.4
     - -5.92
     - -9.35
     - -1.60
   * - 5.5
     - -4.14
     - -7.70
     - 0.81
   * - 5.6
     - -1.98
     - -5.66
     - 4.62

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
     - 4.5
     - -39.94
     - -45.94
     - -21.54
     - 18.41
   * - tt
     - 4.8
     - -16.71
     - -22.71
     - -17.74
     - -1.03
   * - tt
     - 5.0
     - -12.27
     - -18.27
     - -11.99
     - 0.28
   * - ss_cold
     - 4.5
     - -32.45
     - -38.45
     - locks at the floor, -38.45
     -  
   * - ss_cold
     - 4.8
     - -18.74
     - -24.74
     - -18.55
     - 0.19
   * - ss_cold
     - 5.0
     - -15.06
     - -21.06
     - -13.82
     - 1.24
   * - ff_hot
     - 4.5
     - -20.64
     - -26.64
     - -14.15
     - 6.49
   * - ff_hot
     - 4.8
     - -14.55
     - -20.55
     - -16.05
     - -1.50
   * - ff_hot
     - 5.0
     - -9.22
     - -15.22
     - -8.56
     - 0.66

These points are not figures: the settled search stopped at a bound at ss_cold 4.5 GHz (locks at the floor,
-38.45 dBm).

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
     - 4.5
     - -39.94
     - -40.07
     - moved by -0.13 dB
   * - tt
     - transistors
     - 4.5
     - -21.54
     - -21.54
     - no change, -22.25 dBm still does not lock
   * - ss_cold
     - model
     - 4.4
     - -38.67
     - -38.80
     - moved by -0.13 dB
   * - ss_cold
     - transistors
     - 4.8
     - -18.55
     - -18.55
     - no change, -19.33 dBm still does not lock
   * - ff_hot
     - model
     - 4.6
     - -38.16
     - -38.04
     - moved by 0.12 dB
   * - ff_hot
     - transistors
     - 4.8
     - -16.05
     - -16.05
     - no change, -16.70 dBm still does not lock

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
     - 4.5
     - -40.00
     - -21.88
     - 41.59
     - -21.54
     - -0.34
   * - tt
     - 4.8
     - -40.00
     - -17.50
     - 25.69
     - -17.74
     - 0.24
   * - tt
     - 5.0
     - -40.00
     - -11.88
     - 25.36
     - -11.99
     - 0.11
   * - ss_cold
     - 4.5
     - -40.00
     - locks at the floor, -40.00
     -  
     - locks at the floor, -38.45
     -  
   * - ss_cold
     - 4.8
     - -40.00
     - -18.75
     - 25.70
     - -18.55
     - -0.20
   * - ss_cold
     - 5.0
     - -40.00
     - -13.75
     - 25.57
     - -13.82
     - 0.07
   * - ff_hot
     - 4.5
     - -40.00
     - -13.75
     - 25.60
     - -14.15
     - 0.40
   * - ff_hot
     - 4.8
     - -40.00
     - -16.25
     - 25.69
     - -16.05
     - -0.20
   * - ff_hot
     - 5.0
     - -40.00
     - -8.75
     - 25.56
     - -8.56
     - -0.19

These points are not figures: the from-en search stopped at a bound at ss_cold 4.5 GHz (locks at the floor,
-40.00 dBm).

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
     - dbm_4g0
   * - tt
     - 1
     - 0.17578
     - -10.234
     - -15.693
     - -22.295
     - -39.941
     - -26.738
     - -20.264
     - -16.709
     - -14.297
     - -12.266
     - -10.615
     - -8.9648
     - -7.4414
     - -5.918
     - -4.1406
     - -1.9824
     - -60
     - 5
     - 0.25
     - 300
     - 4.5
     - -40.068
     - 13.327
     - none
   * - ss_cold
     - 0
     - -14.297
     - -19.375
     - -25.469
     - -38.672
     - -32.451
     - -24.961
     - -21.279
     - -18.74
     - -16.709
     - -15.059
     - -13.535
     - -12.139
     - -10.742
     - -9.3457
     - -7.6953
     - -5.6641
     - -60
     - 5
     - 0.25
     - 300
     - 4.4
     - -38.799
     - 14.401
     - -7.5684
   * - ff_hot
     - 2
     - none
     - 1.9531
     - -7.0606
     - -12.9
     - -20.645
     - -38.164
     - -19.756
     - -14.551
     - -11.504
     - -9.2188
     - -7.1875
     - -5.2832
     - -3.5059
     - -1.6016
     - 0.81055
     - 4.6191
     - -60
     - 5
     - 0.25
     - 300
     - 4.6
     - -38.037
     - 12.498
     - none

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
     - locks_at_floor
   * - tt lo_ghz=4.5
     - 1
     - -39.941
     - -45.941
     - 0
     - 1
     - -21.535
     - -22.253
     - 300
     - 18.406
     - 22.981
     - none
   * - tt lo_ghz=4.8
     - 1
     - -16.709
     - -22.709
     - 0
     - 1
     - -17.741
     - -18.451
     - 300
     - -1.0324
     - 20.599
     - none
   * - tt lo_ghz=5.0
     - 1
     - -12.266
     - -18.266
     - 0
     - 1
     - -11.987
     - -12.558
     - 300
     - 0.27881
     - 20.555
     - none
   * - ss_cold lo_ghz=4.5
     - 0
     - -32.451
     - -38.451
     - 0
     - 1
     - none
     - none
     - 300
     - none
     - 6.8273
     - 1
   * - ss_cold lo_ghz=4.8
     - 0
     - -18.74
     - -24.74
     - 0
     - 1
     - -18.555
     - -19.328
     - 300
     - 0.18506
     - 21.352
     - none
   * - ss_cold lo_ghz=5.0
     - 0
     - -15.059
     - -21.059
     - 0
     - 1
     - -13.82
     - -14.478
     - 300
     - 1.2389
     - 20.909
     - none
   * - ff_hot lo_ghz=4.5
     - 2
     - -20.645
     - -26.645
     - 0
     - 1
     - -14.155
     - -14.988
     - 300
     - 6.4896
     - 21.342
     - none
   * - ff_hot lo_ghz=4.8
     - 2
     - -14.551
     - -20.551
     - 0
     - 1
     - -16.055
     - -16.698
     - 300
     - -1.5045
     - 20.448
     - none
   * - ff_hot lo_ghz=5.0
     - 2
     - -9.2188
     - -15.219
     - 0
     - 1
     - -8.5605
     - -9.5117
     - 300
     - 0.6582
     - 17.824
     - none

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
     - locks_at_floor
   * - tt lo_ghz=4.5
     - 1
     - -40
     - 0
     - 1
     - -21.875
     - -22.5
     - 115
     - 60
     - 41.59
     - 8.1972
     - none
   * - tt lo_ghz=4.8
     - 1
     - -40
     - 0
     - 1
     - -17.5
     - -18.125
     - 115
     - 60
     - 25.691
     - 8.7355
     - none
   * - tt lo_ghz=5.0
     - 1
     - -40
     - 0
     - 1
     - -11.875
     - -12.5
     - 115
     - 60
     - 25.362
     - 8.804
     - none
   * - ss_cold lo_ghz=4.5
     - 0
     - -40
     - 0
     - 1
     - none
     - none
     - 115
     - 60
     - none
     - 2.0863
     - 1
   * - ss_cold lo_ghz=4.8
     - 0
     - -40
     - 0
     - 1
     - -18.75
     - -19.375
     - 115
     - 60
     - 25.696
     - 8.589
     - none
   * - ss_cold lo_ghz=5.0
     - 0
     - -40
     - 0
     - 1
     - -13.75
     - -14.375
     - 115
     - 60
     - 25.569
     - 8.4343
     - none
   * - ff_hot lo_ghz=4.5
     - 2
     - -40
     - 0
     - 1
     - -13.75
     - -14.375
     - 115
     - 60
     - 25.598
     - 8.7915
     - none
   * - ff_hot lo_ghz=4.8
     - 2
     - -40
     - 0
     - 1
     - -16.25
     - -16.875
     - 115
     - 60
     - 25.692
     - 8.7302
     - none
   * - ff_hot lo_ghz=5.0
     - 2
     - -40
     - 0
     - 1
     - -8.75
     - -9.375
     - 115
     - 60
     - 25.558
     - 8.2542
     - none

sensitivity_doubled bench:

.. list-table::
   :header-rows: 1

   * - Case
     - trim_code
     - run_ns
     - below_locks
     - cpu_min
   * - tt floor_dbm=-45.941 lo_dbm=-22.253 lo_ghz=4.5
     - 1
     - 600
     - 0
     - 5.3522
   * - ss_cold floor_dbm=-24.74 lo_dbm=-19.328 lo_ghz=4.8
     - 0
     - 600
     - 0
     - 5.3898
   * - ff_hot floor_dbm=-20.551 lo_dbm=-16.698 lo_ghz=4.8
     - 2
     - 600
     - 0
     - 5.3577

Rows
----

signoff judged no row in these runs.
