Design review
=============

The plan was read against the specification alone, by reviewers who had no part in it, in four passes: ordinary
operation, limits and mode changes, the budgets, and one pass across all three. A second reading of the revised
plan added S1 to S3. The first cut as built was then read against the specification, the plan and the netlists
and checked with short runs, which added T1 to T6. A fourth reading covered three later changes, the sequencer's
chain of flops with its bench and flow, the merged extraction of the drawn core and the coil capacitance at the
kit's cap corners, and added U1 to U7. A fifth reading covered the Verilog-A model, its fit and its benches,
with model runs only, and added V1 to V8. A sixth reading covered the signed-off design and added W1 to W5. A
seventh reading covered the wider-lock design, with a fresh clone's CI run and runs at further conditions, and
added X1 to X6, and a reading of the plan for the fix of X2 added X7 to X10. Each finding below was worked as a
concrete case, and the plan carries its fix. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 34 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - At ss_cold the tank sits near 0.95 V. An injection nfet with its drain and source there needs a gate
       near 1.84 V, above the 1.71 V supply, so injection stops and the lock rows fail at ss_cold.
     - Drain and source are AC-coupled to coil 1 and returned to avss through res_high_po, so vinj is one
       V_GS from a single-device replica. The pairs hold the tank at or below 0.85 V at ss_cold.
     - The project's own row inj_overdrive (injop bench, an operating point of the whole circuit, at least
       100 mV at every corner; 141 mV at ss_cold); lock_sens and lock_band at ss_cold.
   * - R2
     - blocker
     - Shorting the filter resistors adds no current. iref alone slews vbn in about 16 ns at ss_cold, and
       core_en then dumps 1.9 pC from the tail gate onto vbp, so the tail is still off when fast_charge ends.
     - Boost legs of about ten times the diode current drive vbn and vbp while fast_charge is high. The tail
       gate stays on vbp and core_en closes a series switch.
     - bias_start at every corner; wake_lock.
   * - R3
     - blocker
     - With iref parked on avss in power-down, a bench source fed from avdd draws 50 uA, five times the
       power-down limit, and a source on its own rail would hide it.
     - Every bench feeds iref from a pfet source on avdd. In power-down a pfet pulls iref to avdd, leaving
       that source no headroom.
     - powerdown at every corner, with that source.
   * - R4
     - major
     - ready at cycle 9 came exactly at the planned worst start-and-lock time. A short low pulse on en after
       ready cleared only the outputs, so ready came back with the tank dead.
     - en low clears every flop of the sequencer, the synchroniser and the outputs included. ready comes at
       cycle 11, 60 to 65 ns after en.
     - wake_ready; logic_bench, whose cases include a short pulse on en, en falling at each cycle and a
       stopped clock, and the logic fault (the chain on a synchronous clear).
   * - R5
     - major
     - A 20-cycle judgement read a 1 MHz beat, and an input 1 to 2% outside the lock range, as locked on 44 to
       68% of run ends.
     - The phase must stay within 10 degrees of its final value from the lock time to the end of a record of
       at least 100 output cycles, and its fitted slope over the last 50 cycles must be under 0.1 degrees
       per ns.
     - tests/lock.test: a 1 MHz beat and an Adler slip one per cent outside the edge, ending where it slips
       slowest, both read unlocked.
   * - R6
     - major
     - A 15% range at 0 dBm leaves +-2.4% at -10 dBm, less than the 2.85% that a trim residue can leave at
       4.8 GHz.
     - The injection is sized for +-3% at -10 dBm at every corner, at least 19% at 0 dBm.
     - lock_sens at every corner; the edges bench at typical.
   * - R7
     - major
     - divide ran on band 00. At ff_hot the MIM is 11% low, so 4.8 GHz lies 8% below 2 f0.
     - divide uses band 01, the documented default.
     - divide at every corner.
   * - R8
     - major
     - The DC-coupled output stage put 0.2 to 0.5 pF on coil 2, most of it switched by out_en, moving 2 f0
       by 5 to 12% and the trim with it.
     - A tailed common-source pair with AC-coupled gates biased from vob, its tail switched by out_en, and a
       fixed MIM on coil 1 to match. Trim runs with out_en high.
     - swing at every corner; the trim in the lock bench; startup prints the shift of 2 f0 with out_en.
   * - R9
     - minor
     - The lock bench's runs and the drawn core's own configuration were left out of the CPU budget.
     - One run for each LO case, spread over the cores.
     - The wall time that .ci/run prints.
   * - S1
     - major
     - lock_band and lock_sens bind on the extracted core, but the plan judged them only with schematic leaf
       cells. A layout that detunes coil 1 or weakens the injection would pass.
     - khor_core has its layout key in signoff/khor.toml, so every bench of the whole circuit simulates the
       core extracted from its layout.
     - lock_band and lock_sens at every corner in the sign-off run, on the extracted core; the edges,
       crossings and mismatch records in doc/runs, on the same netlist.
   * - S2
     - major
     - The LO pins' DC level was undefined. A ground-referenced 50 Ohm source would pull vcmi down, and series
       capacitors added by a user would have to be charged from vcmi at each enable.
     - khor_inbuf has its own cap_mim_m3_1 coupling capacitors and a floating termination with a MIM to avss
       at its centre tap, and biases the pair's gates from vcmi through res_high_po. The pins carry no DC
       current and accept any DC level from 0 V to avdd. Every bench drives them from a ground-referenced
       source.
     - The project's own row lo_dc (lodc bench: the pins held at 0 V and at avdd draw no DC current);
       wake_lock and lock_sens, whose LO source is ground-referenced.
   * - S3
     - major
     - With en tied high the sequencer is never reset at power-up and may start with ready high and the bias
       off.
     - en must be held low until avdd and dvdd are valid. The port table in README.md says so.
     - The reset bench (benches/logic.tcl) runs power-up with en high and prints what the outputs do, on
       lines marked as not gating. Each output stays unknown until its stage of the chain fills, and en
       falling clears them all.
   * - T1
     - major
     - khor_xfmr gives each coil end 20 fF to substrate. A 6 nH metal5 coil with Q = 10 at 2.4 GHz needs about
       4 turns of 14.5 um track, 420 um across, and the kit's area and fringe capacitance put it at 0.6 to
       0.9 pF to substrate, which acts as 100 to 155 fF at each end in the wanted mode. With 130 fF per end at
       ss_cold, band 00 falls from 4.80 to 4.51 GHz and the trim has no code left. 4.8 GHz at -10 dBm and
       5.0 GHz at 0 dBm still locked, but the lock time grew from 34 to 44 ns.
     - khor_xfmr takes its capacitance from a stated interleaved geometry (4 turns a coil, 16 um track, 2 um
       spacing, 440 um across): 0.85 pF to substrate a coil and 0.52 pF between the coils, lumped at the
       ends, the taps and between the coils (khor_xfmr note). CT1 and CT2 went from 10.5 to 8.15 um square,
       which puts one code within 0.9% of the 4.70 GHz trim target at each corner on the schematic and
       within 0.9% on the extracted core.
     - The lock bench at every corner on the extracted core; the edges bench at tt, ss_cold and ff_hot
       (``make edges``, outside CI, recorded in doc/runs/edges.rst).
   * - T2
     - major
     - The output common mode is avdd less half the output tail current times R_L. R_L (res_high_po_2p85,
       L = 2.7 um) runs from 371 Ohm (res low, -40 C) to 545 Ohm (res high, 85 C) while the tail follows
       iref, so the common mode is 1.50 V at ff_hot and 1.21 V at ss_cold, and 1.55 V and 1.16 V at the two
       crossings of passives against transistors, outside the 1.2 to 1.5 V of the port table.
     - The output tail copies a res_high_po reference leg in khor_bias (net vbr, a new input of khor_core),
       so it scales as 1 / R_L of its loads. The vob replica is fed from the same leg.
     - The project's own row out_cm (lock bench, out_cm_v, 1.2 to 1.5 V at every corner); the lock case of
       the crossing runs (``make crossings``, outside CI, recorded in doc/runs/crossings.rst).
   * - T3
     - major
     - In power-down the input pair's tail is off, its drains sit at avdd and vcmi is pulled to avss. A 0 dBm
       LO still reaches the gates through the coupling MIMs, so the pair's V_DG peaks at 2.01 V at tt and
       2.08 V at ff_hot, above the 1.95 V that 1.8 V devices allow, in every sleep period while the shared
       LO runs.
     - In power-down MPPU17 (pfet 2/0.35) pulls vcmi to avdd. The tail is off, so the pull-up draws no
       current.
     - The project's own row inpair_vdg (powerdown bench, inpair_vdg_v at most 1.95 V at every corner).
       vcmi now takes 30 to 37 ns to settle after bias_en (biasstart prints vcmi_settle_ns), with lock and
       ready still met.
   * - T4
     - minor
     - The lock measurement folds both lock phases together, so an output whose phase jumps by 180 output
       degrees after the lock time, and stays there, reads locked.
     - Every output period after the lock time must last two LO periods within 20 output degrees
       (period_tolerance_deg in tcl/khor_lock), which two edges inside the band can only exceed when the
       phase has folded.
     - tests/lock.test: a 180-degree jump after the lock time reads unlocked, on a crest (a period of one LO
       period) and just after a zero crossing (three). A jump in a trough adds an edge outside the band,
       which becomes the lock time. A jump before the lock time, and a lock that enters the band in one
       40-degree step, read locked.
   * - T5
     - minor
     - With the LO absent, ready still rises 62.9 ns after en while the core free-runs at 2.40 GHz, yet the
       port table said that ready means the output is locked.
     - ready is documented as a fixed count of 11 clock cycles after the synchronised en, not a lock
       detector, timed to follow lock wherever the divider locks: across the band at 0 dBm, and at 4.8 GHz at
       -10 dBm, at every corner. At ff_hot, 5.0 GHz needs -8.8 dBm from en, and at -10 dBm the divider does
       not lock there while ready still rises.
     - The port table in README.md, the khor_seq note and the datasheet (doc/datasheet.rst, section
       ready).
   * - T6
     - major
     - At 0 dBm after trim the lock edges are 4.469 to 5.388 GHz at tt, 4.422 to 5.414 GHz at ss_cold and
       4.445 to 5.175 GHz at ff_hot (edges bench, schematic), from -7.3% to +11.8% of the trimmed 2 f0 at tt.
       The trim aims 2 f0 at 4.75 GHz, so the 4.5 GHz end keeps only 0.7% at tt, 1.7% at ss_cold and 1.2% at
       ff_hot, while the 5.0 GHz end keeps 3.5 to 8%. Capacitance added by extraction or by T1 without a
       matching recentre, or any loss of injection, breaks lock_band at 4.5 GHz first.
     - The trim aims 2 f0 at 4.70 GHz, under the band centre, where 4.5 and 5.0 GHz at 0 dBm and 4.8 GHz at
       -10 dBm all keep margin on one code, and the band places a code near it at every corner.
     - The edges bench at tt, ss_cold and ff_hot (``make edges``, outside CI, recorded in
       doc/runs/edges.rst), which prints the margin left at each band end (lower_margin_pct,
       upper_margin_pct).
   * - U1
     - major
     - With the clock port misnamed in flow/khor_seq.sdc, OpenSTA only warns, times the en path alone and
       reports hold as INF. The flow bench printed setup 2.19 ns, hold INF and 0 violations and exited 0, so
       flow_setup and flow_violations read met. Slew, capacitance and fanout violators were printed and never
       counted.
     - The bench fails on any STA warning, on any finding of check_setup (unconstrained endpoints, unclocked
       flops, loops), on a slack that is not a finite number, and counts slew, capacitance and fanout
       violators into violations.
     - flow_setup, flow_hold and flow_violations (flow bench).
   * - U2
     - minor
     - fast_charge samples synchroniser stage 0 through one gate, beside stage 1, which takes about 0.2 ns
       from stage 0's time to resolve (slack 3.97 against 4.15 ns at ss_n40C_1v76).
     - Kept. The failure rate of a 5 ns synchroniser stays negligible. The khor_seq note gives the figures.
     - The khor_seq note.
   * - U3
     - minor
     - A low pulse on en shorter than the reset pin's minimum width (dfrtp_1: 0.18 ns at tt, 1.39 ns at the
       slowest Liberty), behind the delay buffer that the flow puts on en, can clear some flops and not others,
       leaving ready high with core_en low.
     - en must stay low for at least one clock period (5 ns), in the port table, the khor_seq note and the
       datasheet.
     - The port table. The RTL bench can't show pulse widths.
   * - U4
     - minor
     - The khor_seq note said en falls after edges 0 to 14 in the bench, where it falls after edges 1 to 15,
       and S3 still called the power-up case not built.
     - Both texts corrected.
     - This table and the khor_seq note.
   * - U5
     - minor
     - The merged extraction gives each merged device one finger's junction areas times m: 13% less junction
       perimeter on inj_s and 5% less on ct than the unmerged extraction, and up to 1.3 fF a pair of wiring
       capacitance moved. core_alone at tt moved 0.24 mV and 0.02% in 2 f0.
     - Kept, since the effect is far below every margin. The khor_core note gives the differences.
     - drawn_start (signoff/khor_core.toml) and every row of signoff/khor.toml run on the merged netlist; the
       khor_core note records the comparison.
   * - U6
     - minor
     - khor_xfmr reads the cap corner from sw_fox_cap, which the kit's process Monte Carlo scatters, so about
       3.5% of such samples would jump to a whole cap corner.
     - No run uses process Monte Carlo, and the khor_xfmr note says the model does not support it.
     - The khor_xfmr note.
   * - U7
     - minor
     - The datasheet and the khor_core note still called the coil capacitance nominal at every corner, and the
       README's figures came from a run before these changes.
     - Documents corrected, and the README's figures taken from the final sign-off run.
     - README, Results.
   * - V1
     - major
     - The model bench took each transistor edge at the middle of a bracket 1% wide. Replaying its search
       against a step edge at 5.1380 GHz with the model at 5.2929 GHz read 2.564% where the true error is
       3.015%, so model_agreement could pass a model that misses it.
     - edge_error_pct is taken against the far end of each bracket, so it bounds the error from above.
     - model_agreement (model bench).
   * - V2
     - major
     - The sensitivity record and the model note's corner figures came from fits before the merged extraction
       and the coil capacitance corners. Refitted, ss_cold at 4.8 GHz needs -18.03 dBm where the record said
       -26.46.
     - ``make sensitivity`` and the modelfit runs repeated on the current design, and the note rewritten from
       them.
     - doc/runs/sensitivity.rst, the khor_model note.
   * - V3
     - minor
     - c1 and g1 are fitted with the measured injection branch taken off, while the model puts back F'(vinj) in
       series with cc, which differs by 0.30 mS and 29 fF at tt.
     - Kept. Putting back the measured branch moved the edges by 0.27% and the sensitivity by 0.35 dB, and
       the khor_model note lists it.
     - The khor_model note, open items.
   * - V4
     - minor
     - A model edge search that ends at its 4.0 or 5.6 GHz bound, and a transistor bracket that walks without
       limit, give figures or run to the time-out with no message.
     - Both stop the bench with a reason.
     - model and modelfit benches.
   * - V5
     - minor
     - A fit can land on its grid bound without notice (slope at 0.12 V, fpole at 1e12 Hz).
     - Kept. The fitted values at every corner lie inside their grids, and the note says so.
     - The khor_model note, open items.
   * - V6
     - minor
     - A misspelt name on the model card is only a warning in ngspice, so the Verilog-A default would stand in,
       and a record cut short reads as not locked.
     - The benches stop on "unrecognized parameter" and on a record that ends short of its stop time.
     - Every command bench (benches/khor_bench.tcl).
   * - V7
     - minor
     - The model bench's edge search has no tests of its own, and the bench stops before the agreement figure
       if the model does not lock at 4.8 GHz even at +5 dBm.
     - Kept, and listed in the khor_model note.
     - None.
   * - V8
     - minor
     - The start-up noise of the trims and probes is sized at tt and used at every corner.
     - Kept. It only starts the oscillator, and the note says that its effect at the other corners has not been
       measured.
     - None.
   * - W1
     - major
     - The core's tail path carries the whole core current, about 4 mA, through metal2 drops of at most 0.5 um
       and a single via2 cut at each level, about eight times the kit's electromigration limit at a 90 C
       junction. Each pair unit's drops carry about 0.5 mA through one via2 cut. Nothing checked current
       density.
     - Every DC path of the drawn core is sized from its design current with a margin of 1.5: metal width by the
       kit's mA/um and via arrays by its mA per cut (khor_core note, current density).
     - The project's own row current_density in signoff/khor_core.toml (density bench: the worst ratio of a
       path's DC current, from the extracted core at each corner, to its allowed current, from the widths and
       cuts measured in the layout), and the planted layout fault tests/faults/tail_drop_single_cut.patch,
       which it catches.
   * - W2
     - major
     - At ff_hot the 0 dBm lock range was 15.7% (4.422 to 5.175 GHz), leaving 1.7% below 4.5 GHz, under the
       plan's 2%. The stretch row lock_range was missed at 19.4% with no recorded attempt at it.
     - Three attempts, one lever each (core current, injection strength, tank capacitance), recorded with their
       loss budgets, then the combination carried into the design and redrawn: 8.2 nH coils with CT1 and CT2 at
       3.2 um, a 3 mA core tail, and MI at 28 um on a vinj replica of 33 uA/um.
     - ``make lockrange`` (doc/runs/lockrange.rst); the edges bench at tt, ss_cold and ff_hot (``make edges``,
       doc/runs/edges.rst), with the margin at each band end; lock_range at tt in the sign-off run.
   * - W3
     - minor
     - After trim, -10 dBm locked only the middle of the band. The transistor points at tt needed -10.6 dBm at
       4.5 GHz and -8.1 dBm at 5.0 GHz, while the datasheet's features read as if -10 dBm held across the band.
     - The datasheet gives the least LO power at each band end and at 4.8 GHz at every corner, from transistor
       runs.
     - The transistor points of ``make sensitivity`` at tt, ss_cold and ff_hot (doc/runs/sensitivity.rst).
   * - W4
     - minor
     - No antenna check ran on any drawn cell, and the coil ports will meet long metal5 at the macro's top level.
     - An antenna check of the project's own, Magic's antennacheck with the kit's rules, on every drawn cell and
       the top level, with a planted case. It comes with the top level.
     - Not covered yet. signoff/pending lists it under a reason that starts with 'tool:', since signoff runs no
       antenna check on drawn cells.
   * - W5
     - major
     - With the pairs off at tt, coil 1's impedance peaked at 196 Ohm with MI at its vinj bias and at 1187 Ohm
       with its gate grounded. The injection branch acted as roughly 200 Ohm and 0.19 pF across coil 1, so the
       device meant to inject mostly loaded the tank.
     - The loss bench measures each part's share of the tank's loss, and the levers of W2 were chosen from it.
       The branch still takes most of the loss, since its conductance swing and its static loading both follow
       MI's width. A larger coil cuts the capacitance instead, which the range follows.
     - The loss bench (benches/loss.sp, run through runs/lockrange.toml) in every entry of ``make lockrange``.

   * - X1
     - major
     - The sensitivity record compared unlike experiments: transistor points from 90 ns runs from power-down
       against a model curve from a settled tank. At ss_cold and 4.5 GHz the transistors read -18.75 dBm in 90 ns
       but locked at -30 dBm in 300 ns, and several points sat on their -20 dBm search floor.
     - Two named figures: the least power in steady state (the model's curve, with transistor points from a
       settled start and a run length shown sufficient by doubling it) and the least power from en within the
       wake-up limit (transistor points of the whole circuit).
     - ``make sensitivity`` on 2e43958 (doc/runs/sensitivity.rst, doc/sensitivity.png) and the datasheet's
       sensitivity section. The two figures now agree within 0.4 dB at every point. At ss_cold and 4.5 GHz,
       0.3% from the trimmed 2 f0, both searches still stopped at their floors, which signoff/pending lists.
   * - X2
     - major
     - After core_en the free-running 2 f0 started about 13% high and settled within 0.5% only 40 to 50 ns later,
       so at -10 dBm the lock waited for the drift (41.9 to 43.6 ns after en, against 23 to 28 ns at 0 dBm).
     - MI is at its operating point from the release on: vinj comes straight from its replica, RG1 and RG2 are
       0.9 kOhm, RI1 and RI2 1.1 kOhm, and the tap clamps MTC1 and MTC2 hold MI's taps at avss until fast_charge
       falls (khor_core note, settled at release).
     - The project's own rows release_drift (at most 1%, release bench, every corner, 0.12% at the worst in the
       sign-off run on 2e43958) and release_drift_aim (stretch, 0.4%), and the planted circuit fault
       tests/faults/vinj_filter.patch, which release_drift catches.
   * - X3
     - minor
     - model_agreement read 2.913% against its 3% limit, the model's lower edge 2.9% below the transistors' at
       tt.
     - The low-side error was traced by forcing coil 1 at its locked swing and swapping parts between the model
       and the transistors: the channel had been fitted with 5 mV across it, where coil 1 puts 0.55 V. It is
       now fitted under that swing, and the transistors' edges are probed from the same settled start as the
       model's. The 1.5% aim is not met: the error is 2.04% at tt, and what is left is a common mode on MI's
       terminals that the model lacks (khor_model note).
     - model_agreement in CI; the stretch row model_agreement_aim (1.5%), listed in signoff/pending while it is
       missed; the model's edges at ss_cold and ff_hot in the khor_model note.
   * - X4
     - minor
     - Duty over the 20 mismatch samples at tt had a mean of 50.23%, and CM1 and CM2 were still the hand
       estimate made for an earlier output stage.
     - CM1 and CM2 are sized from the output stage's load on c2p and c2n as the tankload bench measures it on
       the extracted core (41.3 and 41.9 fF at tt), now 4.3 um. With no mismatch the duty reads 50.09% at tt on
       the extracted core and 49.96% on the schematic, so the systematic offset comes from the layout. The
       output tracks' uneven coupling was one part of it and was fixed. The rest, about 0.08%, is not traced
       (khor_core note).
     - The tankload bench, called by name; the duty row at tt (mean 50.10% in the sign-off run on 2e43958).
   * - X5
     - minor
     - The pending row for the antenna check did not start its reason with 'tool:', though signoff leaves
       antennas out of its drawn checks by design.
     - The reason starts with 'tool:'.
     - signoff/pending as CI prints it.
   * - X6
     - minor
     - The start-up noise (1.9 uA held 50 ps) was typed into five decks and the bench library, from the tanknoise
       bench on the 6 nH design.
     - The figure is typed once, in benches/parts.spice, which every deck and the bench library include, with the
       run that made it.
     - The comment beside noise_sigma in benches/parts.spice.
   * - X7
     - major
     - MI was off for about 20 ns after the release: the release kicked its gate and taps, and vinj was 0.49 V
       against 0.842 V settled at ss_cold, since fast_charge boosted vbn and vbp but not vinj. At out_en MI's
       gate-to-tap voltage was 0.549 V against a threshold near 0.725 V.
     - vinj, inj_g and the taps were probed and the fix reached khor_bias (X2). biasstart judges vinj too.
     - biasstart (vinj within 2% inside bias_start's 20 ns); release_overdrive.
   * - X8
     - major
     - A drift judged at out_en did not protect the quadrature variant, which releases its second core one
       sequencer cycle after the first. Two cores on the old drift would slip about 104 output degrees by 30 ns.
     - The drift is judged one sequencer cycle after core_en, at most 1% with 0.4% as the aim, with MI's
       gate-to-tap overdrive at least 100 mV there.
     - release_drift, release_drift_aim and release_overdrive at every corner.
   * - X9
     - major
     - out_en alone moves 2 f0 by about 0.55%, and the trim's figure for code 01 sat 0.35% under the settled
       value, so a drift judged against the trim would be off by most of its limit. The drift row also timed no
       lock.
     - The ten cycles from the chosen instant are judged against the last 40 cycles of the same run, which lasts
       85 ns past core_en, and the out_en step is printed apart (outen_step_pct). wake_lock and wake_ready are
       also judged on the 4.8 GHz, -10 dBm case.
     - The release bench; the project's own rows wake_lock_sens and wake_ready_sens in the lock bench.
   * - X10
     - major
     - Near the sensitivity floor the lock time grows as about 10^(-P/20), so a run length shown sufficient near
       -20 dBm proves nothing at -30 to -36 dBm. The benches raised en 2.5 ns before a clk edge, which is not the
       synchroniser's slowest case.
     - The run is doubled at each corner's lowest point, with the search floor 6 dB under the model there. The
       whole-circuit benches raise en 0.1 ns after a clk rising edge.
     - ``make sensitivity``; wake_lock and wake_ready in every sign-off run.

The first review also noted that k = 0.6 places the odd mode of the transformer near the LO frequency. Symmetric
injection couples 2f only in common mode, and the odd mode's parallel resistance is about a quarter of the wanted
mode's, so the odd mode stays quiet as long as the injection and layout stay symmetric. The design has since
moved to k = 0.75 with 6 nH coils and a 4 mA core tail (khor_xfmr and khor_core notes). The review of the first
cut as built covers that move. It found the mode structure sound, with the odd mode near 6.6 GHz and about
twice the loss of the wanted mode, and its faults between the parts are T1 to T6. With the capacitance between
the coils that T1 added, an AC run of the transformer model with ideal capacitors (design-time, khor_xfmr note)
puts the odd mode at 5.68 GHz, still above the 5.0 GHz top of the LO band. Off pfets with
L = 0.15 um leak about 36 nA/um at ff_hot, so pfets that are off in power-down use L of 0.35 um or more.
