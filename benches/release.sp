KHOR release: the free-running core from power-down, LO off, controls in the sequencer's order

.param vdd=1.8

.include ../spice/khor_analog.spice
.include parts.spice

* supplies, the latch on its own rail
vavdd avdd 0 {vdd}
vlatch latch_vdd 0 {vdd}

* band 01
vband0 band0_drive 0 {vdd}
vband1 band1_drive 0 0
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k

* LO source at zero, its 50 Ohm a side remains
rlo_p lo_p 0 50
rlo_n lo_n 0 50
xiref avdd iref iref_source

* controls one 5 ns cycle apart: bias and fast charge at 2 ns, core at 7 ns, fast charge off at 12 ns, output
* stage from 17 ns. The output stage drops again at 92 ns, 85 ns after the release, to time 2 f0 without it.
vbias_en bias_en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
vfast_charge fast_charge_drive 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
vcore_en core_en_drive 0 pwl(0 0 7n 0 7.1n {vdd})
vout_en out_en_drive 0 pwl(0 0 17n 0 17.1n {vdd} 92n {vdd} 92.1n 0)
rbias_en bias_en_drive bias_en 1k
rfast_charge fast_charge_drive fast_charge 1k
rcore_en core_en_drive core_en 1k
rout_en out_en_drive out_en 1k

xdut avdd 0 lo_p lo_n band0 band1 iref bias_en fast_charge core_en out_en out_p out_n khor_analog
xload out_p out_n latch_vdd 0 cml_latch

* start-up noise across the coils
* The maximum step must divide the 50 ps sample time, or trrandom stops after its first sample.
inoise1 xdut.c1p xdut.c1n dc 0 trrandom(2 50p 0 {noise_sigma})
inoise2 xdut.c2p xdut.c2n dc 0 trrandom(2 50p 0 {noise_sigma})

* MI's overdrive: one finger of MI with its gate on MI's gate and its drain and source on the mean of MI's
* taps. The extracted core renumbers MI, so its own operating point can't be named.
emon_g mon_g 0 xdut.xcore.inj_g 0 1
emon_t mon_t 0 vol='(v(xdut.xcore.inj_d) + v(xdut.xcore.inj_s)) / 2'
xmon mon_t mon_g mon_t 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* The early window is the ten tank cycles from the first rising crossing after 12.05 ns, one sequencer cycle
* after core_en. The settled mean is the 40 cycles before the output stage drops at 92 ns, and the output
* stage's own step is timed over 20 cycles from 104 ns.
.control
set num_threads=1
save xdut.c1p xdut.c1n @m.xmon.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmon.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 5p 114n 0 5p
let tank = v(xdut.c1p) - v(xdut.c1n)
let overdrive = 1000 * (@m.xmon.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xmon.msky130_fd_pr__nfet_01v8_lvt[vth])
meas tran early_first when tank=0 rise=1 td=12.05n
meas tran early_last when tank=0 rise=11 td=12.05n
meas tran late_last when tank=0 fall=1 td=91.9n
meas tran off_first when tank=0 rise=1 td=104n
meas tran off_last when tank=0 rise=21 td=104n
let late_span = 0
let late_from = late_last - 41 / (10 / (early_last - early_first))
meas tran late_first when tank=0 rise=1 td=$&late_from
meas tran late_end when tank=0 rise=41 td=$&late_from
let early_ghz = 10e-9 / (early_last - early_first)
let late_ghz = 40e-9 / (late_end - late_first)
let off_ghz = 20e-9 / (off_last - off_first)
meas tran overdrive_mv avg overdrive from=$&early_first to=$&early_last
if early_ghz gt 1.5 and early_ghz lt 3.5 and late_ghz gt 1.5 and late_ghz lt 3.5
  let drift_signed_pct = 100 * (early_ghz / late_ghz - 1)
  let drift_pct = abs(drift_signed_pct)
  let outen_step_pct = 100 * (off_ghz / late_ghz - 1)
  let f2_ghz = 2 * late_ghz
  print drift_pct drift_signed_pct overdrive_mv outen_step_pct f2_ghz
else
  echo "release: the tank is not oscillating in one of the windows, so no drift_pct"
end
.endc

.end
