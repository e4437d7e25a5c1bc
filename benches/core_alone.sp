KHOR core_alone: the drawn core by itself with the transformer, free-running from seeded noise, no LO

.param vdd=1.8

.include ../spice/khor_xfmr.spice
.include parts.spice

vavdd avdd 0 {vdd}

* Bias fixtures: the replicas of khor_bias at their design currents, fed by ideal sources, so that the row
* needs no cell without a layout. vob comes from a plain 5 um diode since the output stage stays off.
ibp vbp 0 200u
xmbp1 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbp2 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
ibr avdd vbr 200u
xmbr vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
iinj avdd vinj 400u
xminj1 vinj vinj 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminj2 vinj vinj 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminj3 vinj vinj 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminj4 vinj vinj 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminj5 vinj vinj 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminj6 vinj vinj 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iob avdd vob 250u
xmob vob vob 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LO inputs quiet, core released at 2 ns, output stage off
vinj_p inj_p 0 0
vinj_n inj_n 0 0
vcore core_drive 0 pwl(0 0 2n 0 2.1n {vdd})
rcore core_drive core_en 1k
vout_en out_en 0 0
* the tap clamps hold until one sequencer cycle after the release
vfast fast_drive 0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
rfast fast_drive fast_charge 1k

xdut avdd 0 vbp vinj vob vbr core_en out_en fast_charge inj_p inj_n c1p c1n c2p c2n ct out_p out_n khor_core
xxfmr c1p c1n ct c2p c2n ct 0 khor_xfmr
rout_p avdd out_p 10k
rout_n avdd out_n 10k

* start-up noise across the coils
* The maximum step must divide the 50 ps sample time, or trrandom stops after its first sample.
inoise1 c1p c1n dc 0 trrandom(2 50p 0 {noise_sigma})
inoise2 c2p c2n dc 0 trrandom(2 50p 0 {noise_sigma})

* osc_mv is the tank's differential peak over the 2 ns ending 100 ns after core_en rises (2.05 ns).
* f2_ghz is twice the free-running frequency over the 20 cycles before that window, with no band bank on the
* coils, so it lies above the band codes' figures.
.control
set num_threads=1
save c1p c1n
tran 5p 103n 0 5p
let tank = 1000 * (v(c1p) - v(c1n))
meas tran tank_pp pp tank from=100.05n to=102.05n
meas tran first when tank=0 rise=1 td=90n
meas tran last when tank=0 rise=21 td=90n
let osc_mv = tank_pp / 2
print osc_mv
let f2_ghz = 40e-9 / (last - first)
if f2_ghz gt 3 and f2_ghz lt 8
  print f2_ghz
else
  echo "core_alone: the tank is not oscillating, so no f2_ghz"
end
.endc

.end
