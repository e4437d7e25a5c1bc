# KHOR

KHOR is a hard-macro injection-locked divide-by-two for SKY130. It takes a 4.5 to 5.0 GHz differential LO and
gives a 2.25 to 2.5 GHz half-rate clock to the next divider's CML latch. It is the first prescaler of the LO
synthesizer in each element of a phased-array transceiver, where a low LO is distributed and each element makes
its own (*W-Band Transmitter with Injection Locking Frequency Multiplier based Phase Shifter for Large Phase
Array Systems*). Everything runs from one 1.71 to 1.89 V supply on 1.8 V devices, from -40 to 85 C.

## Who

The KHOR analog, RF and mixed-signal design team, for the LO chain of the array element.

## Why

The core is a split transformer-coupled oscillator (STCO) after Y.-H. Lin, *Research on Millimeter-Wave
Frequency Dividers and Phase Shifters* (doctoral dissertation, National Taiwan University, 2018; title given in
translation), section 2.3. The tank inductance is split into two coupled coils, each with its own cross-coupled
pair, which lowers the capacitance that the injection has to pull and so widens the lock range without a
varactor. The LO locks the core through one NMOS device across coil 1. A 2-bit switched MIM bank recentres the
tank at each corner, and a small sequencer wakes the divider in a defined time.

## How

```
 lo_p/lo_n ─► khor_inbuf ──inj──► ┌────────── khor_core ─────────────────────┐
 100 Ω term.  diff pair, R loads  │ pair A ═ coil 1 ≈k≈ coil 2 ═ pair B      │─► out_p/out_n ─► CML latch
                                  │ injection nfet, AC-coupled to coil 1     │
 band[1:0] ─► khor_band (2 bits)  │ PMOS tail + core_en switch, output stage │
                                  └──────────────────────────────────────────┘
 iref ─► khor_bias ── vbn, vbp, vinj, vob, vcmi (gated, boosted while fast_charge) ─► all blocks
 clk, en ─► khor_seq ── bias_en, fast_charge, core_en, out_en ─► khor_bias, khor_core;  ready ─►
 khor_xfmr: lumped coupled coils, Q = 10 at 2.4 GHz, outside the drawn core
```

When en rises, khor_seq synchronises it on the 200 MHz clock and then, one cycle at a time, turns on the bias
with its fast-charge boost, closes the core's tail switch, ends the boost, enables the output stage and, at cycle
11 (60 to 65 ns after en), raises ready. The core starts from noise, the LO pulls it into lock, and ready is
planned to come after lock. en low powers everything down at once, with no clock needed.

### Status

This is the first cut. Every analog block is transistors on the kit's models, from schematics, and the sequencer
runs in the whole-circuit transient through d_cosim. At the three corners every row of the specification that
has a bench is met on the schematic, and `signoff run` ends SIGNOFF OPEN. The core is now drawn
(layout/khor_core.tcl, `make layout`) and passes DRC, LVS and its own start-up row in signoff/khor_core.toml.
signoff/khor.toml simulates its extracted netlist, but the whole-circuit run has not been repeated on it: only
one lock case at tt (4.8 GHz, 0 dBm, locked), in which the drawn core runs about 4% lower in frequency than the
schematic (doc/cells/khor_core.rst). Not built yet: the Verilog-A model, the sequencer's own bench and OpenROAD
flow, the circuit and logic faults and the datasheet. The lock
range at typical is 18.6%, under the 22% stretch figure. signoff/pending lists every open item.

### Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| avdd, avss | supply | 1.71 to 1.89 V | analog supply and ground |
| dvdd, dvss | supply | 1.71 to 1.89 V | sequencer supply and ground |
| lo_p, lo_n | in | 100 Ω differential, any DC level from 0 V to avdd | LO, 4.5 to 5.0 GHz, -10 to 0 dBm available |
| out_p, out_n | out | CML, common mode 1.2 to 1.5 V | half-rate clock into the next CML latch |
| en | in | CMOS, asynchronous | enable, active high; low is power-down. Hold en low until avdd and dvdd are valid, since there is no power-on reset |
| clk | in | CMOS, 200 MHz | sequencing clock; may stop while en is low |
| band[1:0] | in | CMOS, static | tank band code; 00 is the highest frequency, 01 the default |
| iref | in | 50 µA into the pin | bias reference |
| ready | out | CMOS | high 11 clock cycles after the synchronised en, once the output is locked |

The LO pins carry no DC current. The termination's centre tap goes to avss through a MIM and the input pair is
AC-coupled, so a ground-referenced source can drive them directly.

## Results

From `signoff run signoff/khor.toml` (what `make check` runs), made before the core had its layout, on the
schematic of every leaf cell with estimated wire loads, at tt (1.8 V,
27 C), ss_cold (ss, res and cap high, 1.71 V, -40 C) and ff_hot (ff, res and cap low, 1.89 V, 85 C). signoff
writes the same figures to build/signoff/khor/spec/table.md.

| Row | Limit | Value | Worst corner | View | Run |
|---|---|---|---|---|---|
| divide_tt: divides 4.8 GHz at 0 dBm | locked | locked | tt | schematic | divide |
| divide: the same at every corner | locked | locked | all three | schematic | divide |
| lock_band: 4.5 to 5.0 GHz, 0 dBm, after trim | locked | locked in all 18 cases | all | schematic (extracted: 4.8 GHz at tt only) | lock |
| lock_sens: 4.8 GHz, -10 dBm, after trim | locked | locked | all three | schematic (extracted: not run) | lock |
| swing: differential peak into the latch | at least 300 mV | 730 mV | ff_hot, 5.0 GHz | schematic | lock |
| duty: 20 mismatch samples | 47 to 53% | 49.59 to 50.18% | tt | schematic | duty |
| wake_lock: lock after en | at most 60 ns | 34.2 ns | ss_cold, 4.5 GHz | schematic | lock |
| wake_ready: ready less lock time | at least 0 ns | 28.6 ns | ss_cold, 4.5 GHz | schematic | lock |
| active_current | at most 14 mA | 9.66 mA | tt | schematic | divide |
| powerdown | at most 10 µA | 0.0078 µA | ff_hot | schematic | powerdown |
| core_start: tank peak 100 ns after release | at least 200 mV | 276 mV | ss_cold | schematic | startup |
| bias_start: within 2% of settled | at most 20 ns | 16.7 ns | ss_cold | schematic | biasstart |
| lock_range (stretch) | at least 22% | 18.6% (4.469 to 5.388 GHz) | tt | schematic | edges |
| model_agreement, model_sensitivity (stretch) | 3%, -15 dBm | not built | | model | |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | | not built | | | |
| inj_overdrive (the project's own, R1) | at least 100 mV | 141 mV | ss_cold | schematic | injop |
| lo_dc (the project's own, LO pins at 0 V and avdd) | at most 1 µA | 3e-11 µA, numerically zero | ff_hot | schematic | lodc |

The lock measurement (tcl/khor_lock) judges each record: the output period must be twice the LO's, the phase
must stay within 10 degrees of its final value from the lock time to the end, over at least 100 output cycles,
and its fitted slope over the last 50 cycles must be under 0.1 degrees per ns. The lock time is the last output
edge outside that band. The band trim picks the code whose free-running 2 f0 lies nearest 4.75 GHz.

## What

| What | Where |
|---|---|
| Leaf cells (xschem) | xschem/khor_core.sch, khor_band.sch, khor_inbuf.sch, khor_bias.sch |
| Core layout (Magic Tcl) | layout/khor_core.tcl (`make layout`), doc/khor_core_layout.png (`make layout-picture`) |
| Parent and transformer model (SPICE) | spice/khor_analog.spice, spice/khor_xfmr.spice |
| Sequencer (SystemVerilog) | rtl/khor_seq.sv |
| Whole circuit with the sequencer in d_cosim | benches/khor_whole.spice |
| Benches | benches/*.sp (plain decks), benches/lock.tcl, edges.tcl (Tcl commands), benches/parts.spice |
| Lock measurement (Tcl package) | tcl/khor_lock/, tests in tests/lock.test |
| Sign-off configuration | signoff/khor.toml, signoff/khor.limits.toml (the specification's limits), signoff/khor_core.toml (the drawn core alone), signoff/pending |
| Cell notes | doc/cells/ |
| Design review and failures | doc/design_review.rst, doc/failures.rst |

## Getting started

The project needs the tools of this machine's chip image on PATH (ngspice 45, xschem, Icarus Verilog, Magic,
Netgen, tclsh) with SKY130 under `$PDK_ROOT`, and the sign-off command `signoff`. `.ci/run` installs the Debian
packages that it needs (tcl, tcllib, make, rsync, gnuplot-nox).

```
make layout  # draws khor_core in Magic: build/layout/khor_core.mag and .gds
make demo    # whole-circuit wake-up at typical, 4.8 GHz at 0 dBm: lock time, ready time, swing, build/demo_wakeup.png
make check   # lock measurement tests, signoff run on every configuration, then signoff/pending
```

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on signoff/pending, which `make check` prints.
