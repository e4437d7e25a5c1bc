KHOR injection bias: overdrive of the injection device at its operating point, every control on, no LO

.param vdd=1.8

.include ../spice/khor_analog.spice
.include parts.spice
.include enabled.spice

rlo_p lo_p 0 50
rlo_n lo_n 0 50

.control
op
let inj_overdrive_mv = 1000 * (@m.xdut.xcore.xmi.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xcore.xmi.msky130_fd_pr__nfet_01v8_lvt[vth])
let tank_cm_v = v(xdut.ct)
print inj_overdrive_mv tank_cm_v
.endc
.end
