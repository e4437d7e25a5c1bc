KHOR divide: whole circuit from en, 4.8 GHz at 0 dBm, band 01

.param vdd=1.8 dvdd=1.8
.param lo_ghz=4.8 lo_dbm=0

.include khor_whole.spice
.include parts.spice

.model khor_seq_cosim d_cosim(simulation="ivlng" delay=300p sim_args=["$ROOT/build/rtl/khor_seq.vvp"])

* supplies, the latch on its own rail
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vlatch latch_vdd 0 {vdd}

* band 01
vband0 band0_drive 0 {vdd}
vband1 band1_drive 0 0
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k

* sources
xiref avdd iref iref_source
xlo lo_p lo_n lo_source lo_ghz={lo_ghz} lo_dbm={lo_dbm}
xclock clk clock run=1
* en 0.1 ns after a clk rising edge, the synchroniser's slowest case
ven en_drive 0 pwl(0 0 7.6n 0 7.7n {dvdd})
ren en_drive en 100

xdut avdd 0 dvdd 0 lo_p lo_n band0 band1 iref clk en ready out_p out_n khor_whole
xload out_p out_n latch_vdd 0 cml_latch

* start-up noise across the coils
* The maximum step must divide the 50 ps sample time, or trrandom stops after its first sample.
inoise1 xdut.xana.c1p xdut.xana.c1n dc 0 trrandom(2 50p 0 {noise_sigma})
inoise2 xdut.xana.c2p xdut.xana.c2n dc 0 trrandom(2 50p 0 {noise_sigma})

.control
set num_threads=1
save v(lo_p) v(lo_n) v(out_p) v(out_n) v(ready) v(en) i(vavdd)
tran 5p 115n 0 5p
wrdata wave.txt v(lo_p)-v(lo_n) v(out_p)-v(out_n) v(ready) v(en) (v(out_p)+v(out_n))/2
let iavdd = -1000 * i(vavdd)
meas tran iavdd_ma avg iavdd from=95n to=115n
.endc

.end
