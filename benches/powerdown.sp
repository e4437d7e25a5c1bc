KHOR powerdown: whole circuit with en low and the clock stopped, LO on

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

* sources, clock held low
xiref avdd iref iref_source
xlo lo_p lo_n lo_source lo_ghz={lo_ghz} lo_dbm={lo_dbm}
xclock clk clock run=0
ven en_drive 0 0
ren en_drive en 100

xdut avdd 0 dvdd 0 lo_p lo_n band0 band1 iref clk en ready out_p out_n khor_whole
xload out_p out_n latch_vdd 0 cml_latch

* The window is a whole number of LO periods, so the LO's displacement current averages out.
.control
set num_threads=1
save i(vavdd) xdut.xana.inj_p xdut.xana.xinbuf.g_p xdut.xana.inj_n xdut.xana.xinbuf.g_n
tran 5p 20n 0 5p
let iavdd = -1e6 * i(vavdd)
meas tran iavdd_ua avg iavdd from=10n to=20n

* input pair drain to gate, M1 and M2 of khor_inbuf, over the whole record
let vdg1 = abs(v(xdut.xana.inj_p) - v(xdut.xana.xinbuf.g_p))
let vdg2 = abs(v(xdut.xana.inj_n) - v(xdut.xana.xinbuf.g_n))
let inpair_vdg_v = max(vecmax(vdg1), vecmax(vdg2))
print inpair_vdg_v
.endc

.end
