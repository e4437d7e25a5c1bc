KHOR LO pins at DC: current drawn from a source that holds both pins at 0 V, then at avdd, divider enabled

.param vdd=1.8

.include ../spice/khor_analog.spice
.include parts.spice
.include enabled.spice

* both pins from one common-mode source through 50 Ohm a side
vcm cm 0 {cm_share * vdd}
.param cm_share=0
rlo_p cm lo_p 50
rlo_n cm lo_n 50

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
