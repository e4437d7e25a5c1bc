Design failures
===============

Each failure met while designing, with its cause and the fix. Figures are from the schematic unless a note says
otherwise.

Core tail current 27% low
   The bias replicas used 1 um fingers and the core tail 10 um fingers. On the kit's models the narrow-width
   effect moves V_GS by 30 to 50 mV between the two. Every replica now has the finger width of the device it
   biases.

Core enable switch dropped 0.84 V
   The series pfet that core_en closes was 60 um wide at L = 0.35 um. It is now 360 um wide and drops under
   0.1 V.

Injection device killed the swing
   A 10 um lvt injection device biased on loaded coil 1 until the tank swing fell to 0.29 V. The device and its
   bias were sized again from the locking-range analysis.

Two steady states after core_en
   With 5.8 pF coupling capacitors and 20 kOhm returns, the injection device's drain and source took about
   116 ns to settle after core_en. While they were unsettled the device stayed off, and the core could land at
   0.44 V or 0.88 V of swing depending on how it was enabled. The coupling is now 1.5 pF with 3 kOhm returns
   (4.5 ns).

Bias boost stalled behind the filter
   The boost legs were mirrored from the reference node, which itself charged vbn's filter capacitor through the
   filter resistor, so the boost took about 100 ns. vbn and vbp now have their own diodes, and the reference
   nodes settle in about 3 ns.

Parallel resistors given with m=
   The kit's res_high_po subcircuit ignores m= and mult=, so a clamp resistor meant as ten in parallel was one,
   and the termination came out at 149 Ohm a side. Parallel resistors are separate instances.

Kick on vbn when fast_charge fell
   A weak inverter on fast_charge switched the boost legs apart, so one leg ran alone and kicked vbn up by
   0.6 V. The switches are buffered by two inverters and sit where an nfet has full gate drive, and the boost
   source is turned off on the undelayed edge.

Switch drop moved every bias
   Source switches placed in the vbn and vbp diodes, to match the boost switches, shifted both nets for every
   user (vbp by 40%). They were removed.

Oscillation dies once vinj settles
   In the whole circuit (divide and lock benches, tt) the tank reached full swing by 30 ns and then decayed to
   nothing by 90 ns, with the LO on and off. vinj from the bias replica settled to 0.79 V while the first-cut
   core had been sized for 0.45 V, so the 30 um injection device ended up strongly on across coil 1.

vinj settled in 60 ns and moved the trim
   With the first 80 uA vinj replica and 18 kOhm gate returns, the 0.5 V fall of the input stage's output at
   start-up was pulled out of vinj and took about 60 ns to recover (trim bench, tt). The free-running frequency
   drifted by 10% meanwhile, so the band trim measured 2 f0 near 5.1 GHz at code 01 and picked code 11 at every
   corner. The replica now carries 400 uA in five fingers and the gate returns are 3.7 kOhm, so vinj settles in
   about 20 ns and the trim reads within about 1% of the settled frequency.

Period check flagged real locks
   A first version of the period check also took the period that enters the band, with a tolerance of
   10 degrees, so that a jump in a trough could not escape by becoming the lock time. In the edges bench
   (``make edges``, tt, schematic) it read the probes at 4.5625, 4.6094 and 4.6328 GHz unlocked, though each
   settles to a steady phase. The phase had moved 23, 36 and 17 degrees in the cycle that entered the band,
   and at most 7 degrees a cycle after it. The check now starts one period
   later with 20 degrees, twice the band, which two edges inside the band never exceed unless the phase has
   folded. A jump that adds an edge outside the band makes that edge the lock time instead.

Coil capacitance left out of the tank
   The transformer model gave each coil end 20 fF, while the metal5 winding that gives 6 nH at Q = 10 has about
   0.85 pF to substrate and 0.52 pF between the coils. With the derived capacitance in the model and CT1, CT2
   unchanged, the settled 2 f0 at code 01 fell from about 4.82 to 4.36 GHz at tt (design-time trim run,
   schematic). CT1 and CT2 went from 10.5 to 8.15 um square, which gives the capacitance back and recentres the
   band on the new trim target.

Output common mode followed R_L
   The output tail was mirrored from iref while the loads are res_high_po, so the common mode ran from 1.21 V
   at ss_cold to 1.50 V at ff_hot and left 1.2 to 1.5 V at the crossings of resistor and transistor corners.
   The tail now copies a reference leg with a res_high_po of the load's body width, so it scales as 1 / R_L.

Input pair overstressed in power-down
   Power-down pulled vcmi to avss while the input pair's drains sat at avdd, and the running LO reached the
   gates through the coupling MIMs, so V_DG peaked at 2.0 to 2.1 V. vcmi is now pulled to avdd, which leaves
   about 0.2 V.

Trim read a drifting frequency
   Started from power-down, the free-running 2 f0 fell by about 7% between 15 and 50 ns while vinj and the
   tank common mode settled, so a shorter trim window would have read high. The trim now starts from the
   enabled operating point with a kick across each coil, and its 25 ns run reads 0.16% under the settled
   frequency at tt.

Lock range off centre
   The trim aimed 2 f0 at 4.75 GHz, but the lock range reaches about 12% above 2 f0 and only 8% below, so
   4.5 GHz kept 0.7 to 1.7% of margin. The trim now aims at 4.70 GHz and CT1, CT2 put a code near it at every
   corner, which leaves 2.3 to 5.9% beyond 4.5 GHz and 3.5 to 7.2% beyond 5.0 GHz (edges bench).

vcmi slow from above
   With vcmi parked at avdd, the vcmi boost source and clamp carry equal currents while vcmi is above its
   settled value, so nothing pulls it down until core_en disturbs vbp. It comes within 10 mV 30 to 37 ns after
   bias_en (biasstart), where it used to land within the boost. Fewer boost sources made it undershoot and
   recover as slowly, and a wider tail replica moved the settled value by 0.11 V and was no faster. The boost
   is unchanged, and lock and ready still hold.

Generator drew over an old copy of its cell
   Magic's load reads a cell of that name from the working folder when one exists, so a second run of the
   layout script drew every device a second time over the saved one, with its straps, and DRC found 1,295
   errors. The script now deletes the .mag files in build/layout before it draws.

Metal2 too close on the 1 um inverter device
   A drop from a source or drain bar is extended by half its width at its ends, so a 0.5 um drop from the
   0.35 um bars of the 1 um nfet came within 0.125 um of the other bar (met2.2). Drops are now at most as wide
   as their bar less 0.04 um.

MIM spacing to the next bottom plate
   The kit's MIM draws capm 0.2 um beyond its top-plate contact, not the 0.04 um that the top plate suggests,
   so CO2 sat 1.26 um from CO1's metal3 and the matching capacitors 1.2 um from their avss track (capm.11, at
   least 1.34 um). Both were moved out by 0.35 um.

Devices tied to avss only through the substrate
   MIN, MID, MOT and the output stage's dummies had their sources strapped to their own p-tap rings and to
   nothing else, so signoff's LVS refused them as reaching avss only through the substrate. Each now has a
   metal drop to an avss track, with new avss tracks under the tail row and under the output row.

Metal2 hole inside the 2 um dummies
   The injection dummies' bars, gate column and source drop enclosed a 0.1 um2 gap of metal2, under the 0.14 um2
   that m2.7 allows (KLayout's deck). A dummy's metal2 is now one solid plate.

Unused port left on the core
   When the output tail's gate moved from vbn to vbr, vbn stayed in khor_core's port list with nothing inside
   the cell on it. The drawn core had no vbn label, so ``signoff extract`` refused the match ("the port vbn has
   no label on a drawn shape of the top cell"). vbn is no longer a port of khor_core, and khor_analog feeds it to
   the input stage alone.

Injection overdrive unreadable on the extracted core
   The injop bench read MI's V_GS and threshold from the device itself (@m.xdut.xcore.xmi...). Once the core
   was simulated from its layout, signoff renumbered the extracted devices and the row gave no value at any
   corner (``make crossings``). The bench now holds a one-finger monitor of the same lvt device at MI's node
   voltages and reads the overdrive from it: 134 mV at ss_cold on the schematic and on the extracted core alike.

Noise bench read no carrier
   The outnoise bench gave the carrier swing as a .param and used it in the control block, where ngspice 45
   does not see .param values, so every line that used it failed (``signoff sim signoff/khor.toml outnoise
   --corner tt``). It is now a .csparam.

Sequencer counter too slow at the slowest Liberty
   The first sequencer stepped a 4-bit counter and decoded each output from its next state. Through the stock
   flow and OpenSTA as benches/flow.tcl runs them, its longest path, from a counter flop through six gates to
   the fast_charge flop, missed 200 MHz by 6.2 ns at the kit's slowest sky130_fd_sc_hd Liberty (ss, 1.28 V,
   -40 C), where dfrtp_1 alone takes about 2.4 ns from clock to output and 1.5 ns of setup. The counter is now a
   chain of flops that fills with ones. Each output is a flop of the chain, with one gate ahead of fast_charge
   only, and the edges are the same as before.

Model's upper lock edge 4.8% high
   The first model took the injection device as a plain conductance g(vg) times the voltage across it, with
   g(vg) fitted over the whole 0 to 1.8 V gate sweep. Its 0 dBm edges at tt were 4.391 and 5.479 GHz (a
   scratch run of the fit and the model's edge search on the extracted core) against the transistors' 4.305 and
   5.228 GHz (``make edges``), 2.0% and 4.8% off. With the coil-1 swing across it,
   the real channel pinches off on the side whose terminal rises toward the gate, so its current is far
   from linear in that voltage. The channel is now a forward less a reverse current, each a function of the
   gate-to-terminal voltage, fitted over the gate voltages that the LO reaches (vinj +- 0.5 V). The edges
   became 4.306 and 5.329 GHz (model bench at tt, extracted core): 1.65% off the transistors' upper edge.

Model's input stage never limited
   The input stage was a linear gain with one pole, but at 0 dBm the input pair's tail switches over
   completely, and inj_p stops about 0.5 V either side of its bias. The gain is now limited as a tanh whose
   limit comes from a DC sweep of the pair's gates. The upper edge came down from 5.329 to 5.293 GHz and the
   lower edge rose from 4.306 to 4.324 GHz at tt, 1.27% and 0.50% off the transistors' 5.227 and 4.302 GHz in
   the same bench's search (model bench at tt, extracted core).

Sensitivity at 4.8 GHz did not see a low vinj
   The circuit fault was first aimed at the model's sensitivity at 4.8 GHz. With the vinj replica's feed at a
   quarter or a tenth of its current, the model fitted from the patched bias still locked at 4.8 GHz below
   -10 dBm at every corner (-25.1 dBm at tt for a quarter), since the trim recentres 2 f0 and a lower vinj
   leaves the tank less loaded. The same slip narrows the 0 dBm lock range, so the fault now fails the model's
   band row, model_band_high.

CI over its 30-minute aim
   Magic extracts every finger of a multi-finger device as a transistor, 188 in khor_core, and an extracted lock
   case took about 6.2 CPU minutes, so ``.ci/run`` took 2083 to 2150 s on 8 cores. The benches now simulate a
   second extraction of the same layout with the identical fingers merged (layout/extract.tcl, 34 devices), a
   lock case takes about 2.1 CPU minutes, and ``.ci/run`` on commit ad41e71 took 1065 s with the model, logic
   and flow benches added.

Model's coil deck stopped at the cap corner
   Once khor_xfmr read the cap corner from the kit's sw_fox_cap, the model's AC deck of the coils alone, which
   included no kit header, stopped with an undefined parameter at every corner (``signoff sim signoff/khor.toml
   model --corner tt``). That deck now includes the corner's header.

Tail current through single via cuts
   The drawn core's tail path carried the whole core current, about 4 mA, through 0.3 to 0.5 um metal2 drops and
   one via2 cut at each level, about eight times the kit's electromigration limit at a 90 C junction, and each
   pair unit's drops put 0.5 mA through one via2 cut. Every DC path is now drawn for 1.5 times its design current,
   with via arrays, and the current_density row measures the result.

Small tank capacitor off its strap
   A CT1 or CT2 under about 7.3 um no longer spans the two tank straps, so its top plate lands beside the positive
   strap. DRC stays clean and only LVS sees the open. The capacitor now reaches the strap through a metal4 bridge.

Match capacitors against each other
   CM1 and CM2 wider than 5.9 um side by side broke capm.11 (MIM spacing to unrelated metal3). CM2 now sits above
   CM1.

Injection row into its resistors
   MI and MID above 12 fingers ran into RI2, and at 30 fingers into RI1, RG1 and RG2. Those resistors are now
   placed from the end of the row.

Track measured across the wrong axis
   The density measurement listed the ct track, which has a single drop, as a line of zero length and measured
   it across the wrong axis (2.77 um in place of 0.89 um). Tracks are now listed over their full length, and a
   line of zero length is refused.

MOE's middle strip over its metal1 limit
   With MOE in two 10 um fingers, its middle diffusion strip carried the whole output tail in the generator's
   0.23 um of metal1, about 1.6 mA at ff_hot against 0.64 mA allowed (a hand estimate, since the density bench
   does not measure the generators' strips). MOE is now eight fingers of 3 um. Fingers of 2.5 um left bars too
   narrow for the tail, and the layout script stops on that.

Injection overdrive under its row
   A first try at a lower injection bias put eight 2 um fingers in the vinj replica (25 uA/um), which left MI
   with 93 mV of overdrive at ss_cold, under the project's 100 mV row (injop bench, extracted core of 44ee9be
   with the netlists edited). Six fingers (33 uA/um) give 117 mV.

Upper lock edge past the search bound
   With 8.2 nH coils the 0 dBm upper edge lay beyond 5.6 GHz, the edges bench's search bound, at tt and ss_cold,
   so the bench could give only a lower bound for the range, and the model bench would have stopped on a model
   edge at its bound. Both now search 3.6 to 6.2 GHz.

Density bench's copy of the bias
   The density bench biases the drawn core from its own copies of khor_bias's replicas, since its row may hold
   only drawn cells. When RREF went from L = 30 to 38 um and the vinj replica to six fingers, the copies kept the
   old values, the output tail read 2.6 mA at ff_hot instead of about 2.2 mA, and current_density failed at
   1.08. The copies in benches/density.tcl and benches/core_alone.sp now follow khor_bias.

Model's lower edge short of the transistors'
   With 8.2 nH coils the model's 0 dBm lower edge lay at 4.313 GHz against the transistors' 4.141 to 4.184 GHz at
   tt, so model_agreement read 4.17% (``signoff run signoff/khor.toml`` on 057e200). The model had no
   capacitance between the coils' like ends, which the wanted mode does not charge but the coils' unequal loading
   brings in. With the winding's like-end capacitance taken out of the transistors' transformer, their lower
   edge rose to between 4.32 and 4.35 GHz, near the model's. The model now has cx, fitted from coil 1's
   admittance in the odd mode less that in the wanted mode (105 fF at tt), and its lower edge is 4.075 GHz
   against the transistors' 4.157 to 4.197 GHz, 2.91% (model bench at tt, extracted core).

Injection device off after the release
   After core_en the free-running 2 f0 started about 13% high and fell over 40 to 50 ns (5.28 to 4.66 GHz at tt,
   band 01, extracted core of d0d6aa1), because MI stayed off for about 20 ns. Three things held it off. vinj
   came through a 2 kOhm series filter from a replica that could only source its own 400 uA, while the input
   stage's 0.5 V step at start-up pulled charge out of the injection gates. RG1 and RG2 (4.9 kOhm) let MI's gate
   follow that step for about 2 ns. The tank common mode stepped by about 0.75 V at core_en and reached the
   taps through CI1 and CI2, which RI1 and RI2 returned with 4.5 ns. A run with inj_g shifted by a bias current
   showed how steep this is: 7.4 mV of MI's gate voltage moves 2 f0 by 1.9%. vinj is now the replica's own node,
   RG1 and RG2 are 0.9 kOhm, RI1 and RI2 are 1.1 kOhm, and MTC1 and MTC2 hold the taps at avss until fast_charge
   falls (release bench, khor_core note).

Boost on vinj overshot at ss_cold
   A scaled boost on vinj (four copies of MPF0 on xb0 into four copies of the replica, switched in the drain)
   left vinj 14 mV above its settled value at ss_cold. The drain switch dropped so much of the boost current
   that the copies left saturation. Once the series filter was gone the replica alone settled vinj well inside
   the fast-charge window, so the boost was taken out again.

Tap clamps too strong on the extracted core
   With 2 um clamps the drift on the extracted core read -1.10% at tt and -1.37% at ss_cold (release bench).
   The clamps loaded coil 1 enough that the tank was still growing when they let go, and its common mode, which
   falls as the swing grows, pulled the taps negative. 1 um clamps let the taps follow the common-mode step and
   read +2.29% at ss_cold. 1.5 um gives -0.28 to -0.47% at the three corners.

MTC1's gate left open
   The first draw of the tap clamps left MTC1's gate unconnected (port fast_charge lacked one nfet gate in LVS).
   MTC1 is placed mirrored, but its terminals were drawn from the unmirrored cell description, so the gate drop
   landed on the wrong column. The mirrored clamp now has its own cell description, used both to place it and to
   draw its terminals.

Output gate tracks coupled unevenly
   The output stage's metal3 tracks ran out_n, out_p, out_g1, out_g2, so out_g1 coupled 3.3 fF to out_p while
   out_g2 coupled almost nothing to either output. The tracks now run out_g2, out_n, out_p, out_g1, so each gate
   lies beside the opposite output, and the stage's load on c2p and c2n is 41.3 and 41.9 fF at tt (tankload
   bench), against 43.8 and 48.5 fF before. The systematic duty offset moved only from 50.11% to 50.09% at tt
   (duty deck with no mismatch), so most of it has another cause (khor_core note, duty).

Boost release left vbn and vbp off their values
   When fast_charge fell, the boost sources stopped at once but the clamps let go on fc_d about 150 ps later.
   Meanwhile the clamps pulled vbn 20 mV low and left vbp 5 mV high, which took 5 ns or more to recover, and the
   input stage's output rose 65 mV with the dip. Through the injection gates this pulled vinj and inj_g, so the
   drift read -0.46 and -0.52% at tt and ss_cold (release bench, extracted core). Moving the clamps onto the
   undelayed edge turned the dip into a 35 mV overshoot. Widening MPFC and MNFD so that fc_d follows fast_charge
   within about 50 ps left the drift at -0.10, -0.12 and -0.01%, and bias_start fell from 17.9 to 16.1 ns at
   ff_hot.

Model's injection too strong under the coil swing
   The model's injection channel was fitted with 5 mV across the device, while coil 1 puts about 0.55 V across
   it. With the tank forced at its locked swing at tt, the model's LO-dependent admittance on coil 1 came out 14%
   larger than the transistors', with a spurious 0.36 mS of conductance, and its lower edge lay 2.9% under the
   transistors'. The channel is now fitted to DC sweeps with the terminals at plus and minus v/2 over the gate
   swing, with a slope factor and a law that turns linear above vk (khor_model note).

Capacitance scale hid the channel's error
   The model's tank capacitances were scaled until its free-running 2 f0 matched the trim's, which also absorbed
   the old channel's error with the LO off. With the corrected channel the scale came out at 0.918 and put the
   upper edge 4% high at tt. Each coil now takes its capacitance loss from a run with the coils forced at their
   free-running swing.
