KHOR injection bias: overdrive of the injection device at its operating point, every control on, no LO

.param vdd=1.8

.include ../spice/khor_analog.spice
.include parts.spice

vavdd avdd 0 {vdd}
vlatch latch_vdd 0 {vdd}
xiref avdd iref iref_source
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* band 01, every control on
vband0 band0 0 {vdd}
vband1 band1 0 0
vbias_en bias_en 0 {vdd}
vfast_charge fast_charge 0 0
vcore_en core_en 0 {vdd}
vout_en out_en 0 {vdd}

xdut avdd 0 lo_p lo_n band0 band1 iref bias_en fast_charge core_en out_en out_p out_n khor_analog
xload out_p out_n latch_vdd 0 cml_latch

.control
op
let inj_overdrive_mv = 1000 * (@m.xdut.xcore.xmi.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xcore.xmi.msky130_fd_pr__nfet_01v8_lvt[vth])
let tank_cm_v = v(xdut.ct)
print inj_overdrive_mv tank_cm_v
.endc
.end
