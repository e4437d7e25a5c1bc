KHOR tank load: the output stage's load on each node of coil 2 at 2.4 GHz, against CM1, every control on

.param vdd=1.8

.include ../spice/khor_analog.spice
.include parts.spice
.include enabled.spice

rlo_p lo_p 0 50
rlo_n lo_n 0 50

* KLU gives wrong small-signal results in ngspice 45
.options sparse

* MIMs the size of CO1 and CM1, each driven alone, give their own capacitance at the corner
vref_co ref_co 0 dc 0 ac 1
xref_co ref_co 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
vref_cm ref_cm 0 dc 0 ac 1
xref_cm ref_cm 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1

idrive xdut.c2n xdut.c2p dc 0 ac 1m

* The current into the output stage is CO1's admittance times the voltage across it, so the load on c2p is
* that current over v(c2p). The same holds for CO2 on c2n.
.control
set num_threads=1
ac lin 1 2.4g 2.4g
let omega = 2 * pi * 2.4e9
let y_co = -i(vref_co)
let y_p = y_co * (v(xdut.c2p) - v(xdut.xcore.out_g1)) / v(xdut.c2p)
let y_n = y_co * (v(xdut.c2n) - v(xdut.xcore.out_g2)) / v(xdut.c2n)
let out_p_ff = 1e15 * imag(y_p) / omega
let out_n_ff = 1e15 * imag(y_n) / omega
let out_p_us = 1e6 * real(y_p)
let out_n_us = 1e6 * real(y_n)
let cm_ff = 1e15 * imag(-i(vref_cm)) / omega
print out_p_ff out_n_ff out_p_us out_n_us cm_ff
.endc
.end
