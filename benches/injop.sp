KHOR injection bias: overdrive of the injection device at its operating point, every control on, no LO

.param vdd=1.8

.include ../spice/khor_analog.spice
.include parts.spice
.include enabled.spice

rlo_p lo_p 0 50
rlo_n lo_n 0 50

* monitor: one finger of MI held at MI's node voltages
* The extracted core renumbers its devices, so MI's own operating point can't be named. One 2 um finger is
* what MI is drawn of, so it has MI's threshold.
emon_d mon_d 0 xdut.xcore.inj_d 0 1
emon_g mon_g 0 xdut.xcore.inj_g 0 1
emon_s mon_s 0 xdut.xcore.inj_s 0 1
xmon mon_d mon_g mon_s 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.control
set num_threads=1
op
let inj_overdrive_mv = 1000 * (@m.xmon.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xmon.msky130_fd_pr__nfet_01v8_lvt[vth])
let tank_cm_v = v(xdut.ct)
print inj_overdrive_mv tank_cm_v
.endc
.end
