KHOR startup: khor_analog from power-down with no LO, released in the sequencer's order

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

* controls: bias and fast charge at 2 ns, core at 7 ns, fast charge off at 12 ns, output stage from 17 to 108 ns
vbias_en bias_en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
vfast_charge fast_charge_drive 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
vcore_en core_en_drive 0 pwl(0 0 7n 0 7.1n {vdd})
vout_en out_en_drive 0 pwl(0 0 17n 0 17.1n {vdd} 108n {vdd} 108.1n 0)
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

* osc_mv is taken over the 2 ns ending 100 ns after core_en rises (7.05 ns). The free-running period is
* timed over 20 cycles with the output stage on, then again once it has been off for 12 ns. A tank at noise
* level crosses zero far faster than 3.5 GHz, so f2_shift_pct and f2_ghz (2 f0 at band 01, output stage on) are
* printed only for 1.5 to 3.5 GHz.
.control
set num_threads=1
save xdut.c1p xdut.c1n
tran 5p 130n 0 5p
let tank = 1000 * (v(xdut.c1p) - v(xdut.c1n))
meas tran tank_pp pp tank from=105.05n to=107.05n
meas tran on_first when tank=0 rise=1 td=97n
meas tran on_last when tank=0 rise=21 td=97n
meas tran off_first when tank=0 rise=1 td=120n
meas tran off_last when tank=0 rise=21 td=120n
let osc_mv = tank_pp / 2
print osc_mv
let on_ghz = 20e-9 / (on_last - on_first)
let off_ghz = 20e-9 / (off_last - off_first)
if on_ghz gt 1.5 and on_ghz lt 3.5 and off_ghz gt 1.5 and off_ghz lt 3.5
  let f2_shift_pct = 100 * (off_ghz / on_ghz - 1)
  let f2_ghz = 2 * on_ghz
  print f2_shift_pct f2_ghz
else
  echo "startup: the tank is not oscillating, so no f2_shift_pct or f2_ghz"
end
.endc

.end
