# density: current density of every DC path of the drawn core, from its extracted devices' currents

source [file join [file dirname [file normalize [info script]]] khor_bench.tcl]
lappend auto_path [file join $khor::bench::root tcl]
package require khor::density

set root $khor::bench::root
set layout [file join $root build layout khor_core.mag]
set listed [file join $root build layout khor_core.paths]
set tech_file [file join [khor::bench::setting PDK_ROOT] sky130A libs.tech magic sky130A.tech]
set lef_file [file join [khor::bench::setting FLOW_HOME] platforms sky130hd lef sky130_fd_sc_hd.tlef]

# the devices that carry DC, by model, gate net and channel nets
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set roles [dict create \
    MT [list $pfet vbp {tail avdd}] \
    MS [list $pfet * {ct tail}] \
    MA1 [list $nfet c1n {c1p avss}] \
    MA2 [list $nfet c1p {c1n avss}] \
    MB1 [list $nfet c2n {c2p avss}] \
    MB2 [list $nfet c2p {c2n avss}] \
    MO1 [list $nfet * out_n] \
    MO2 [list $nfet * out_p] \
    MOE [list $nfet out_en {}] \
    MOT [list $nfet vbr avss]]
set found [khor::density::devices [khor::bench::setting SIGNOFF_NETLIST] khor_core $roles]

# The core runs from its enabled operating point with a kick across each coil, so the tank is at full
# swing well before the window. Each current is averaged over 20 whole tank periods.
set saves {}
set measures {}
set names {}
dict for {role instances} $found {
    foreach instance $instances {
        lassign $instance name model
        set vector "@m.xdut.[string tolower $name].m$model\[id\]"
        set average avg_[string tolower $name]
        lappend saves $vector
        lappend measures "meas tran $average avg $vector from=\$&first to=\$&last"
        lappend names $average
        dict lappend averages $role $average
    }
}

set deck [string map [list @includes [khor::bench::includes] @root $root @saves [join $saves] \
        @measures [join $measures \n] @names [join $names]] {* KHOR density: average currents of the drawn core's devices, oscillating, output stage on
@includes
.include "@root/spice/khor_xfmr.spice"

vavdd avdd 0 {vdd}

* bias replicas of khor_bias at their design currents, as in the core_alone bench
ibp vbp 0 200u
xmbp1 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbp2 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
iinj avdd vinj 400u
xminj1 vinj vinj 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminj2 vinj vinj 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminj3 vinj vinj 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminj4 vinj vinj 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminj5 vinj vinj 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminj6 vinj vinj 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The output tail reference of khor_bias: RREF sets the vbr leg, so MOT's current follows the corner's
* resistance and supply as in the real bias, and the vob replica copies that leg.
xrref avdd vbr 0 sky130_fd_pr__res_high_po_2p85 l=38
xmnr vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnrs xpr vbr 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmprd xpr xpr avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpf1 vob xpr avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmno vob vob xo1 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrso xo2 xo1 0 sky130_fd_pr__res_high_po_1p41 l=5.6
xmnot xo2 vbr 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* every control on, LO quiet, and a kick across each coil
vcore core_en 0 {vdd}
vout out_en 0 {vdd}
vfast fast_charge 0 0
vinj_p inj_p 0 0
vinj_n inj_n 0 0
ikick1 c1n c1p pulse(0 1m 0.2n 20p 20p 200p 1)
ikick2 c2n c2p pulse(0 1m 0.2n 20p 20p 200p 1)

xdut avdd 0 vbp vinj vob vbr core_en out_en fast_charge inj_p inj_n c1p c1n c2p c2n ct out_p out_n khor_core
xxfmr c1p c1n ct c2p c2n ct 0 khor_xfmr

.control
set num_threads=1
save c1p c1n @saves
tran 2p 30n 0 5p
let tank = v(c1p) - v(c1n)
meas tran first when tank=0 rise=1 td=20n
meas tran last when tank=0 rise=21 td=20n
meas tran swing max tank from=20n to=30n
@measures
echo density values
print first last swing @names
.endc
.end}]

set output [khor::bench::ngspice density $deck]
set values [khor::density::printed $output "density values" [list first last swing {*}$names]]
if {[dict get $values swing] < 0.1} {
    error "density: the tank is not oscillating ([dict get $values swing] V peak)"
}
puts [format "window: %.3f to %.3f ns, tank peak %.0f mV" [expr {[dict get $values first] * 1e9}] \
    [expr {[dict get $values last] * 1e9}] [expr {[dict get $values swing] * 1e3}]]

# device currents in mA
set currents [dict create]
dict for {role list} $averages {
    set total 0.0
    foreach average $list {
        set total [expr {$total + abs([dict get $values $average])}]
    }
    dict set currents $role [expr {$total * 1e3}]
    puts [format "%s_ma = %.4f" [string tolower $role] [expr {$total * 1e3}]]
}

set tech [khor::density::tech $tech_file]
set rows [khor::density::judge [khor::density::layout $layout [dict get $tech lambda]] $tech \
    [khor::density::limits $lef_file] [khor::density::paths $listed] $currents]
foreach row $rows {
    puts [khor::density::format_row $row]
}
set worst [khor::density::worst $rows]
puts "worst: [khor::density::format_row $worst]"
puts [format "worst_ratio = %.4f" [lindex $worst 6]]
