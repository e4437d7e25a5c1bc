KHOR loss: share of the tank's loss in each part, core tail off, an AC current across coil 1

.param vdd=1.8
* 1 leaves MI's gate on vinj, 0 grounds it through the same source
.param inj_on=1

.include ../spice/khor_xfmr.spice
.include parts.spice

vavdd avdd 0 {vdd}
vlatch latch_vdd 0 {vdd}
xiref avdd iref iref_source
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* band 01, bias on, core tail and output tail off
vband0 band0 0 {vdd}
vband1 band1 0 0
vbias_en bias_en 0 {vdd}
vfast_charge fast_charge 0 0
vcore_en core_en 0 0
vout_en out_en 0 0

* khor_analog's cells, each reaching the tank through its own sense sources
xbias avdd 0 iref bias_en fast_charge vbn vbp vinj vob vbr vcmi khor_bias
xinbuf avdd 0 lo_p lo_n vcmi vbn inj_p inj_n khor_inbuf
einj vinj_core 0 vinj 0 {inj_on}
xcore avdd 0 vbp vinj_core vob vbr core_en out_en fast_charge inj_p inj_n k1p k1n k2p k2n kt out_p out_n khor_core
xband 0 band0 band1 b1p b1n b2p b2n khor_band
xxfmr x1p x1n xt x2p x2n xt 0 khor_xfmr
xload out_p out_n latch_vdd 0 cml_latch

vk1p c1p k1p 0
vk1n c1n k1n 0
vk2p c2p k2p 0
vk2n c2n k2n 0
vkt ct kt 0
vb1p c1p b1p 0
vb1n c1n b1n 0
vb2p c2p b2p 0
vb2n c2n b2n 0
vx1p c1p x1p 0
vx1n c1n x1n 0
vx2p c2p x2p 0
vx2n c2n x2n 0
vxt ct xt 0

* 1 A into c1p out of c1n; odd=1 adds 1 A into c2n out of c2p, which drives the odd mode alone
.param odd=0
idrive c1n c1p dc 0 ac 1
iodd c2p c2n dc 0 ac {odd}

* Each part's share is the real power into it through its tank pins at the peak of coil 1's impedance. MI's
* share is the core's loss with MI on less its loss with MI's gate grounded. The pairs are off, so the tank
* common mode sits near avss instead of one V_GS up; MI's drain and source are at avss either way.
.control
set num_threads=1
save c1p c1n c2p c2n ct vk1p#branch vk1n#branch vk2p#branch vk2n#branch vkt#branch vb1p#branch vb1n#branch
+ vb2p#branch vb2n#branch vx1p#branch vx1n#branch vx2p#branch vx2n#branch vxt#branch
ac lin 401 1.6g 3.2g
alterparam inj_on=0
reset
ac lin 401 1.6g 3.2g

* the transformer's odd mode, which must stay above the LO band
alterparam inj_on=1
alterparam odd=1
reset
ac lin 451 3.5g 8g
let zodd = mag(v(c1p) - v(c1n))
let top = vecmax(zodd)
let k = 0
let at = 0
while k < length(zodd)
  if zodd[k] eq top
    let at = k
  end
  let k = k + 1
end
let f_odd_ghz = real(frequency[at]) / 1e9

* real power into each part, through its pins on c1p, c1n, c2p, c2n and ct
foreach plot ac1 ac2
  setplot $plot
  let z = mag(v(c1p) - v(c1n))
  let p_core = real(v(c1p))*real(vk1p#branch) + imag(v(c1p))*imag(vk1p#branch)
  let p_core = p_core + real(v(c1n))*real(vk1n#branch) + imag(v(c1n))*imag(vk1n#branch)
  let p_core = p_core + real(v(c2p))*real(vk2p#branch) + imag(v(c2p))*imag(vk2p#branch)
  let p_core = p_core + real(v(c2n))*real(vk2n#branch) + imag(v(c2n))*imag(vk2n#branch)
  let p_core = 0.5 * (p_core + real(v(ct))*real(vkt#branch) + imag(v(ct))*imag(vkt#branch))
  let p_band = real(v(c1p))*real(vb1p#branch) + imag(v(c1p))*imag(vb1p#branch)
  let p_band = p_band + real(v(c1n))*real(vb1n#branch) + imag(v(c1n))*imag(vb1n#branch)
  let p_band = p_band + real(v(c2p))*real(vb2p#branch) + imag(v(c2p))*imag(vb2p#branch)
  let p_band = 0.5 * (p_band + real(v(c2n))*real(vb2n#branch) + imag(v(c2n))*imag(vb2n#branch))
  let p_xfmr = real(v(c1p))*real(vx1p#branch) + imag(v(c1p))*imag(vx1p#branch)
  let p_xfmr = p_xfmr + real(v(c1n))*real(vx1n#branch) + imag(v(c1n))*imag(vx1n#branch)
  let p_xfmr = p_xfmr + real(v(c2p))*real(vx2p#branch) + imag(v(c2p))*imag(vx2p#branch)
  let p_xfmr = p_xfmr + real(v(c2n))*real(vx2n#branch) + imag(v(c2n))*imag(vx2n#branch)
  let p_xfmr = 0.5 * (p_xfmr + real(v(ct))*real(vxt#branch) + imag(v(ct))*imag(vxt#branch))
end

* index of the impedance peak of each run
setplot ac1
let top = vecmax(z)
let k = 0
let at = 0
while k < length(z)
  if z[k] eq top
    let at = k
  end
  let k = k + 1
end
let f_peak_ghz = real(frequency[at]) / 1e9
let z_peak_ohm = top
let p_total = p_core[at] + p_band[at] + p_xfmr[at]
let share_xfmr_pct = 100 * p_xfmr[at] / p_total
let share_band_pct = 100 * p_band[at] / p_total
let p_inj = p_core[at] - ac2.p_core[at]
let share_inj_pct = 100 * p_inj / p_total
let share_core_rest_pct = 100 * ac2.p_core[at] / p_total
let r_inj_ohm = mag(v(c1p)[at] - v(c1n)[at])^2 / (2 * p_inj)
let z_peak_inj_off_ohm = vecmax(ac2.z)
let f_odd_ghz = ac3.f_odd_ghz
print f_peak_ghz f_odd_ghz z_peak_ohm z_peak_inj_off_ohm share_xfmr_pct share_band_pct share_inj_pct share_core_rest_pct r_inj_ohm
.endc

.end
