* KHOR bias start from power-down with the fast-charge pulse

.include ../spice/khor_analog.spice

* supplies
vavdd avdd 0 {vdd}
vrail rail 0 {vdd}

* reference current, pfet source on avdd
xbsd bsd bsd rail rail sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
ibsd bsd 0 50u
xbsm iref bsd avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* LO off, 50 ohm a side
vlop lop 0 0
vlon lon 0 0
rlop lop lo_p 50
rlon lon lo_n 50

* band 01 and the sequencer's controls, 1 kOhm and 100 ps edges
vband0 b0 0 {vdd}
vband1 b1 0 0
rband0 b0 band0 1k
rband1 b1 band1 1k
vbias bias_en_s 0 pulse(0 {vdd} 10n 100p 100p 1u 2u)
vfast fast_charge_s 0 pulse(0 {vdd} 10n 100p 100p 10n 2u)
vcore core_en_s 0 pulse(0 {vdd} 15n 100p 100p 1u 2u)
vout out_en_s 0 pulse(0 {vdd} 25n 100p 100p 1u 2u)
rbias bias_en_s bias_en 1k
rfast fast_charge_s fast_charge 1k
rcore core_en_s core_en 1k
rout out_en_s out_en 1k

* latch load stand-in
rloadp out_p avdd 450
rloadn out_n avdd 450

xdut avdd 0 lo_p lo_n band0 band1 iref bias_en fast_charge core_en out_en out_p out_n khor_analog

* monitor mirrors on vbn, vbp and vinj
xmonn mond xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
vmonn monrn mond 0
vmonrn monrn 0 0.4
xmonp monpd xdut.vbp avdd avdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
vmonp monpd monrp 0
vmonrp monrp 0 0.9
xmoni moni xdut.vinj 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vmoni monri moni 0
vmonri monri 0 0.8

.control
set num_threads=1
save i(vmonn) i(vmonp) i(vmoni) xdut.vcmi
tran 20p 130n 0 50p

* settled value and the last time outside 2 percent
let final_n = 0
let final_p = 0
meas tran final_n avg i(vmonn) from=110n to=130n
meas tran final_p avg i(vmonp) from=110n to=130n
let final_i = 0
meas tran final_i avg i(vmoni) from=110n to=130n
if final_n > 1e-5 and final_p > 1e-5 and final_i > 1e-5
  let late_n = vecmax(time * (abs(i(vmonn) / final_n - 1) gt 0.02))
  let late_p = vecmax(time * (abs(i(vmonp) / final_p - 1) gt 0.02))
  let late_i = vecmax(time * (abs(i(vmoni) / final_i - 1) gt 0.02))
  let settle_ns = (max(max(late_n, late_p), late_i) - 10n) / 1n
  let vinj_settle_ns = (late_i - 10n) / 1n
  print settle_ns vinj_settle_ns
end

* vcmi comes down from avdd, where power-down parks it, to within 10 mV of its settled value
let final_cmi = 0
meas tran final_cmi avg v(xdut.vcmi) from=110n to=130n
let late_cmi = vecmax(time * (abs(v(xdut.vcmi) - final_cmi) gt 0.01))
let vcmi_settle_ns = (late_cmi - 10n) / 1n
print vcmi_settle_ns
.endc
.end
