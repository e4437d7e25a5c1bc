KHOR tank noise: current noise across coil 1 with the core enabled and no LO, for the start-up noise sources

.param vdd=1.8

.include ../spice/khor_analog.spice
.include parts.spice
.include enabled.spice

* KLU gives wrong .noise results in ngspice 45
.options sparse

rlo_p lo_p 0 50
rlo_n lo_n 0 50

iprobe xdut.c1n xdut.c1p dc 0 ac 1

* The input-referred noise of v(c1p, c1n) against a current across the coil is the density that the
* transient's trrandom sources stand in for. Held samples of 50 ps give 2 sigma^2 T at low frequency and lose
* sinc(f T) at 2.4 GHz.
.control
noise v(xdut.c1p, xdut.c1n) iprobe lin 3 2.3g 2.5g
setplot noise1
let density = inoise_spectrum[1]
let sinc = sin(pi * 2.4e9 * 50e-12) / (pi * 2.4e9 * 50e-12)
let in_pa = density * 1e12
let noise_sigma_ua = 1e6 * density / sqrt(2 * 50e-12) / sinc
print in_pa noise_sigma_ua
.endc
.end
