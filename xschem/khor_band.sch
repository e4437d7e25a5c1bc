v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=avss}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=band0}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=band1}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=c1p}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=c1n}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=c2p}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=c2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=C10P model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l8 sig_type=std_logic lab=c1p}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l9 sig_type=std_logic lab=x10p}
T {one LSB is about 4 % of frequency} 40 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -600 0 0 {name=C10N model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -630 0 0 {name=l10 sig_type=std_logic lab=c1n}
C {devices/lab_pin.sym} 240 -570 0 0 {name=l11 sig_type=std_logic lab=x10n}
C {sky130_fd_pr/nfet_01v8.sym} 480 -600 0 0 {name=M10
L=0.15
W=7.4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -630 0 0 {name=l12 sig_type=std_logic lab=x10p}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l13 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 500 -570 0 0 {name=l14 sig_type=std_logic lab=x10n}
C {devices/lab_pin.sym} 500 -600 0 0 {name=l15 sig_type=std_logic lab=avss}
T {switch width scales with the unit so every branch has the same Q} 520 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 -600 0 0 {name=R10P
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l16 sig_type=std_logic lab=x10p}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l17 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l18 sig_type=std_logic lab=avss}
T {holds the off switch at avss, far above the tank resistance} 760 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -600 0 0 {name=R10N
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -630 0 0 {name=l19 sig_type=std_logic lab=x10n}
C {devices/lab_pin.sym} 960 -570 0 0 {name=l20 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 940 -600 0 0 {name=l21 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -350 0 0 {name=C11P model=cap_mim_m3_1 W=6.75 L=6.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -380 0 0 {name=l22 sig_type=std_logic lab=c1p}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l23 sig_type=std_logic lab=x11p}
T {twice the LSB area} 40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -350 0 0 {name=C11N model=cap_mim_m3_1 W=6.75 L=6.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -380 0 0 {name=l24 sig_type=std_logic lab=c1n}
C {devices/lab_pin.sym} 240 -320 0 0 {name=l25 sig_type=std_logic lab=x11n}
C {sky130_fd_pr/nfet_01v8.sym} 480 -350 0 0 {name=M11
L=0.15
W=14.8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -380 0 0 {name=l26 sig_type=std_logic lab=x11p}
C {devices/lab_pin.sym} 460 -350 0 0 {name=l27 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l28 sig_type=std_logic lab=x11n}
C {devices/lab_pin.sym} 500 -350 0 0 {name=l29 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 -350 0 0 {name=R11P
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l30 sig_type=std_logic lab=x11p}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l31 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 700 -350 0 0 {name=l32 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -350 0 0 {name=R11N
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -380 0 0 {name=l33 sig_type=std_logic lab=x11n}
C {devices/lab_pin.sym} 960 -320 0 0 {name=l34 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 940 -350 0 0 {name=l35 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C20P model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l36 sig_type=std_logic lab=c2p}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l37 sig_type=std_logic lab=x20p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -100 0 0 {name=C20N model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -130 0 0 {name=l38 sig_type=std_logic lab=c2n}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l39 sig_type=std_logic lab=x20n}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=M20
L=0.15
W=7.4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l40 sig_type=std_logic lab=x20p}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l41 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l42 sig_type=std_logic lab=x20n}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l43 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 -100 0 0 {name=R20P
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l44 sig_type=std_logic lab=x20p}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l45 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l46 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -100 0 0 {name=R20N
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -130 0 0 {name=l47 sig_type=std_logic lab=x20n}
C {devices/lab_pin.sym} 960 -70 0 0 {name=l48 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l49 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C21P model=cap_mim_m3_1 W=6.75 L=6.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l50 sig_type=std_logic lab=c2p}
C {devices/lab_pin.sym} 0 180 0 0 {name=l51 sig_type=std_logic lab=x21p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 150 0 0 {name=C21N model=cap_mim_m3_1 W=6.75 L=6.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 120 0 0 {name=l52 sig_type=std_logic lab=c2n}
C {devices/lab_pin.sym} 240 180 0 0 {name=l53 sig_type=std_logic lab=x21n}
C {sky130_fd_pr/nfet_01v8.sym} 480 150 0 0 {name=M21
L=0.15
W=14.8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 120 0 0 {name=l54 sig_type=std_logic lab=x21p}
C {devices/lab_pin.sym} 460 150 0 0 {name=l55 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 500 180 0 0 {name=l56 sig_type=std_logic lab=x21n}
C {devices/lab_pin.sym} 500 150 0 0 {name=l57 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 150 0 0 {name=R21P
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 120 0 0 {name=l58 sig_type=std_logic lab=x21p}
C {devices/lab_pin.sym} 720 180 0 0 {name=l59 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 700 150 0 0 {name=l60 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 150 0 0 {name=R21N
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 120 0 0 {name=l61 sig_type=std_logic lab=x21n}
C {devices/lab_pin.sym} 960 180 0 0 {name=l62 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 940 150 0 0 {name=l63 sig_type=std_logic lab=avss}
C {devices/capa.sym} 0 500 0 0 {name=Cw_c1p
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 470 0 0 {name=l64 sig_type=std_logic lab=c1p}
C {devices/lab_pin.sym} 0 530 0 0 {name=l65 sig_type=std_logic lab=avss}
T {estimated wire load} 40 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 500 0 0 {name=Cw_c1n
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 160 470 0 0 {name=l66 sig_type=std_logic lab=c1n}
C {devices/lab_pin.sym} 160 530 0 0 {name=l67 sig_type=std_logic lab=avss}
T {estimated wire load} 200 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 500 0 0 {name=Cw_c2p
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 470 0 0 {name=l68 sig_type=std_logic lab=c2p}
C {devices/lab_pin.sym} 320 530 0 0 {name=l69 sig_type=std_logic lab=avss}
T {estimated wire load} 360 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 500 0 0 {name=Cw_c2n
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 470 0 0 {name=l70 sig_type=std_logic lab=c2n}
C {devices/lab_pin.sym} 480 530 0 0 {name=l71 sig_type=std_logic lab=avss}
T {estimated wire load} 520 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 500 0 0 {name=Cw_x10p
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 470 0 0 {name=l72 sig_type=std_logic lab=x10p}
C {devices/lab_pin.sym} 640 530 0 0 {name=l73 sig_type=std_logic lab=avss}
T {estimated wire load} 680 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 500 0 0 {name=Cw_x10n
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 470 0 0 {name=l74 sig_type=std_logic lab=x10n}
C {devices/lab_pin.sym} 800 530 0 0 {name=l75 sig_type=std_logic lab=avss}
T {estimated wire load} 840 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 500 0 0 {name=Cw_x11p
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 470 0 0 {name=l76 sig_type=std_logic lab=x11p}
C {devices/lab_pin.sym} 960 530 0 0 {name=l77 sig_type=std_logic lab=avss}
T {estimated wire load} 1000 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 500 0 0 {name=Cw_x11n
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l78 sig_type=std_logic lab=x11n}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l79 sig_type=std_logic lab=avss}
T {estimated wire load} 1160 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 500 0 0 {name=Cw_x20p
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l80 sig_type=std_logic lab=x20p}
C {devices/lab_pin.sym} 1280 530 0 0 {name=l81 sig_type=std_logic lab=avss}
T {estimated wire load} 1320 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 500 0 0 {name=Cw_x20n
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1440 470 0 0 {name=l82 sig_type=std_logic lab=x20n}
C {devices/lab_pin.sym} 1440 530 0 0 {name=l83 sig_type=std_logic lab=avss}
T {estimated wire load} 1480 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 500 0 0 {name=Cw_x21p
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l84 sig_type=std_logic lab=x21p}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l85 sig_type=std_logic lab=avss}
T {estimated wire load} 1640 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 500 0 0 {name=Cw_x21n
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 470 0 0 {name=l86 sig_type=std_logic lab=x21n}
C {devices/lab_pin.sym} 1760 530 0 0 {name=l87 sig_type=std_logic lab=avss}
T {estimated wire load} 1800 550 0 0 0.2 0.2 {}
