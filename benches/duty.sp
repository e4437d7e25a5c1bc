KHOR duty: khor_analog enabled and locked at 4.8 GHz, 0 dBm, band 01

.param vdd=1.8
.param lo_ghz=4.8 lo_dbm=0
.csparam lo_hz={lo_ghz * 1e9}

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

* sources
xiref avdd iref iref_source
xlo lo_p lo_n lo_source lo_ghz={lo_ghz} lo_dbm={lo_dbm}

* controls in the sequencer's order, then held on
vbias_en bias_en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
vfast_charge fast_charge_drive 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
vcore_en core_en_drive 0 pwl(0 0 7n 0 7.1n {vdd})
vout_en out_en_drive 0 pwl(0 0 17n 0 17.1n {vdd})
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

* The output is resampled every 0.25 ps, so the high time between crossings is exact to well under 0.1%.
* The window is the 20 output cycles from the first rising crossing after 55 ns. Noise crosses zero too, so
* nothing is printed unless those cycles last 40 LO periods to within 2%.
.control
set num_threads=1
save out_p out_n
tran 0.25p 66n 0 5p
let out = v(out_p) - v(out_n)
linearize out
let high = out gt 0
meas tran first_rise when out=0 rise=1 td=55n
meas tran last_rise when out=0 rise=21 td=55n
meas tran high_time integ high from=$&first_rise to=$&last_rise
let span = (last_rise - first_rise) * lo_hz / 40
if abs(span - 1) lt 0.02
  let duty_pct = 100 * high_time / (last_rise - first_rise)
  print duty_pct
else
  echo "duty: the output is not dividing by two, so no figure"
end
.endc

.end
