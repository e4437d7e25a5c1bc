KHOR output noise: additive noise on out_p - out_n with the output stage on and the core's tail off

.param vdd=1.8
* least differential peak of the lock rows (sign-off run on commit 2e43958, ff_hot at 5.0 GHz), so the floor
* below is the highest of the corners
.csparam carrier_mv=847

.include ../spice/khor_analog.spice
.include parts.spice

* KLU gives wrong .noise results in ngspice 45
.options sparse

* supplies, the latch on its own rail
vavdd avdd 0 {vdd}
vlatch latch_vdd 0 {vdd}
xiref avdd iref iref_source

* band 01, bias and output stage on, core tail off
* With core_en high the linearised tank has a negative conductance and .noise has no meaning, so the tank is
* left passive, and its own noise reaches the output through the output stage.
vband0 band0 0 {vdd}
vband1 band1 0 0
vbias_en bias_en 0 {vdd}
vfast_charge fast_charge 0 0
vcore_en core_en 0 0
vout_en out_en 0 {vdd}

* LO source at zero, its 50 Ohm a side remains
rlo_p lo_p 0 50
rlo_n lo_n lo_src 50
vlo lo_src 0 dc 0 ac 1

xdut avdd 0 lo_p lo_n band0 band1 iref bias_en fast_charge core_en out_en out_p out_n khor_analog
xload out_p out_n latch_vdd 0 cml_latch

* Additive white noise of density vn on a carrier of peak A splits evenly into AM and PM, which gives a
* far-out floor of L = 10 log10(vn^2 / A^2) dBc/Hz. vn is read at 2.4 GHz and at the worst point of the band.
.control
set num_threads=1
noise v(out_p, out_n) vlo lin 6 2.25g 2.5g
setplot noise1
let density = onoise_spectrum
let out_nv_2g4 = 1e9 * density[3]
let out_nv_max = 1e9 * vecmax(density)
let carrier = carrier_mv / 1000
let floor_dbc_2g4 = 20 * log10(density[3] / carrier)
let floor_dbc_max = 20 * log10(vecmax(density) / carrier)
print out_nv_2g4 out_nv_max floor_dbc_2g4 floor_dbc_max
.endc
.end
