KHOR LO pins at DC: current drawn from a source that holds both pins at 0 V, then at avdd, divider enabled

.param vdd=1.8

.include ../spice/khor_analog.spice
.include parts.spice

vavdd avdd 0 {vdd}
vlatch latch_vdd 0 {vdd}
xiref avdd iref iref_source

* both pins from one common-mode source through 50 Ohm a side
vcm cm 0 {cm_share * vdd}
.param cm_share=0
rlo_p cm lo_p 50
rlo_n cm lo_n 50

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
let at_ground = abs(i(vcm))
alterparam cm_share = 1
reset
op
let at_supply = abs(i(vcm))
let lo_dc_ua = 1e6 * at_supply
if op1.at_ground > at_supply
  let lo_dc_ua = 1e6 * op1.at_ground
end
print lo_dc_ua
.endc
.end
