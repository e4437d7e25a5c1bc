* Bench parts around the divider: LO source, reference current, clock, the latch load and start-up noise

* Seeded start-up noise across each coil, held for 50 ps: 17.3 pA/rtHz at 2.4 GHz
* (signoff sim signoff/khor.toml tanknoise --corner tt, extracted core of 2d98dcf)
.param noise_sigma=1.77u

* Next divider's CML latch, on its own rail so its current never counts as the IP's. Its data input is
* held static, so out_p/out_n see the clock pair's gates and its moving tail node.
.subckt cml_latch clk_p clk_n vdd vss

* tail, about 1 mA
xrref vdd ref vss sky130_fd_pr__res_high_po_0p35 l=9 mult=1
xmref ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmtail tail ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd=0.029 nrs=0.029

* clock pair
xmclkp track clk_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xmclkn hold clk_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725

* tracking pair
xmdp q_n vdd track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmdn q_p ref track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* latching pair
xmlp q_n q_p hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmln q_p q_n hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* loads, about 600 Ohm
xrlp vdd q_p vss sky130_fd_pr__res_high_po_1p41 l=2.3 mult=1
xrln vdd q_n vss sky130_fd_pr__res_high_po_1p41 l=2.3 mult=1

.ends cml_latch

* 100 Ohm differential LO source whose available power is lo_dbm at lo_ghz (0 dBm gives 0.447 V open-circuit
* peak on each side)
.subckt lo_source lo_p lo_n lo_ghz=4.8 lo_dbm=0
.param peak = {sqrt(8 * 1e-3 * pwr(10, lo_dbm / 10) * 100) / 2}
vp src_p 0 sin(0 {peak} {lo_ghz * 1e9})
vn src_n 0 sin(0 {-peak} {lo_ghz * 1e9})
rp src_p lo_p 50
rn src_n lo_n 50
.ends lo_source

* 50 uA into iref from a pfet on avdd, so every current row counts it. The diode's rail copies avdd without
* loading it.
.subckt iref_source avdd iref
erail rail 0 avdd 0 1
iset diode 0 50u
xmdiode diode diode rail rail sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmout iref diode avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends iref_source

* 200 MHz sequencing clock from dvdd, 100 ps edges, first rising edge at start; run=0 holds it low
.subckt clock clk run=1 start=2.5n
vclk src 0 pulse(0 {run * dvdd} {start} 100p 100p 2.4n 5n)
rsrc src clk 100
.ends clock
