* devices for the density measurement's tests
.subckt other a b c d
X0 a c b d sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other

.subckt core avdd avss vbp tail c1p c1n out_n out_en
X0 avss c1p c1n avss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 w=6 l=0.15 m=8 mult=8
X1 c1p c1n avss avss sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33
+ w=6 l=0.15 m=8 mult=8
X2 tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=40 mult=40
X3 c1p inj sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 avdd out_n avss sky130_fd_pr__res_high_po_2p85 l=2.7
X5 a_1# out_en out_n avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X6 a_1# out_en out_n avss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends core
