# khor_core layout, run by make layout in build/layout

# sizes still moving
set tank_cap_w 8.15
set tank_cap_l 8.15
set match_cap_w 4.0
set match_cap_l 4.0

# MOT's gate has its own track and pin
set out_tail_gate vbr

# every cell is drawn afresh, since load would read an old copy from this folder
foreach old [glob -nocomplain *.mag] {file delete $old}

# geometry helpers, in um on the 5 nm grid
proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack between two metals, with landing pads that meet the area rules
proc via {x y from to} {
    set pads {m1 0.36 m2 0.5 m3 0.56 m4 0.56}
    set cuts {m1 {via1 0.26} m2 {via2 0.28} m3 {via3 0.32}}
    set metals {m1 m2 m3 m4}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set level $first} {$level <= $last} {incr level} {
        set metal [lindex $metals $level]
        set half [expr {[dict get $pads $metal] / 2.0}]
        rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $first} {$level < $last} {incr level} {
        lassign [dict get $cuts [lindex $metals $level]] cut size
        set half [expr {$size / 2.0}]
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# rectangles of a saved cell, by layer, in um
proc mag_rects {name} {
    set file [open $name.mag]
    set layer ""
    set rects [dict create]
    set bbox {}
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set bbox [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    return [list $rects $bbox]
}

# One transistor cell from the kit's generator, centred on the origin, with its own guard ring.
# Even diffusion strips join on a source bar and odd ones on a drain bar (metal2), and the
# alternating gate contacts join through a metal1 column on the right. The source bar also
# drops to the ring when tie_source is set, short joins the two bars, and a dummy has every
# terminal on one plate.
proc mos {name device w l nf {tie_source 0} {dummy 0} {short 0}} {
    load $name -silent
    box 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${device}_defaults] [list w $w l $l nf $nf guard 1 viagb 100]]
    sky130::sky130_fd_pr__${device}_draw $params
    save $name
    lassign [mag_rects $name] rects bbox
    set h [expr {$w / 2.0}]

    set strips {}
    set top {}
    set bottom {}
    set ring_y 0
    foreach layer {ndiffc pdiffc} {
        if {![dict exists $rects $layer]} continue
        foreach r [dict get $rects $layer] {
            lappend strips [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        }
    }
    foreach r [dict get $rects metal1] {
        lassign $r x1 y1 x2 y2
        if {$y1 > $h && $y2 < $h + 0.55} {
            lappend top $r
        } elseif {$y2 < -$h && $y1 > -$h - 0.55} {
            lappend bottom $r
        } elseif {$y2 < -$h - 0.55} {
            set ring_y [expr {($y1 + $y2) / 2.0}]
        }
    }
    set strips [lsort -real -unique $strips]

    # source and drain bars
    set bar [expr {min(1.2, ($w - 0.3) / 2.0)}]
    set left [expr {[lindex $strips 0] - 0.17}]
    set right [expr {[lindex $strips end] + 0.17}]
    set s_bar [list $left [expr {-$h + 0.05}] $right [expr {-$h + 0.05 + $bar}]]
    set d_bar [list $left [expr {$h - 0.05 - $bar}] $right [expr {$h - 0.05}]]
    rect m2 {*}$s_bar
    rect m2 {*}$d_bar
    set index 0
    foreach x $strips {
        set target [expr {$index % 2 ? $d_bar : $s_bar}]
        lassign $target bx1 by1 bx2 by2
        rect m1 [expr {$x - 0.16}] $by1 [expr {$x + 0.16}] $by2
        rect via1 [expr {$x - 0.13}] [expr {$by1 + 0.04}] [expr {$x + 0.13}] [expr {$by2 - 0.04}]
        incr index
    }

    # gate column
    set column [expr {[lindex $strips end] + 0.6}]
    set gate_low 0
    set gate_high 0
    foreach side {top bottom} {
        set xs {}
        set ys {}
        foreach r [set $side] {
            lassign $r x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        rect m1 [tcl::mathfunc::min {*}$xs] $y1 [expr {$column + 0.15}] $y2
        if {$side eq "top"} {set gate_high $y2} else {set gate_low $y1}
    }
    rect m1 [expr {$column - 0.15}] $gate_low [expr {$column + 0.15}] $gate_high
    via $column 0 m1 m2

    # one solid plate, since a ring of metal2 round a small hole breaks m2.7
    if {$dummy} {
        rect m2 [lindex $s_bar 0] [lindex $s_bar 1] [expr {$column + 0.25}] [lindex $d_bar 3]
    }
    if {$short} {
        rect m2 [expr {$left - 0.4}] [lindex $s_bar 1] $left [lindex $d_bar 3]
    }
    if {$tie_source || $dummy} {
        vwire m2 [lindex $strips 0] [lindex $s_bar 1] $ring_y 0.5
        via [lindex $strips 0] $ring_y m1 m2
    }
    save $name

    lassign $bbox bx1 by1 bx2 by2
    return [dict create name $name x1 [expr {$short ? min($bx1, $left - 0.4) : $bx1}] y1 $by1 x2 [expr {max($bx2, $column + 0.3)}] y2 $by2 \
        s $s_bar d $d_bar gate $column ring $ring_y]
}

# MIM from the kit's generator, its bottom plate reached through the metal4 stub on its right
proc mim {name w l} {
    load $name -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    save $name
    lassign [mag_rects $name] rects bbox
    set plates {}
    foreach r [dict get $rects mimcapcontact] {lappend plates $r}
    set bottom {}
    foreach r [dict get $rects metal3] {
        lassign $r x1 y1 x2 y2
        if {$bottom eq ""} {set bottom $r}
        lassign $bottom a1 b1 a2 b2
        set bottom [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
    }
    set stub [lindex [dict get $rects via3] 0]
    lassign $bottom x1 y1 x2 y2
    return [dict create name $name x1 $x1 y1 $y1 x2 $x2 y2 $y2 top [lindex $plates 0] bottom $bottom \
        stub [expr {([lindex $stub 0] + [lindex $stub 2]) / 2.0}]]
}

proc resistor {name device l} {
    load $name -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] [list l $l viagb 100]]
    save $name
    lassign [mag_rects $name] rects bbox
    set ends [lsort -real -index 1 [dict get $rects xpolycontact]]
    set low [lindex $ends 0]
    set high [lindex $ends end]
    set pin_low [list [expr {([lindex $low 0] + [lindex $low 2]) / 2.0}] [expr {([lindex $low 1] + [lindex $low 3]) / 2.0}]]
    set pin_high [list [expr {([lindex $high 0] + [lindex $high 2]) / 2.0}] [expr {([lindex $high 1] + [lindex $high 3]) / 2.0}]]
    foreach pin [list $pin_low $pin_high] {via {*}$pin m1 m2}
    lassign $bbox x1 y1 x2 y2
    save $name
    return [dict create name $name x1 $x1 y1 $y1 x2 $x2 y2 $y2 low $pin_low high $pin_high]
}

# placement in the top cell: origin of the cell at (x, y)
proc place {cell x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0
}

proc shift {rect x y} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

# ports in the schematic's order
set order {avdd avss vbp vinj vob vbr core_en out_en inj_p inj_n c1p c1n c2p c2n ct out_p out_n}

proc pin {name layer x y} {
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
    set index [lsearch $::order $name]
    port make [expr {$index < 0 ? [llength $::order] + 1 : $index + 1}]
}

# device cells
set cells [dict create]
dict set cells pair [mos khor_pair_unit nfet_01v8 6 0.15 4 1]
dict set cells pair_dummy [mos khor_pair_dummy nfet_01v8 6 0.15 2 0 1]
dict set cells inj [mos khor_inj nfet_01v8_lvt 2 0.15 12]
dict set cells inj_twin [mos khor_inj_twin nfet_01v8_lvt 2 0.15 12 1 0 1]
dict set cells inj_dummy [mos khor_inj_dummy nfet_01v8_lvt 2 0.15 2 0 1]
dict set cells tail [mos khor_tail pfet_01v8 10 0.5 40 1]
dict set cells switch [mos khor_switch pfet_01v8 10 0.35 36]
dict set cells inv_p [mos khor_inv_p pfet_01v8 2 0.15 1 1]
dict set cells inv_n [mos khor_inv_n nfet_01v8 1 0.15 1 1]
dict set cells out [mos khor_out nfet_01v8 5 0.15 4]
dict set cells out_dummy [mos khor_out_dummy nfet_01v8 5 0.15 2 0 1]
dict set cells out_switch [mos khor_out_switch nfet_01v8 10 0.15 2]
dict set cells out_tail [mos khor_out_tail nfet_01v8 10 0.5 10 1]
dict set cells tank_cap [mim khor_tank_cap $tank_cap_w $tank_cap_l]
dict set cells match_cap [mim khor_match_cap $match_cap_w $match_cap_l]
dict set cells inj_cap [mim khor_inj_cap 27.2 27.2]
dict set cells gate_cap [mim khor_gate_cap 14 14]
dict set cells out_cap [mim khor_out_cap 10 10]
dict set cells inj_res [resistor khor_inj_res res_high_po_0p69 5.3]
dict set cells gate_res [resistor khor_gate_res res_high_po_0p35 4]
dict set cells bias_res [resistor khor_bias_res res_high_po_0p35 20]
dict set cells load_res [resistor khor_load_res res_high_po_2p85 2.7]

# wiring: a drop runs straight up or down from a terminal to its net's metal3 track
set drops {}

proc drop {net x y layer {width 0.3}} {
    global drops
    lappend drops [list $net $x $y $layer $width]
}

proc track {net y {extra {}} {width 0.5}} {
    global drops
    set xs $extra
    set keep {}
    foreach item $drops {
        lassign $item name x from layer size
        if {$name ne $net} {
            lappend keep $item
            continue
        }
        lappend xs $x
        if {$layer eq "m2"} {
            vwire m2 $x $from $y $size
            via $x $y m2 m3
        } else {
            vwire m4 $x $from $y $size
            via $x $y m3 m4
        }
    }
    set drops $keep
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    hwire m3 [expr {$low - 0.3}] [expr {$high + 0.3}] $y $width
    dict set ::ends $net [list $low $y]
    return [list $low $high]
}

proc spine {x ys} {
    set ys [lsort -real $ys]
    vwire m4 $x [lindex $ys 0] [lindex $ys end] 0.8
    foreach y $ys {via $x $y m3 m4}
}

# cells in a row, origins at height y, from x onwards; returns the origins' x
proc row {kinds x y {spacing 0.8}} {
    global cells
    set origins {}
    foreach kind $kinds {
        set cell [dict get $cells $kind]
        set origin [expr {$x - [dict get $cell x1]}]
        place [dict get $cell name] $origin $y
        lappend origins $origin
        set x [expr {$origin + [dict get $cell x2] + $spacing}]
    }
    return $origins
}

proc bar_mid {kind which x y} {
    global cells
    lassign [shift [dict get $cells $kind $which] $x $y] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc bar_width {kind} {
    global cells
    lassign [dict get $cells $kind s] x1 y1 x2 y2
    return [expr {min(0.5, $y2 - $y1 - 0.04)}]
}

# drops from a transistor cell at (x, y): source bar down, drain bar and gate up
proc terminals {kind x y source drain gate {drain_x 0}} {
    global cells
    set cell [dict get $cells $kind]
    if {$source ne ""} {drop $source $x [bar_mid $kind s $x $y] m2 [bar_width $kind]}
    if {$drain ne ""} {drop $drain [expr {$x + $drain_x}] [bar_mid $kind d $x $y] m2 [bar_width $kind]}
    if {$gate ne ""} {drop $gate [expr {$x + [dict get $cell gate]}] $y m2}
}

proc top_of {kind y} {
    global cells
    return [expr {$y + [dict get $cells $kind y2]}]
}

proc bottom_of {kind y} {
    global cells
    return [expr {$y + [dict get $cells $kind y1]}]
}

load khor_core -silent
box 0 0 0 0

# tail row: MT, MS and the switch-gate inverter
set y_tail 0.0
lassign [row {tail switch inv_p inv_n} 3.0 $y_tail 2.0] x_mt x_ms x_mip x_min
terminals tail $x_mt $y_tail avdd tail vbp
terminals switch $x_ms $y_tail ct tail core_enb
terminals inv_p $x_mip $y_tail avdd core_enb core_en
terminals inv_n $x_min $y_tail avss core_enb core_en
drop avdd [expr {$x_ms + [dict get $cells switch x1] + 0.6}] [expr {$y_tail + [dict get $cells switch ring]}] m2 0.5
via [expr {$x_ms + [dict get $cells switch x1] + 0.6}] [expr {$y_tail + [dict get $cells switch ring]}] m1 m2
set y [bottom_of tail $y_tail]
track ct [expr {$y - 0.8}]
set y_avdd_low [expr {$y - 1.8}]
set avdd_low [track avdd $y_avdd_low {2.0} 0.8]
set y_avss_low [expr {$y - 2.8}]
track avss $y_avss_low {124.0}
set y [top_of tail $y_tail]
track tail [expr {$y + 0.8}]
track core_enb [expr {$y + 1.8}]
track core_en [expr {$y + 2.8}]
set y_vbp [expr {$y + 3.8}]
track vbp $y_vbp

# cross-coupled pairs, each A B B A between dummies; A is the device whose drain is the positive node
set x_p1 25.0
set x_p2 89.0
set y_pair_avss [expr {$y_vbp + 1.4}]
set y_pair [expr {$y_pair_avss + 0.8 - [dict get $cells pair y1]}]
set half_width [expr {(2 * ([dict get $cells pair_dummy x2] - [dict get $cells pair_dummy x1]) \
    + 4 * ([dict get $cells pair x2] - [dict get $cells pair x1]) + 5 * 0.8) / 2.0}]
# The straps keep their pitch whatever the tank capacitor's size, which fits CT1 and CT2 from 8.2 um
# up and CM1 and CM2 up to 5.9 um.
set tank [dict get $cells tank_cap]
set strap_pitch 8.92
foreach {x_p pos neg} [list $x_p1 c1p c1n $x_p2 c2p c2n] {
    set x_n [expr {$x_p + $strap_pitch}]
    set x [expr {($x_p + $x_n) / 2.0 - $half_width}]
    lassign [row {pair_dummy pair pair pair pair pair_dummy} $x $y_pair] d1 a1 b1 b2 a2 d2
    foreach unit [list $a1 $a2] {terminals pair $unit $y_pair avss $pos $neg}
    foreach unit [list $b1 $b2] {terminals pair $unit $y_pair avss $neg $pos}
    foreach unit [list $d1 $d2] {terminals pair_dummy $unit $y_pair avss "" ""}
    dict set straps $pos $x_p
    dict set straps $neg $x_n
}
set y [top_of pair $y_pair]
set y_pos [expr {$y + 0.8}]
set y_neg [expr {$y + 1.8}]
track c1p $y_pos [list $x_p1]
track c1n $y_neg [list [dict get $straps c1n]]
track c2p $y_pos [list $x_p2]
track c2n $y_neg [list [dict get $straps c2n]]
track avss $y_pair_avss {2.0 63.5 124.0} 0.8
via [dict get $straps c1p] $y_pos m3 m4
via [dict get $straps c1n] $y_neg m3 m4
via [dict get $straps c2p] $y_pos m3 m4
via [dict get $straps c2n] $y_neg m3 m4

# tank capacitors
set y_tank [expr {$y_neg + 1.85 - [dict get $tank y1]}]
foreach x_p [list $x_p1 $x_p2] {
    place khor_tank_cap [expr {$x_p + $strap_pitch - [dict get $tank stub]}] $y_tank
}
set y_gap [expr {$y_tank + [dict get $tank y2] + 1.5}]

# coil 1: matching capacitors, then the injection coupling capacitors
set match [dict get $cells match_cap]
set y_match [expr {$y_gap + 1.6 - [dict get $match y1]}]
set x_cm1 [expr {$x_p1 + 0.7}]
set x_cm2 [expr {[dict get $straps c1n] + 0.7}]
place khor_match_cap $x_cm1 $y_match
place khor_match_cap $x_cm2 $y_match
drop avss [expr {$x_cm1 + [dict get $match stub]}] $y_match m4 0.5
track avss $y_gap {2.0}
drop avss [expr {$x_cm2 + [dict get $match stub]}] $y_match m4 0.5
track avss $y_gap {63.5}

set coupling [dict get $cells inj_cap]
set y_ci [expr {$y_match + [dict get $match y2] + 1.5 - [dict get $coupling y1]}]
set x_ci1 [expr {$x_p1 - 8.0}]
set x_ci2 [expr {[dict get $straps c1n] + 13.5}]
place khor_inj_cap $x_ci1 $y_ci
place khor_inj_cap $x_ci2 $y_ci
set y_ci_top [expr {$y_ci + [dict get $coupling y2]}]
set top_ci [expr {$y_ci + [lindex [dict get $coupling top] 1] + 1.0}]
vwire m4 $x_p1 $y_pos $top_ci 0.8
vwire m4 [dict get $straps c1n] $y_neg $top_ci 0.8

# injection device and its twin, with their bias and coupling
set inj [dict get $cells inj]
set y_inj_s [expr {$y_ci_top + 1.5}]
set y_inj [expr {$y_inj_s + 0.85 - [dict get $inj y1]}]
lassign [row {inj_dummy inj inj_twin inj_dummy} 8.0 $y_inj] d1 x_mi x_mid d2
terminals inj $x_mi $y_inj inj_s inj_d inj_g
terminals inj_twin $x_mid $y_inj avss "" dum_g
foreach unit [list $d1 $d2] {terminals inj_dummy $unit $y_inj avss "" ""}
drop inj_d [expr {$x_ci1 + [dict get $coupling stub]}] $y_ci m4 0.5
drop inj_s [expr {$x_ci2 + [dict get $coupling stub]}] $y_ci m4 0.5
set inj_res [dict get $cells inj_res]
set x_ri2 34.0
place khor_inj_res $x_ri2 $y_inj
drop inj_s $x_ri2 [expr {$y_inj + [lindex [dict get $inj_res low] 1]}] m2 0.5
track inj_s $y_inj_s
set y [top_of inj $y_inj]
set y_inj_d [expr {$y + 0.8}]
set y_inj_g [expr {$y + 1.8}]
set y_dum_g [expr {$y + 2.8}]

set gate_res [dict get $cells gate_res]
set y_res [expr {$y_dum_g + 1.2 - [lindex [dict get $inj_res low] 1]}]
set x_ri1 46.0
set x_rg1 49.0
set x_rg2 52.0
place khor_inj_res $x_ri1 $y_res
place khor_gate_res $x_rg1 $y_res
place khor_gate_res $x_rg2 $y_res
drop inj_d $x_ri1 [expr {$y_res + [lindex [dict get $inj_res low] 1]}] m2 0.5
drop inj_g $x_rg1 [expr {$y_res + [lindex [dict get $gate_res low] 1]}] m2 0.5
drop dum_g $x_rg2 [expr {$y_res + [lindex [dict get $gate_res low] 1]}] m2 0.5

set gate_cap [dict get $cells gate_cap]
set y_top_avss [expr {$y_res + [dict get $inj_res y2] + 0.8}]
set y_vinj [expr {$y_top_avss + 1.0}]
set y_cg [expr {$y_vinj + 1.85 - [dict get $gate_cap y1]}]
set x_cg1 16.0
set x_cg2 34.0
place khor_gate_cap $x_cg1 $y_cg
place khor_gate_cap $x_cg2 $y_cg
drop inj_g [expr {$x_cg1 + [dict get $gate_cap stub]}] $y_cg m4 0.5
drop dum_g [expr {$x_cg2 + [dict get $gate_cap stub]}] $y_cg m4 0.5
track inj_d $y_inj_d
track inj_g $y_inj_g
track dum_g $y_dum_g

drop avss $x_ri1 [expr {$y_res + [lindex [dict get $inj_res high] 1]}] m2 0.5
drop avss $x_ri2 [expr {$y_inj + [lindex [dict get $inj_res high] 1]}] m2 0.5
track avss $y_top_avss {2.0 63.5}
drop vinj $x_rg1 [expr {$y_res + [lindex [dict get $gate_res high] 1]}] m2 0.5
drop vinj $x_rg2 [expr {$y_res + [lindex [dict get $gate_res high] 1]}] m2 0.5
track vinj $y_vinj
set y_cg_top [expr {$y_cg + [dict get $gate_cap y2] + 1.0}]
foreach {x_cg net} [list $x_cg1 inj_p $x_cg2 inj_n] {
    vwire m4 $x_cg $y_cg [expr {$y_cg_top + 0.5}] 1.0
    pin $net m4 $x_cg [expr {$y_cg_top}]
}
set y_left_top $y_cg_top

# coil 2: output coupling capacitors, then the output stage
set out_cap [dict get $cells out_cap]
set y_co [expr {$y_gap + 1.6 - [dict get $out_cap y1]}]
set x_co1 $x_p2
set x_co2 [expr {[dict get $straps c2n] + 4.3}]
place khor_out_cap $x_co1 $y_co
place khor_out_cap $x_co2 $y_co
set top_co [expr {$y_co + [lindex [dict get $out_cap top] 1] + 1.0}]
vwire m4 $x_p2 $y_pos $top_co 0.8
vwire m4 [dict get $straps c2n] $y_neg $top_co 0.8

set out [dict get $cells out]
set y_out_avss [expr {$y_co + [dict get $out_cap y2] + 1.5}]
set y_out_s [expr {$y_out_avss + 1.0}]
set y_out [expr {$y_out_s + 0.85 - [dict get $out y1]}]
lassign [row {out_dummy out out out_dummy out_switch out_tail} 78.0 $y_out] d1 x_mo1 x_mo2 d2 x_moe x_mot
terminals out $x_mo1 $y_out out_s out_n out_g1
terminals out $x_mo2 $y_out out_s out_p out_g2
foreach unit [list $d1 $d2] {terminals out_dummy $unit $y_out avss "" ""}
terminals out_switch $x_moe $y_out out_s out_x out_en
terminals out_tail $x_mot $y_out avss out_x $out_tail_gate
track out_s $y_out_s
track avss $y_out_avss {124.0}
drop out_g1 [expr {$x_co1 + [dict get $out_cap stub]}] $y_co m4 0.5
drop out_g2 [expr {$x_co2 + [dict get $out_cap stub]}] $y_co m4 0.5

set bias_res [dict get $cells bias_res]
set load_res [dict get $cells load_res]
set y [expr {[top_of out_tail $y_out]}]
set y_out_n [expr {$y + 0.8}]
set y_out_p [expr {$y + 1.8}]
set y_out_g1 [expr {$y + 2.8}]
set y_out_g2 [expr {$y + 3.8}]
set y_out_x [expr {$y + 4.8}]
set y_out_en [expr {$y + 5.8}]
set y_vbn [expr {$y + 6.8}]
set y_res2 [expr {$y_vbn + 1.2 - [lindex [dict get $bias_res low] 1]}]
set x_res 113.0
foreach {kind cell low high} {load_res khor_load_res out_n avdd load_res khor_load_res out_p avdd \
        bias_res khor_bias_res out_g1 vob bias_res khor_bias_res out_g2 vob} {
    set res [dict get $cells $kind]
    set y_r [expr {$y_res2 + [lindex [dict get $bias_res low] 1] - [lindex [dict get $res low] 1]}]
    place $cell $x_res $y_r
    drop $low $x_res [expr {$y_r + [lindex [dict get $res low] 1]}] m2 0.5
    drop $high $x_res [expr {$y_r + [lindex [dict get $res high] 1]}] m2 0.5
    set x_res [expr {$x_res + 3.0 + [dict get $res x2] - [dict get $res x1]}]
}
track out_n $y_out_n
track out_p $y_out_p
track out_g1 $y_out_g1
track out_g2 $y_out_g2
track out_x $y_out_x
track out_en $y_out_en
track $out_tail_gate $y_vbn
set y_avdd_high [expr {$y_res2 + [dict get $bias_res y2] + 0.8}]
set avdd_high [track avdd $y_avdd_high {125.5} 0.8]
set y_vob [expr {$y_avdd_high + 1.0}]
track vob $y_vob

# supply spines
spine 2.0 [list $y_pair_avss $y_gap $y_top_avss]
spine 63.5 [list $y_pair_avss $y_gap $y_top_avss]
spine 124.0 [list $y_avss_low $y_pair_avss $y_out_avss]
hwire m3 [lindex $avdd_low 1] 125.5 $y_avdd_low 0.8
spine 125.5 [list $y_avdd_low $y_avdd_high]

# ports
pin avdd m3 2.5 $y_avdd_low
pin avss m3 2.5 $y_pair_avss
foreach net [list vbp $out_tail_gate vinj vob core_en out_en ct out_p out_n c1p c1n c2p c2n] {
    pin $net m3 {*}[dict get $ends $net]
}

# Inner nets that benches probe are labelled, not made ports, so that the merged extraction of make layout
# keeps their names.
foreach net {inj_d inj_g inj_s tail} {
    lassign [dict get $ends $net] x y
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $net c m3
}

select top cell
save khor_core
gds write khor_core.gds
quit -noprompt
