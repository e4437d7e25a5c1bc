khor_seq
========

khor_seq is the divider's power-up sequencer, 14 sky130_fd_sc_hd flops and one gate on the 200 MHz clock. The
flops form a chain that fills with ones, one stage per clock cycle. The first two stages synchronise en, and
the analog controls are taps further down. Every output is a flop, so the control nets never see a decoder
glitch, and only fast_charge has a gate ahead of its flop.

Ports
-----

=============  =====  ==========================================================
Port           Dir    Function
=============  =====  ==========================================================
clk            in     200 MHz sequencing clock, may stop while en is low
en             in     enable, active high, asynchronous; low is power-down
bias_en        out    bias mirror on
fast_charge    out    boost legs on the bias decoupling
core_en        out    core tail switch closed
out_en         out    output stage tail on
ready          out    wake-up done, 11 cycles after the synchronised en
=============  =====  ==========================================================

Sequence
--------

Cycle 0 is the clock edge at which the second synchroniser flop rises, which is the second edge after en
rises. At 200 MHz ready therefore comes 60 to 65 ns after en.

=====  =============================  =================
Cycle  Action                         After en (200 MHz)
=====  =============================  =================
0      bias_en and fast_charge rise   5 to 10 ns
1      core_en rises                  10 to 15 ns
2      fast_charge falls              15 to 20 ns
3      out_en rises                   20 to 25 ns
11     ready rises                    60 to 65 ns
=====  =============================  =================

ready is a fixed count, not a lock detector. Nothing in the sequencer watches the output, so ready rises at
cycle 11 whether or not the core has locked. The count is chosen so that ready follows lock wherever the
divider locks: across the band at 0 dBm, and at 4.8 GHz at -10 dBm, at every corner. At ff_hot, 5.0 GHz needs
-8.8 dBm from en, and at -10 dBm the divider does not lock there while ready still rises. With the LO absent
the core free-runs and ready still rises on time. In the whole-circuit run of ``make demo`` (tt, 4.8 GHz at
0 dBm, the core extracted from its layout, the chain below) ready rose 62.86 ns after en and the output locked
25.55 ns after en. With the counter that the chain replaced, and the core extracted finger by finger,
``make demo`` gave 62.86 and 25.13 ns, and ``signoff sim signoff/khor.toml divide --corner tt`` gave the same
times with either.

Stage k of the chain rises at cycle k - 1, so bias_en is stage 1, core_en stage 2, out_en stage 4 and ready
stage 12, while fast_charge is set by stage 0 and cleared by stage 2. Once the chain is full the outputs hold
until en falls. en low clears every flop at once through its asynchronous reset, so power-down needs no clock
and a low pulse on en restarts the whole sequence from cycle 0. The pulse must last at least one clock period
(5 ns). The kit's dfrtp_1 needs RESET_B low for 0.18 ns at tt and 1.39 ns at its slowest Liberty, and the
flow puts a delay buffer on en, so a much shorter pulse can clear some flops and miss others, which could
leave ready high with core_en low.

The first cut stepped a 4-bit counter and decoded the outputs from its next state. Its six-gate path could
not meet 200 MHz at the kit's slowest Liberty, while a chain has at most one gate between two flops (Design
failures, "Sequencer counter too slow at the slowest Liberty"). The chain costs four more flops and gives the
same edges. The self-checking bench below passes on both versions.

When en rises, the clear is released at a random point in the clock cycle. Every flop except stage 0 holds 0 on
its D input at that moment, so only stage 0 can go metastable. Stage 1 samples it a full cycle later, and the
fast_charge flop samples it through one gate. In OpenSTA on the routed netlist at the kit's ss_n40C_1v76
Liberty (a run by hand, not kept as a bench) that path has 3.97 ns of slack against 4.15 ns for stage 1, so
the gate costs stage 0 about 0.2 ns of its time to resolve, and the failure rate stays negligible.

There is no power-on reset. en must be held low until avdd and dvdd are both valid, because the clear is the
only thing that sets the flops.

Simulation
----------

The whole circuit (benches/khor_whole.spice) runs the RTL in Icarus through ngspice's d_cosim. clk and en
enter through adc_bridge with one threshold at 0.47 dvdd. Each output leaves through a dac_bridge (0 to dvdd,
100 ps edges) and 1 kOhm, about the output resistance of sky130_fd_sc_hd__buf_8, onto its control net.

khor_whole.spice does not define the d_cosim model, so each deck that includes it must, with the path of its
own copy of the compiled RTL (``make rtl`` builds build/rtl/khor_seq.vvp)::

    .model khor_seq_cosim d_cosim(simulation="ivlng" delay=300p sim_args=["$ROOT/build/rtl/khor_seq.vvp"])

The sign-off tool links a $ROOT path on that line into the run folder. A deck that runs ngspice itself can
link the .vvp into its folder and write ``sim_args=["./khor_seq.vvp"]``. Keep the path in lower case, since
ngspice lowers it. The 300 ps delay is about the clock-to-output delay of sky130_fd_sc_hd__dfrtp_1 at
typical.

Note that Icarus models the asynchronous clear on the falling edge of en. A run that starts with en low shows
unknown flops in Icarus until the first clock edge or a falling edge of en, while d_cosim keeps driving 0, the
value that the real flops hold. The powerdown bench, which has no clock edge, relies on that.

Verification
------------

=================  ====================  ========  ==========================================
Row                Figure                Value     Run
=================  ====================  ========  ==========================================
logic_bench        logic.failures        0         ``signoff sim signoff/khor.toml logic``
logic_reset        logic.reset_unknowns  0         the same run
flow_setup         flow.setup_slack_ns   0.2314    ``signoff sim signoff/khor.toml flow``
flow_hold          flow.hold_slack_ns    0.1985    the same run
flow_violations    flow.violations       0         the same run
=================  ====================  ========  ==========================================

The logic rows come from the RTL in Icarus, and the flow rows from the layout that the flow routed, timed with
its own extracted parasitics. Neither is part of a whole ``signoff run`` yet. The logic run takes about 2 s. The
flow run took 2.1 and 2.3 minutes of wall time in two runs (2.3 and 2.5 CPU minutes, the flow on two threads).

Logic bench
~~~~~~~~~~~

benches/logic.tcl compiles the RTL with ``iverilog -g2012 -Wall``, runs two testbenches in vvp in the run folder
($SIGNOFF_DIR, or build/logic through ``make logic``) and prints ``failures`` and ``reset_unknowns``. It exits
non-zero when a compile or a run fails or a testbench ends without its figure.

tests/logic/khor_seq_tb.sv puts khor_seq beside a behavioural model of the analog part
(tests/logic/khor_analog_model.sv). The model's bias is up 20 ns after bias_en rises, the bias_start limit,
and its core locks 40 ns after core_en rises, the plan's worst wake-up budget, once the bias is up. Each drops
at once when its enable falls. A monitor counts the rising clock edges since en rose, and 1 ps after every
edge and every change of en or of an output it compares the outputs with the sequence table, where edge n is
cycle n - 2. It also fails ready if it rises before the modelled lock. The bench drives these cases:

- three normal wake-ups,
- a short low pulse on en after each of edges 1 to 15, which must restart the sequence from cycle 0,
- en falling after each of edges 1 to 15, with every output checked 5 ps later, before any clock edge,
- the clock stopped for 200 ns with en high after each of edges 0 to 14, outputs held, then restarted,
- the clock stopped, then en low (every output 0 at once), en high again with the clock still stopped (nothing
  moves), and the clock restarted (the sequence runs from cycle 0).

Each en change lands at a random point of the clock period, at least 10 ps from an edge, drawn from a fixed
seed. Every mismatch, x included, counts as one failure. A run makes 1612 comparisons.

tests/logic/khor_seq_reset_tb.sv samples the five outputs after en has been held low: from power-up with the
clock stopped, then with it running, after a whole wake-up with the clock running, after a wake-up with the
clock stopped, and with the clock stopped part-way through a wake-up. Every output that reads x or z counts in
``reset_unknowns``. Icarus starts every flop at x, which stands for the unknown state of real flops at power-up.
The testbench leaves en undriven for the first nanosecond and then drives it low, and Icarus applies the clear
on that edge. The real flops are cleared for as long as en is low, which Icarus models only at an edge of en or
of the clock.

Power-up with en already high is forbidden by the port table. A second copy of khor_seq runs it in the same
testbench, and the log prints its outputs on lines marked "not gating, forbidden case". They are x until the
chain fills. bias_en reads 1 from edge 2, core_en from edge 3, fast_charge 0 from edge 4, out_en 1 from edge 5
and ready 1 from edge 13. en falling then clears them all. Real flops start in any state, so for those cycles
each control can take either value, including ready.

The fault tests/faults/chain_sync_clear.patch moves the chain onto a synchronous clear, so en reaches it only at
a clock edge. On a patched copy (``make rtl``, then ``signoff sim signoff/khor.toml logic``) the bench gave
453 failures and the reset test 4 unknowns, and the clean copy gave 0 and 0. signoff/khor.toml holds it as a
fault of the logic_bench row.

Flow
~~~~

benches/flow.tcl runs the stock OpenROAD-flow-scripts flow in $FLOW_HOME on sky130hd (``make -C $FLOW_HOME``
with flow/config.mk as DESIGN_CONFIG), with WORK_HOME in the run folder ($SIGNOFF_DIR, or build/flow through
``make flow``), so nothing is written into $FLOW_HOME. It deletes that folder first, since ORFS skips a stage
whose result exists. flow/khor_seq.sdc sets clk at 200 MHz. en gets no hold check, since its release lands
anywhere in the cycle, and keeps a one-period bound on its path to every flop's clear. The outputs have a zero
output delay, because they drive static analog controls with no clocked receiver. The die is 60 by 60 um.

The flow repairs at two corners. Slow is sky130_fd_sc_hd__ss_n40C_1v28 and fast is
sky130_fd_sc_hd__ff_n40C_1v95, the slowest and the fastest Liberty that the kit ships for the library. Neither
lies on the supply range of 1.71 to 1.89 V at -40 to 85 C. The slow one is 0.43 V under the lowest supply, so
it is far harsher than the range's slow end, which falls between ss_n40C_1v60 and ss_n40C_1v76. The fast one is
60 mV above the highest supply, at -40 C, which in this kit is faster than 100 C at 1.95 V, so it bounds the
fast end for hold. The first entry of dfrtp_1's rising clock-to-output table gives the
spread: 1.79 ns in the slow Liberty, 0.29 ns at tt and 0.18 ns in the fast one.

After the flow, OpenSTA (``sta``) loads one corner at a time with the routed netlist, the project's SDC with
clocks propagated, the flow's SPEF and a 5% derate (``set_timing_derate -early 0.95`` and ``-late 1.05``).
setup_slack_ns and hold_slack_ns are the worse of the two corners. violations adds the detailed router's final
DRC count (from its metrics) to the antenna violations that ``check_antennas`` finds on the finished layout.
The script exits non-zero if a step fails or a figure is missing from its report. It ran with an empty HOME.

At the slow corner the worst setup path runs from stage 2 to stage 3 through a buffer that the flow added,
because stage 2 also drives core_en's output buffer and the fast_charge gate. The worst hold path, at the fast
corner, runs between two neighbouring stages. The SPEF comes from the platform's one set of extraction rules,
so both corners use the same wire parasitics. The flow's GDS was not run through Magic's or KLayout's DRC, nor
through LVS, and the routed block is not placed in the macro, whose simulations run the RTL through d_cosim.
