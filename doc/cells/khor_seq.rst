khor_seq
========

khor_seq is the divider's power-up sequencer, a few sky130_fd_sc_hd flops on the 200 MHz clock. Two flops
synchronise en, and a 4-bit counter then steps the analog controls on one clock cycle at a time. Every output
is a flop, decoded from the next state, so the control nets never see a decoder glitch.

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
cycle 11 whether or not the core has locked. The count is chosen so that ready follows lock whenever the LO is
inside its frequency and power range (4.5 to 5.0 GHz, -10 to 0 dBm). With the LO absent the core free-runs
and ready still rises on time. In the whole-circuit run of ``make demo`` (tt, 4.8 GHz at 0 dBm, the core extracted from its layout)
ready rose 62.86 ns after en and the output locked 25.13 ns after en.

The counter saturates at 11, so the outputs hold until en falls. en low clears the synchroniser, the counter
and every output at once through the flops' asynchronous reset, so power-down needs no clock and any low pulse
on en, however short, restarts the whole sequence from cycle 0.

When en rises, the clear is released at a random point in the clock cycle. Every flop except the first
synchroniser flop holds 0 on its D input at that moment, so only that flop can go metastable, and the second
one gives it a full cycle to settle.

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
