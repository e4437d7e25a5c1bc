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
