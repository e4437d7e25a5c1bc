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
 iref ─► khor_bias ── vbn, vbp, vinj, vob, vbr, vcmi (gated, boosted while fast_charge) ─► all blocks
 clk, en ─► khor_seq ── bias_en, fast_charge, core_en, out_en ─► khor_bias, khor_core;  ready ─►
 khor_xfmr: lumped coupled coils, Q = 10 at 2.4 GHz, metal5 capacitance, outside the drawn core
```

When en rises, khor_seq synchronises it on the 200 MHz clock and then, one cycle at a time, turns on the bias
with its fast-charge boost, closes the core's tail switch, ends the boost, enables the output stage and, at cycle
11 (60 to 65 ns after en), raises ready. The core starts from noise, the LO pulls it into lock, and ready is
planned to come after lock. en low powers everything down at once, with no clock needed.

### Status

Every part of the specification is built. The core is drawn (layout/khor_core.tcl), clean in Magic's and
KLayout's DRC and matched to its schematic in Netgen, and its own configuration, signoff/khor_core.toml, ends
SIGNOFF PASS. signoff/khor.toml simulates the whole circuit with the core extracted from its layout and the
other leaf cells from their schematics, the sequencer running in the same transient through d_cosim. The
Verilog-A model is fitted at each corner from block simulations of the same netlists and agrees with the
transistors' lock edges at tt. The sequencer has its own self-checking bench and reset test in Icarus and has
been through the stock OpenROAD flow, and the datasheet is doc/datasheet.rst.

The core was then widened and redrawn. A larger coil (8.2 nH, 5 turns) lets the fixed tank capacitance
shrink, and the lock range follows 1 / C at a fixed 2 f0. The core tail fell from 4 to 3 mA and the output
tail from 2 to 1.6 mA. Three attempts, one lever each, are recorded in doc/runs/lockrange.rst (`make
lockrange`), and the design carries their combination. The lock range at 0 dBm was then 29.7% at tt and at
least 24.8% at every corner, with at least 4.8% of margin beyond each band end, and the active current at tt
fell from 10.31 to 9.00 mA (the plan aimed at 8 mA). The settled release below took the range to 28.2% at tt
and at least 23.2% at every corner, with the same least margin. Every DC path of the drawn core is sized to the kit's
electromigration limits, which a row of the project's own checks on the layout as drawn.

The core now also starts at its settled frequency. Before, the injection device stayed off for about 20 ns
after core_en while its bias, its gate network and its AC-coupled terminals settled, so the free-running 2 f0
started about 13% high and fell over 40 to 50 ns, and at low LO power the lock waited for that drift. vinj now
comes straight from its replica, the device's gate and terminal resistors are smaller, two small clamps hold its
terminals at avss while fast_charge is high, and the bias boost lets go of vbn and vbp without a dip. One
sequencer cycle after core_en, where the quadrature variant will release its second core, 2 f0 now lies within
0.12% of its settled value at every corner (release bench), and the output locks as soon as the output stage is
enabled, 25.7 ns after en, at -10 dBm as at 0 dBm. The least LO power that locks is given as two named figures,
in steady state and from en within the wake-up limit (doc/runs/sensitivity.rst), and the model is compared with
the transistors started the same way (doc/cells/khor_model.rst).

Both configurations end SIGNOFF PASS on commit 2e43958, every binding row met at every corner (Results). Of the
stretch figures, lock_range, model_sensitivity and release_drift_aim are met and model_agreement_aim is missed:
the model's lock edges lie 2.04% from the transistors' at tt against the 1.5% aim. signoff/pending holds that
miss, the quadrature variant, which is not built yet, and the antenna check, which signoff does not run and
none of our own stands in for yet (doc/datasheet.rst).

### Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| avdd, avss | supply | 1.71 to 1.89 V | analog supply and ground |
| dvdd, dvss | supply | 1.71 to 1.89 V | sequencer supply and ground |
| lo_p, lo_n | in | 100 Ω differential, any DC level from 0 V to avdd | LO, 4.5 to 5.0 GHz, -10 to 0 dBm available (5.0 GHz at ff_hot needs -8.8 dBm, see the datasheet) |
| out_p, out_n | out | CML, common mode 1.2 to 1.5 V | half-rate clock into the next CML latch |
| en | in | CMOS, asynchronous | enable, active high; low is power-down. Hold en low until avdd and dvdd are valid, since there is no power-on reset, and for at least 5 ns at a time |
| clk | in | CMOS, 200 MHz | sequencing clock; may stop while en is low |
| band[1:0] | in | CMOS, static | tank band code; 00 is the highest frequency, 01 the default |
| iref | in | 50 µA into the pin | bias reference |
| ready | out | CMOS | a fixed count of 11 clock cycles after the synchronised en, not a lock detector. It is timed to follow lock wherever the divider locks: across the band at 0 dBm, and at 4.8 GHz at -10 dBm, at every corner. At ff_hot, 5.0 GHz needs -8.8 dBm from en, and at -10 dBm the divider does not lock there while ready still rises. ready also rises with no LO while the core free-runs |

The LO pins carry no DC current. The termination's centre tap goes to avss through a MIM and the input pair is
AC-coupled, so a ground-referenced source can drive them directly.

## Results

From `signoff run signoff/khor.toml` on commit 2e43958 and `signoff run signoff/khor_core.toml` on d8ad5bd (the
core has not changed between the two), which `make check` runs in CI, at tt (1.8 V, 27 C), ss_cold (ss, res and cap high, 1.71 V, -40 C) and ff_hot (ff, res and
cap low, 1.89 V, 85 C). Every analog bench holds the whole khor_analog, so every transistor figure below comes
from the core extracted from its layout (Magic, capacitance only, parallel fingers merged) with khor_bias,
khor_inbuf and khor_band from their schematics. signoff calls such a mixed view "schematic" in its table
(build/signoff/khor/spec/table.md). The model figures come from the Verilog-A model fitted in the same run.
The datasheet's characteristics table (doc/datasheet_table.rst) is generated from the same run's values, with
minimum, typical and maximum.

| Row | Limit | Value | Worst case | View | Bench |
|---|---|---|---|---|---|
| divide_tt: divides 4.8 GHz at 0 dBm | locked | locked | tt | extracted core | divide |
| divide: the same at every corner | locked | locked | all three | extracted core | divide |
| lock_band: 4.5 to 5.0 GHz, 0 dBm, after trim | locked | locked in all 18 cases | all | extracted core | lock |
| lock_sens: 4.8 GHz, -10 dBm, after trim | locked | locked | all three | extracted core | lock |
| swing: differential peak into the latch | at least 300 mV | 847 mV | ff_hot, 5.0 GHz | extracted core | lock |
| duty: 20 mismatch samples | 47 to 53% | 49.56 to 50.56% | tt | extracted core | duty |
| wake_lock: lock after en | at most 60 ns | 25.7 ns | ss_cold, 5.0 GHz | extracted core | lock |
| wake_ready: ready less lock time | at least 0 ns | 39.5 ns | ss_cold, 5.0 GHz | extracted core | lock |
| active_current | at most 14 mA | 9.00 mA | tt | extracted core | divide |
| powerdown | at most 10 µA | 0.017 µA | ff_hot | extracted core | powerdown |
| core_start: tank peak 100 ns after release | at least 200 mV | 247 mV | ss_cold | extracted core | startup |
| bias_start: within 2% of settled, vinj included | at most 20 ns | 16.1 ns | ff_hot | extracted core | biasstart |
| model_agreement: 0 dBm lock edges, model against transistors | at most 3% | 2.04% | tt | model and extracted core | model |
| logic_bench: self-checking bench failures | 0 | 0 | | RTL, Icarus | logic |
| logic_reset: unknown outputs after reset | 0 | 0 | | RTL, Icarus | logic |
| flow_setup: setup slack, 5% derate | at least 0 ns | 0.231 ns | slow Liberty (ss, 1.28 V, -40 C) | routed by the flow | flow |
| flow_hold: hold slack, 5% derate | at least 0 ns | 0.199 ns | fast Liberty (ff, 1.95 V, -40 C) | routed by the flow | flow |
| flow_violations: routing DRC, antenna, slew, capacitance and fanout | 0 | 0 | | routed by the flow | flow |
| lock_range (stretch) | at least 22% | 28.15% (4.175 to 5.543 GHz) | tt | extracted core | edges |
| model_sensitivity (stretch) | at most -15 dBm | -16.62 dBm | tt | model | model |
| model_agreement_aim (the project's own, stretch, X3) | at most 1.5% | 2.04%, missed | tt | model and extracted core | model |
| inj_overdrive (the project's own, R1) | at least 100 mV | 117 mV | ss_cold | extracted core | injop |
| lo_dc (the project's own, LO pins at 0 V and avdd) | at most 1 µA | 3e-11 µA, numerically zero | ff_hot | extracted core | lodc |
| out_cm (the project's own, T2) | 1.2 to 1.5 V | 1.274 to 1.369 V | ss_cold and ff_hot | extracted core | lock |
| inpair_vdg (the project's own, T3) | at most 1.95 V | 0.213 V | ss_cold | extracted core | powerdown |
| model_sens (the project's own) | at most -10 dBm | -14.51 dBm | ff_hot | model | modelfit |
| model_band_low, model_band_high (the project's own) | at most 4.5 GHz, at least 5.0 GHz | 4.212 GHz, 5.474 GHz | ff_hot | model | modelfit |
| release_drift (the project's own, X2 and X8): 2 f0 one cycle after core_en | at most 1% | 0.12% | ss_cold | extracted core | release |
| release_drift_aim (the project's own, stretch) | at most 0.4% | 0.12% | ss_cold | extracted core | release |
| release_overdrive (the project's own, X8): MI's overdrive there | at least 100 mV | 121 mV | ss_cold | extracted core | release |
| wake_lock_sens, wake_ready_sens (the project's own, X9): the wake-up at 4.8 GHz, -10 dBm | at most 60 ns, at least 0 ns | 25.7 ns, 39.6 ns | ss_cold | extracted core | lock |
| drawn_start (the project's own, core alone) | at least 200 mV | 246 mV | ss_cold | extracted core | core_alone |
| current_density (the project's own, W1) | at most 1 | 0.922 (MOT's source via array) | ff_hot | drawn and extracted core | density |

signoff/khor.toml ended SIGNOFF PASS with the six fault entries caught: ref_switch_phase by powerdown,
vinj_feed_size by inj_overdrive and, narrowly (4.541 GHz against 4.5 at ff_hot), by model_band_low,
inbuf_coupling_size by model_sens, vinj_filter by release_drift, and chain_sync_clear by logic_bench.
signoff/khor_core.toml also ended SIGNOFF PASS: DRC (Magic and KLayout), LVS (Netgen), the merged extraction
matched to the schematic, its two rows (drawn_start and current_density) at every corner, and both layout
faults caught, pair_gate_on_own_drain by LVS and tail_drop_single_cut by current_density. The drawn core covers
14,455 um2. signoff/khor.toml took 28.6 minutes of wall time on 8 cores, 18.2 of them for its rows, where the
edges and model benches are the longest, and 10.4 for its faults, where the two that rerun modelfit at every
corner are the longest.

Outside CI, on the extracted core (doc/runs). Every run below except `make lockrange` ran on the present circuit, which
has not changed since commit 133bb78 (`make sensitivity` on 2e43958):

| Run | Result |
|---|---|
| `make lockrange` | the signed-off design of 44ee9be and three attempts on it, each at three corners with its loss budget. Less core current (3 mA) gave 19.9% at tt, stronger injection for the same loading 20.0%, and 8.2 nH coils with less fixed capacitance 26.8% (its upper edge at the old 5.6 GHz search bound), against 19.4%. Its as-built entry is the wider-lock design before the settled release and has not been rerun since |
| `make edges` | lock edges at 0 dBm: tt 4.175 to 5.543 GHz, ss_cold 3.995 to 5.611 GHz, ff_hot 4.283 to 5.407 GHz. The least margin beyond the band is 4.8% below 4.5 GHz and 8.1% above 5.0 GHz, both at ff_hot |
| `make crossings` | startup, biasstart, powerdown, injop, release and lock at 4.8 GHz, 0 dBm met every row at six crossings of process, passives, supply and temperature; output common mode 1.242 to 1.387 V, release drift -0.49 to +0.45%, so its 0.4% aim is missed at two crossings |
| `make mismatch` | lock at 4.8 GHz, -10 dBm, tt: every one of 20 mismatch samples locked, 25.45 to 25.67 ns after en |
| `make demo` | whole circuit at tt, 4.8 GHz at 0 dBm: locked 25.7 ns after en, ready 65.3 ns after en, swing 955 mV; doc/wakeup.png from `make wakeup-picture` |
| `signoff sim signoff/khor.toml outnoise --corner tt,ss_cold,ff_hot -j 3` | output noise density at 2.4 GHz from .noise, core tail off: 9.82 nV/sqrt(Hz) at tt, 8.78 to 9.82 over the corners, a far-out floor near -159 dBc/Hz against 847 mV (an estimate, doc/datasheet.rst) |
| `make sensitivity` | least LO power to lock, in steady state (model curve and transistor points from a settled start) and from en within 60 ns (transistors): tt -21.5, -17.7, -12.0 dBm settled and -21.9, -17.5, -11.9 dBm from en at 4.5, 4.8 and 5.0 GHz; ss_cold at most -38.5 (at the search floor), -18.6, -13.8 and at most -40, -18.8, -13.8; ff_hot -14.2, -16.1, -8.6 and -13.8, -16.3, -8.8. So -10 dBm locks every point but 5.0 GHz at ff_hot. The model lies within 1.5 dB of the settled points at 4.8 and 5.0 GHz but 6 to 18 dB under them at 4.5 GHz (doc/runs/sensitivity.rst, doc/sensitivity.png) |

The lock measurement (tcl/khor_lock) judges each record: the output period must be twice the LO's, the phase
must stay within 10 degrees of its final value from the lock time to the end, over at least 100 output cycles,
and its fitted slope over the last 50 cycles must be under 0.1 degrees per ns. The lock time is the last output
edge outside that band. The band counts both lock phases of the divider, which lie 180 degrees apart, so every
output period after the lock time must also last two LO periods within 20 output degrees (period_tolerance_deg).
Two edges inside the band can't be further apart than that unless the phase has folded, so a phase that jumps
from one lock phase to the other after the lock time reads unlocked. The period that enters the band is not
checked, because a real lock can move up to 40 degrees in that one cycle. A jump that itself adds an edge
outside the band makes that edge the lock time.

The band trim runs the core free from its enabled operating point after a kick across each coil, and picks the
code whose 2 f0 lies nearest 4.70 GHz, below the band centre, because the lock range reaches further above 2 f0
than below it.

## What

| What | Where |
|---|---|
| Leaf cells (xschem) | xschem/khor_core.sch, khor_band.sch, khor_inbuf.sch, khor_bias.sch |
| Core layout (Magic Tcl) | layout/khor_core.tcl (`make layout`), which also lists the DC paths in build/layout/khor_core.paths; doc/khor_core_layout.png (`make layout-picture`) |
| Extracted core that the benches simulate (Magic Tcl) | layout/extract.tcl, run by `make layout`: build/pex/khor_core.spice, capacitance only, parallel fingers merged |
| Parent and transformer model (SPICE) | spice/khor_analog.spice, spice/khor_xfmr.spice |
| Verilog-A model of the core (OpenVAF, `make model`) | model/khor_ilfd.va; its fit and lock runs in benches/khor_model.tcl, benches model.tcl and modelfit.tcl; tests of the fits in tests/model.test |
| Sequencer (SystemVerilog) | rtl/khor_seq.sv |
| Sequencer bench and reset test (Icarus) | tests/logic/, run by benches/logic.tcl (`make logic`) |
| Sequencer through the stock OpenROAD flow | flow/config.mk, flow/khor_seq.sdc, run and timed by benches/flow.tcl (`make flow`) |
| Whole circuit with the sequencer in d_cosim | benches/khor_whole.spice |
| Benches | benches/*.sp (plain decks), benches/lock.tcl, edges.tcl, model.tcl, modelfit.tcl, density.tcl (Tcl commands), benches/parts.spice (which also holds the start-up noise of every transient deck); benches/release.sp times the core's drift after core_en; benches/tanknoise.sp, tankload.sp (the output stage's load on coil 2, which sizes CM1 and CM2) and outnoise.sp run only when called by name, since no row uses them; benches/loss.sp (the tank's loss budget and the transformer's odd mode) runs only in `make lockrange`, through runs/lockrange.toml |
| Lock measurement (Tcl package) | tcl/khor_lock/, tests in tests/lock.test |
| Current density of the drawn core's DC paths (Tcl package and bench) | tcl/khor_density/, tests in tests/density.test, benches/density.tcl for the current_density row of signoff/khor_core.toml |
| Sign-off configuration | signoff/khor.toml, signoff/khor.limits.toml (the specification's limits), signoff/khor_core.toml (the drawn core alone), signoff/pending |
| Planted faults (deliberate bugs, each applied to a copy by signoff) | tests/faults/ref_switch_phase.patch (circuit, caught by powerdown), tests/faults/vinj_feed_size.patch (circuit, caught by inj_overdrive and by the model's model_band_low), tests/faults/inbuf_coupling_size.patch (circuit, caught by the model's model_sens), tests/faults/vinj_filter.patch (circuit, caught by release_drift), tests/faults/pair_gate_on_own_drain.patch (layout, caught by LVS), tests/faults/tail_drop_single_cut.patch (layout, caught by current_density), tests/faults/chain_sync_clear.patch (logic, caught by logic_bench) |
| Cell notes | doc/cells/ |
| Design review and failures | doc/design_review.rst, doc/failures.rst |
| Runs outside CI (Tcl) and their results | runs/edges.tcl, crossings.tcl, mismatch.tcl, sensitivity.tcl, lockrange.tcl with runs/crossings.toml, runs/mismatch.toml, runs/sensitivity.toml and runs/lockrange.toml; doc/runs/, doc/sensitivity.png |
| Lock-range attempts (patches against the signed-off design) | runs/lockrange/, run by `make lockrange` |
| Datasheet | doc/datasheet.rst, its characteristics table doc/datasheet_table.rst (`make datasheet`, generated by runs/datasheet.tcl, tests in tests/datasheet.test), the wake-up plot doc/wakeup.png (`make wakeup-picture`) |

## Getting started

The project needs the tools of this machine's chip image on PATH (ngspice 45, OpenVAF, xschem, Icarus Verilog,
Magic, Netgen, OpenROAD with OpenSTA and Yosys, tclsh) with SKY130 under `$PDK_ROOT`, OpenROAD-flow-scripts
under `$FLOW_HOME`, and the sign-off command `signoff`. The Debian packages
that the tests, the demo's plot and CI use (tcl, tcllib, make, rsync, gnuplot-nox, patch) are listed once, in
the Makefile's `deps` target. `make demo` and `make check` run it first, and it installs with apt-get whatever is
missing, which needs root only on a machine that lacks a package.

```
make layout  # draws khor_core in Magic: build/layout/khor_core.mag and .gds
make model   # compiles the Verilog-A model with OpenVAF: build/model/khor_ilfd.osdi
make demo    # whole-circuit wake-up at typical, 4.8 GHz at 0 dBm: lock time, ready time, swing, build/demo_wakeup.png
make check   # lock measurement, model fit and datasheet tests, signoff run on every configuration, then signoff/pending
make logic   # the sequencer's self-checking bench and reset test in Icarus, in build/logic
make flow    # the sequencer through the stock ORFS flow on sky130hd, then OpenSTA at slow and fast, in build/flow
```

The datasheet's table comes from a sign-off run's values, and the wake-up plot from the run that `make demo`
leaves:

```
make datasheet VALUES=build/signoff/khor/spec/values.csv RUN="signoff run signoff/khor.toml on $(git rev-parse --short HEAD)"
make wakeup-picture   # doc/wakeup.png
```

`make demo` builds the netlists and the sequencer, trims the band and runs the whole circuit from en at tt
through `signoff sim` (about 2 CPU minutes on the extracted core), prints the lock time, the ready time and
the swing, and plots the output, en and ready. `make check` runs tests/all.tcl and then `signoff run` on each configuration in signoff/,
which is what CI runs, and takes far longer.

Five longer runs are kept out of CI and recorded in doc/runs, each file saying which command made it. They
take JOBS cores (default 4), for example `make crossings JOBS=2`. The edges bench runs its two searches at once,
so each of its cases takes two cores.

```
make edges       # both lock edges at 0 dBm after trim, at tt, ss_cold and ff_hot
make crossings   # startup, biasstart, powerdown, injop and one lock case at each crossing in runs/crossings.toml
make mismatch    # lock at 4.8 GHz and -10 dBm over 20 mismatch samples at tt
make sensitivity # least LO power to lock, in steady state (model, 4.0 to 5.6 GHz, with settled transistor points) and from en (transistors), at three corners
make lockrange   # the signed-off design, each lock-range attempt and the current commit, each built in its own copy
```

The crossings are extra corners in runs/crossings.toml, the mismatch rows are in runs/mismatch.toml, and the
sensitivity benches are in runs/sensitivity.toml. These files include signoff/khor.toml and sit outside signoff/, so `make check` never runs them. Like the sign-off
run, they simulate khor_core from its extracted layout. signoff names in each record only the cells that it
simulated from their schematics.

Each lock-range attempt is a patch against the signed-off design, commit 44ee9be, kept as
runs/lockrange/NAME.patch, where NAME sorts in run order (1_current, for example). The lines before its first
line that starts with `diff ` or `--- ` are its header, which patch ignores: a title line, then a paragraph on
what changed and why. `make lockrange` makes a copy of each entry from `git archive` in build/lockrange/NAME
(baseline is 44ee9be as it is, each attempt has its patch applied, and as_built is the current commit) and builds
it with `make netlists rtl layout`. A patch that does not apply stops the run before anything is simulated. Each
copy then runs edges, divide, startup, lock at 4.5 and 5.0 GHz at 0 dBm, and loss through runs/lockrange.toml,
one call a corner, with every entry running at once on JOBS cores of its own. That file and benches/loss.sp are copied from the current tree into every copy, since 44ee9be
has neither. ATTEMPTS picks entries by name, and CORNERS and BENCHES narrow the run as for the others:

```
make lockrange JOBS=2 CORNERS=tt BENCHES=startup ATTEMPTS=baseline,1_current
```

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on signoff/pending, which `make check` prints.
