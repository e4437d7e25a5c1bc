v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=avdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=avss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=lo_p}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=lo_n}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=vcmi}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=inj_p}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=inj_n}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RT11
L=1.35
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=lo_c}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=avss}
T {three 150 ohm legs, 50 ohm a side} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 0 0 0 {name=RT12
L=1.35
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=lo_c}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_5p73.sym} 640 0 0 0 {name=RT13
L=1.35
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l6 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=lo_c}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 0 0 0 {name=RT21
L=1.35
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l9 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 960 30 0 0 {name=l10 sig_type=std_logic lab=lo_c}
C {devices/lab_pin.sym} 940 0 0 0 {name=l11 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1280 0 0 0 {name=RT22
L=1.35
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l12 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=lo_c}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l14 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 0 0 0 {name=RT23
L=1.35
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l15 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l16 sig_type=std_logic lab=lo_c}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=CT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l18 sig_type=std_logic lab=lo_c}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l19 sig_type=std_logic lab=avss}
T {0.8 pF common-mode ground} 1880 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 0 0 0 {name=CC1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l20 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l21 sig_type=std_logic lab=g_p}
T {0.5 pF, 0.85 of the swing reaches the gate} 2200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CC2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 0 {name=l22 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 0 290 0 0 {name=l23 sig_type=std_logic lab=g_n}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 260 0 0 {name=RB1
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l24 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 320 290 0 0 {name=l25 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 300 260 0 0 {name=l26 sig_type=std_logic lab=avss}
T {1k, 0.6 ns with the coupling cap} 280 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 260 0 0 {name=RB2
L=3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 230 0 0 {name=l27 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 640 290 0 0 {name=l28 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 620 260 0 0 {name=l29 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=M1
W=48
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 0 {name=l30 sig_type=std_logic lab=inj_p}
C {devices/lab_pin.sym} 940 260 0 0 {name=l31 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 980 290 0 0 {name=l32 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 980 260 0 0 {name=l33 sig_type=std_logic lab=avss}
T {1.5 mA a side, 6 um fingers} 920 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=M2
W=48
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l34 sig_type=std_logic lab=inj_n}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l35 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l36 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 1300 260 0 0 {name=l37 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 260 0 0 {name=RL1
L=4.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l38 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l39 sig_type=std_logic lab=inj_p}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l40 sig_type=std_logic lab=avss}
T {340 ohm, output DC near 1.3 V, pair clear of triode at ss_cold} 1560 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1920 260 0 0 {name=RL2
L=4.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l41 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l42 sig_type=std_logic lab=inj_n}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l43 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 260 0 0 {name=MT
W=150
L=0.5
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2260 230 0 0 {name=l44 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2260 290 0 0 {name=l46 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2260 260 0 0 {name=l47 sig_type=std_logic lab=avss}
T {3 mA at 20 uA/um} 2200 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 520 0 0 {name=CWLP
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 490 0 0 {name=l48 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 0 550 0 0 {name=l49 sig_type=std_logic lab=avss}
T {estimated wire load} -40 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 520 0 0 {name=CWLN
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 490 0 0 {name=l50 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 320 550 0 0 {name=l51 sig_type=std_logic lab=avss}
T {estimated wire load} 280 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 520 0 0 {name=CWGP
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 490 0 0 {name=l52 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 640 550 0 0 {name=l53 sig_type=std_logic lab=avss}
T {estimated wire load} 600 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 520 0 0 {name=CWGN
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 490 0 0 {name=l54 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 960 550 0 0 {name=l55 sig_type=std_logic lab=avss}
T {estimated wire load} 920 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 520 0 0 {name=CWIP
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l56 sig_type=std_logic lab=inj_p}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l57 sig_type=std_logic lab=avss}
T {estimated wire load} 1240 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 520 0 0 {name=CWIN
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l58 sig_type=std_logic lab=inj_n}
C {devices/lab_pin.sym} 1600 550 0 0 {name=l59 sig_type=std_logic lab=avss}
T {estimated wire load} 1560 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 520 0 0 {name=CWTL
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1920 490 0 0 {name=l60 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 1920 550 0 0 {name=l61 sig_type=std_logic lab=avss}
T {estimated wire load} 1880 565 0 0 0.2 0.2 {}
