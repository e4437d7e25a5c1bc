v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -1160 0 0 {name=p2 lab=avss}
C {devices/ipin.sym} -400 -1120 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 -1040 0 0 {name=p5 lab=vinj}
C {devices/ipin.sym} -400 -1000 0 0 {name=p6 lab=vob}
C {devices/ipin.sym} -400 -980 0 0 {name=p18 lab=vbr}
C {devices/ipin.sym} -400 -960 0 0 {name=p7 lab=core_en}
C {devices/ipin.sym} -400 -920 0 0 {name=p8 lab=out_en}
C {devices/ipin.sym} -400 -900 0 0 {name=p19 lab=fast_charge}
C {devices/ipin.sym} -400 -880 0 0 {name=p9 lab=inj_p}
C {devices/ipin.sym} -400 -840 0 0 {name=p10 lab=inj_n}
C {devices/iopin.sym} -400 -800 0 0 {name=p11 lab=c1p}
C {devices/iopin.sym} -400 -760 0 0 {name=p12 lab=c1n}
C {devices/iopin.sym} -400 -720 0 0 {name=p13 lab=c2p}
C {devices/iopin.sym} -400 -680 0 0 {name=p14 lab=c2n}
C {devices/iopin.sym} -400 -640 0 0 {name=p15 lab=ct}
C {devices/opin.sym} -400 -600 0 0 {name=p16 lab=out_p}
C {devices/opin.sym} -400 -560 0 0 {name=p17 lab=out_n}
T {cross-coupled pairs} 0 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1200 0 0 {name=MA1
L=0.15
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l18 sig_type=std_logic lab=c1p}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l19 sig_type=std_logic lab=c1n}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l20 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l21 sig_type=std_logic lab=avss}
T {W = 48 puts the tank common mode, one V_GS at 1 mA, at 0.86 V at ss_cold (injop bench)} 40 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -1200 0 0 {name=MA2
L=0.15
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -1230 0 0 {name=l22 sig_type=std_logic lab=c1n}
C {devices/lab_pin.sym} 220 -1200 0 0 {name=l23 sig_type=std_logic lab=c1p}
C {devices/lab_pin.sym} 260 -1170 0 0 {name=l24 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 260 -1200 0 0 {name=l25 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -1200 0 0 {name=MB1
L=0.15
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -1230 0 0 {name=l26 sig_type=std_logic lab=c2p}
C {devices/lab_pin.sym} 460 -1200 0 0 {name=l27 sig_type=std_logic lab=c2n}
C {devices/lab_pin.sym} 500 -1170 0 0 {name=l28 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 500 -1200 0 0 {name=l29 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 720 -1200 0 0 {name=MB2
L=0.15
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -1230 0 0 {name=l30 sig_type=std_logic lab=c2n}
C {devices/lab_pin.sym} 700 -1200 0 0 {name=l31 sig_type=std_logic lab=c2p}
C {devices/lab_pin.sym} 740 -1170 0 0 {name=l32 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 740 -1200 0 0 {name=l33 sig_type=std_logic lab=avss}
T {tank capacitors} 1000 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -1200 0 0 {name=CT1 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -1230 0 0 {name=l34 sig_type=std_logic lab=c1p}
C {devices/lab_pin.sym} 1000 -1170 0 0 {name=l35 sig_type=std_logic lab=c1n}
T {with the coil capacitance of khor_xfmr, puts one band code near 4.70 GHz at each corner} 1040 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -1200 0 0 {name=CT2 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -1230 0 0 {name=l36 sig_type=std_logic lab=c2p}
C {devices/lab_pin.sym} 1240 -1170 0 0 {name=l37 sig_type=std_logic lab=c2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -1200 0 0 {name=CM1 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -1230 0 0 {name=l38 sig_type=std_logic lab=c1p}
C {devices/lab_pin.sym} 1480 -1170 0 0 {name=l39 sig_type=std_logic lab=avss}
T {the output stage load on each node of coil 2 at tt, 41 to 42 fF on the extracted core (tankload bench), less about 2 fF of its own wiring} 1520 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -1200 0 0 {name=CM2 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -1230 0 0 {name=l40 sig_type=std_logic lab=c1n}
C {devices/lab_pin.sym} 1720 -1170 0 0 {name=l41 sig_type=std_logic lab=avss}
T {tail and enable switch} 0 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -850 0 0 {name=MT
L=0.5
W=300
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -880 0 0 {name=l42 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 -850 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -820 0 0 {name=l44 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -850 0 0 {name=l45 sig_type=std_logic lab=avdd}
T {3 mA at 10 uA/um from vbp, a quarter less than the first cut} 40 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -850 0 0 {name=MS
L=0.35
W=360
nf=36
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -880 0 0 {name=l46 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -850 0 0 {name=l47 sig_type=std_logic lab=core_enb}
C {devices/lab_pin.sym} 260 -820 0 0 {name=l48 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 260 -850 0 0 {name=l49 sig_type=std_logic lab=avdd}
T {L = 0.35 because it is off in power-down} 280 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -850 0 0 {name=MIP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -880 0 0 {name=l50 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 460 -850 0 0 {name=l51 sig_type=std_logic lab=core_en}
C {devices/lab_pin.sym} 500 -820 0 0 {name=l52 sig_type=std_logic lab=core_enb}
C {devices/lab_pin.sym} 500 -850 0 0 {name=l53 sig_type=std_logic lab=avdd}
T {inverter for the switch gate} 520 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -850 0 0 {name=MIN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -880 0 0 {name=l54 sig_type=std_logic lab=core_enb}
C {devices/lab_pin.sym} 700 -850 0 0 {name=l55 sig_type=std_logic lab=core_en}
C {devices/lab_pin.sym} 740 -820 0 0 {name=l56 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 740 -850 0 0 {name=l57 sig_type=std_logic lab=avss}
T {injection} 0 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -500 0 0 {name=MI
L=0.15
W=28
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l58 sig_type=std_logic lab=inj_d}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l59 sig_type=std_logic lab=inj_g}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l60 sig_type=std_logic lab=inj_s}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l61 sig_type=std_logic lab=avss}
T {2 um fingers, the width of the vinj replica. 28 um at the lower vinj loads coil 1 as 24 um did at the first cut's} 40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -500 0 0 {name=CI1 model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -530 0 0 {name=l62 sig_type=std_logic lab=c1p}
C {devices/lab_pin.sym} 240 -470 0 0 {name=l63 sig_type=std_logic lab=inj_d}
T {AC coupling, 1.5 pF, about 44 Ohm at 2.4 GHz} 280 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -500 0 0 {name=CI2 model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -530 0 0 {name=l64 sig_type=std_logic lab=c1n}
C {devices/lab_pin.sym} 480 -470 0 0 {name=l65 sig_type=std_logic lab=inj_s}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 -500 0 0 {name=RI1
L=1.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l66 sig_type=std_logic lab=inj_d}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l67 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 700 -500 0 0 {name=l68 sig_type=std_logic lab=avss}
T {1.1 kOhm return to avss at tt, 1.7 ns with CI1, so the taps follow the tank common mode closely once released} 760 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 -500 0 0 {name=RI2
L=1.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -530 0 0 {name=l69 sig_type=std_logic lab=inj_s}
C {devices/lab_pin.sym} 960 -470 0 0 {name=l70 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 940 -500 0 0 {name=l71 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -500 0 0 {name=CG1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -530 0 0 {name=l72 sig_type=std_logic lab=inj_p}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l73 sig_type=std_logic lab=inj_g}
T {0.4 pF, about 10 times the MI gate} 1240 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 -500 0 0 {name=RG1
L=0.75
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 -530 0 0 {name=l74 sig_type=std_logic lab=vinj}
C {devices/lab_pin.sym} 1440 -470 0 0 {name=l75 sig_type=std_logic lab=inj_g}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l76 sig_type=std_logic lab=avss}
T {gate bias from vinj, 0.9 kOhm at tt, so the gate settles in about 0.4 ns from any step on inj_p, at almost no loss of LO swing (the gate itself is about 660 Ohm at 4.8 GHz)} 1480 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -500 0 0 {name=MTC1
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -530 0 0 {name=l200 sig_type=std_logic lab=inj_d}
C {devices/lab_pin.sym} 1660 -500 0 0 {name=l201 sig_type=std_logic lab=fast_charge}
C {devices/lab_pin.sym} 1700 -470 0 0 {name=l202 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1700 -500 0 0 {name=l203 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -500 0 0 {name=MTC2
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -530 0 0 {name=l204 sig_type=std_logic lab=inj_s}
C {devices/lab_pin.sym} 1900 -500 0 0 {name=l205 sig_type=std_logic lab=fast_charge}
C {devices/lab_pin.sym} 1940 -470 0 0 {name=l206 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1940 -500 0 0 {name=l207 sig_type=std_logic lab=avss}
T {tap clamps while fast_charge is high. They hold the taps at avss through the common-mode step of core_en, so MI is at its operating point when they let go. 1.5 um balances the two errors of the release: a weaker clamp lets the taps rise with the tank common mode, a stronger one loads the tank so that it is still growing, and its common mode still falling, when they let go} 1680 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=MID
L=0.15
W=28
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l77 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l78 sig_type=std_logic lab=dum_g}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l79 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l80 sig_type=std_logic lab=avss}
T {dummy so that inj_n carries the same load as inj_p} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -250 0 0 {name=CG2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -280 0 0 {name=l81 sig_type=std_logic lab=inj_n}
C {devices/lab_pin.sym} 240 -220 0 0 {name=l82 sig_type=std_logic lab=dum_g}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 -250 0 0 {name=RG2
L=0.75
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l83 sig_type=std_logic lab=vinj}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l84 sig_type=std_logic lab=dum_g}
C {devices/lab_pin.sym} 460 -250 0 0 {name=l85 sig_type=std_logic lab=avss}
T {output stage} 0 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MO1
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 120 0 0 {name=l86 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -20 150 0 0 {name=l87 sig_type=std_logic lab=out_g1}
C {devices/lab_pin.sym} 20 180 0 0 {name=l88 sig_type=std_logic lab=out_s}
C {devices/lab_pin.sym} 20 150 0 0 {name=l89 sig_type=std_logic lab=avss}
T {1 mA a side at 50 uA/um, the vob replica density} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 150 0 0 {name=MO2
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 120 0 0 {name=l90 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 220 150 0 0 {name=l91 sig_type=std_logic lab=out_g2}
C {devices/lab_pin.sym} 260 180 0 0 {name=l92 sig_type=std_logic lab=out_s}
C {devices/lab_pin.sym} 260 150 0 0 {name=l93 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 150 0 0 {name=RL1
L=3.7
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 120 0 0 {name=l94 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 480 180 0 0 {name=l95 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 460 150 0 0 {name=l96 sig_type=std_logic lab=avss}
T {about 550 Ohm, out common mode near 1.35 V at tt} 520 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 150 0 0 {name=RL2
L=3.7
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 120 0 0 {name=l97 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 720 180 0 0 {name=l98 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 700 150 0 0 {name=l99 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 150 0 0 {name=CO1 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 120 0 0 {name=l100 sig_type=std_logic lab=c2p}
C {devices/lab_pin.sym} 960 180 0 0 {name=l101 sig_type=std_logic lab=out_g1}
T {gate coupling from coil 2} 1000 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 150 0 0 {name=CO2 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l102 sig_type=std_logic lab=c2n}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l103 sig_type=std_logic lab=out_g2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 150 0 0 {name=RO1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 120 0 0 {name=l104 sig_type=std_logic lab=vob}
C {devices/lab_pin.sym} 1440 180 0 0 {name=l105 sig_type=std_logic lab=out_g1}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l106 sig_type=std_logic lab=avss}
T {gate bias from vob} 1480 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 150 0 0 {name=RO2
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l107 sig_type=std_logic lab=vob}
C {devices/lab_pin.sym} 1680 180 0 0 {name=l108 sig_type=std_logic lab=out_g2}
C {devices/lab_pin.sym} 1660 150 0 0 {name=l109 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MOE
L=0.15
W=24
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 420 0 0 {name=l110 sig_type=std_logic lab=out_s}
C {devices/lab_pin.sym} -20 450 0 0 {name=l111 sig_type=std_logic lab=out_en}
C {devices/lab_pin.sym} 20 480 0 0 {name=l112 sig_type=std_logic lab=out_x}
C {devices/lab_pin.sym} 20 450 0 0 {name=l113 sig_type=std_logic lab=avss}
T {out_en switch, 3 um fingers so no metal1 strip carries more than a quarter of the tail} 40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 450 0 0 {name=MOT
L=0.5
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 420 0 0 {name=l114 sig_type=std_logic lab=out_x}
C {devices/lab_pin.sym} 220 450 0 0 {name=l115 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 260 480 0 0 {name=l116 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 260 450 0 0 {name=l117 sig_type=std_logic lab=avss}
T {1.6 mA tail at 16 uA/um from vbr, which scales it as 1 / R_L} 280 500 0 0 0.2 0.2 {}
