# khor_core layout, run by make layout in build/layout

# Device fingers: width and length in um, and count. MT is tail, MS switch, MIP and MIN the inverter,
# MI inj and MID its twin, MTC1 and MTC2 tap_clamp, MO1 and MO2 out, MOE out_switch and MOT out_tail;
# each of MA1, MA2, MB1 and MB2 is two pair cells.
set fingers {
    tail        {10 0.5 30}
    switch      {10 0.35 36}
    inv_p       {2 0.15 1}
    inv_n       {1 0.15 1}
    pair        {6 0.15 4}
    pair_dummy  {6 0.15 2}
    inj         {2 0.15 14}
    inj_dummy   {2 0.15 2}
    tap_clamp   {1.5 0.15 1}
    out         {5 0.15 4}
    out_dummy   {5 0.15 2}
    out_switch  {3 0.15 8}
    out_tail    {10 0.5 10}
}

# MIM sides and resistor lengths in um
set tank_cap {3.2 3.2}
set match_cap {4.3 4.3}
set inj_cap {27.2 27.2}
set gate_cap {14 14}
set out_cap {10 10}
set inj_res 1.25
set gate_res 0.75
set bias_res 20
set load_res 3.7

# design currents at tt in mA
set tail_ma 3.0
set out_tail_ma 1.6
set design [dict create MT $tail_ma MS $tail_ma \
    MA1 [expr {$tail_ma / 4}] MA2 [expr {$tail_ma / 4}] MB1 [expr {$tail_ma / 4}] MB2 [expr {$tail_ma / 4}] \
    MO1 [expr {$out_tail_ma / 2}] MO2 [expr {$out_tail_ma / 2}] MOE $out_tail_ma MOT $out_tail_ma]

# every DC path is sized for this multiple of its design current
set margin 1.5

# The kit's DC limits at a 90 C junction, from the kit's technology LEF: mA per um of wire width and
# mA per cut.
set limits {metal2 2.8 metal3 6.8 metal4 6.8 via1 0.29 via2 0.48 via3 0.48}

# Cut size, spacing and border of each contact in the GDS that Magic writes, and the metal that must
# surround a contact on each side, in um.
set cut_rules {via1 {0.15 0.17 0.055 0.03} via2 {0.2 0.2 0.04 0.045} via3 {0.2 0.2 0.06 0.03}}

# MOT's gate has its own track and pin
set out_tail_gate vbr

# every cell is drawn afresh, since load would read an old copy from this folder
foreach old [glob -nocomplain *.mag khor_core.paths] {file delete $old}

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

# current sizing, in mA with the margin applied
proc up {value} {
    return [expr {ceil($value * 100.0 - 1e-6) / 100.0}]
}

# A current is a list of sums, each a list of devices and their shares; the largest sum counts.
proc ma {current} {
    set largest 0.0
    foreach sum $current {
        set total 0.0
        foreach {device share} $sum {
            set total [expr {$total + $share * [dict get $::design $device]}]
        }
        set largest [expr {max($largest, $total)}]
    }
    return [expr {$largest * $::margin}]
}

proc scaled {sum factor} {
    set result {}
    foreach {device share} $sum {
        lappend result $device [format %.6g [expr {$share * $factor}]]
    }
    return $result
}

proc wire_width {layer ma {least 0.5}} {
    return [expr {max($least, [up [expr {$ma / [dict get $::limits $layer]}]])}]
}

proc cuts_needed {cut ma} {
    return [expr {max(1, int(ceil($ma / [dict get $::limits $cut] - 1e-9)))}]
}

proc contact_span {cut count} {
    lassign [dict get $::cut_rules $cut] size space border
    return [expr {$count * ($size + $space) - $space + 2 * $border}]
}

proc cuts_across {cut span} {
    lassign [dict get $::cut_rules $cut] size space border
    return [expr {max(0, int(floor(($span - 2 * $border + $space) / ($size + $space) + 1e-6)))}]
}

proc enclosure {cut} {
    return [lindex [dict get $::cut_rules $cut] 3]
}

# rows of cuts that an array needs when it may be no wider than reach
proc rows_needed {cut ma reach} {
    set across [cuts_across $cut [expr {$reach - 2 * [enclosure $cut]}]]
    if {$across < 1} {
        error "khor_core: no $cut cut fits in $reach um"
    }
    return [expr {int(ceil(double([cuts_needed $cut $ma]) / $across))}]
}

# via array centred at (x, y), with both metals round it
proc via_array {x y cut columns rows} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut]
    if {$columns == 1 && $rows == 1} {
        via $x $y {*}$metals
        return
    }
    set x [q $x]
    set y [q $y]
    set half_x [expr {[contact_span $cut $columns] / 2.0}]
    set half_y [expr {[contact_span $cut $rows] / 2.0}]
    set edge [enclosure $cut]
    foreach metal $metals {
        rect $metal [expr {$x - $half_x - $edge}] [expr {$y - $half_y - $edge}] \
            [expr {$x + $half_x + $edge}] [expr {$y + $half_y + $edge}]
    }
    rect $cut [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Every piece of a DC path is listed in khor_core.paths for the current density bench, which measures
# its width or cuts in the saved layout: a wire by its centre line, an array by a point inside it.
set paths {}

proc path {name kind layer geometry current} {
    lappend ::paths [list $name $kind $layer [lmap value $geometry {q $value}] $current]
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
# terminal on one plate. The bars and the via1 column on each strip are sized for ma, the
# current of one cell; an inner strip carries two fingers' share.
proc mos {name device w l nf ma {tie_source 0} {dummy 0} {short 0}} {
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
    set strip_ma [expr {$ma * min(1.0, 2.0 / $nf)}]
    set need [expr {max(1.2, [wire_width metal2 $ma 0], [contact_span via1 [cuts_needed via1 $strip_ma]] + 0.08)}]
    set room [expr {($w - 0.3) / 2.0}]
    if {$ma > 0 && $need > $room + 1e-6} {
        error "khor_core: $name needs $need um bars for $ma mA, and its $w um fingers leave $room um"
    }
    set bar [expr {min($need, $room)}]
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

    # a drop from a bar keeps clear of the gate drop and stays on its bar
    set reach [expr {min(2.0 * ($column - 0.5), $right - $left)}]
    lassign $bbox bx1 by1 bx2 by2
    return [dict create name $name x1 [expr {$short ? min($bx1, $left - 0.4) : $bx1}] y1 $by1 x2 [expr {max($bx2, $column + 0.3)}] y2 $by2 \
        s $s_bar d $d_bar gate $column ring $ring_y strips $strips nf $nf reach $reach]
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

# Resistor from the kit's generator, each head reached through a via1 array on its metal1, sized for ma
proc resistor {name device l {ma 0}} {
    load $name -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] [list l $l viagb 100]]
    save $name
    lassign [mag_rects $name] rects bbox
    set ends [lsort -real -index 1 [dict get $rects xpolycontact]]
    set low [lindex $ends 0]
    set high [lindex $ends end]
    set head [expr {[lindex $low 2] - [lindex $low 0]}]
    set pin_low [list [expr {([lindex $low 0] + [lindex $low 2]) / 2.0}] [expr {([lindex $low 1] + [lindex $low 3]) / 2.0}]]
    set pin_high [list [expr {([lindex $high 0] + [lindex $high 2]) / 2.0}] [expr {([lindex $high 1] + [lindex $high 3]) / 2.0}]]
    set cuts [cuts_needed via1 $ma]
    set columns [expr {max(1, min($cuts, [cuts_across via1 [expr {$head - 0.2}]]))}]
    set rows [expr {int(ceil(double($cuts) / $columns))}]
    foreach pin [list $pin_low $pin_high] {via_array {*}$pin via1 $columns $rows}
    lassign $bbox x1 y1 x2 y2
    save $name
    return [dict create name $name x1 $x1 y1 $y1 x2 $x2 y2 $y2 low $pin_low high $pin_high reach $head]
}

# placement in the top cell: origin of the cell at (x, y), h mirrors it about its origin
proc place {cell x y {orientation ""}} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell {*}$orientation child 0 0
}

proc shift {rect x y} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

# ports in the schematic's order
set order {avdd avss vbp vinj vob vbr core_en out_en fast_charge inj_p inj_n c1p c1n c2p c2n ct out_p out_n}

proc pin {name layer x y} {
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
    set index [lsearch $::order $name]
    port make [expr {$index < 0 ? [llength $::order] + 1 : $index + 1}]
}

# device cells, each sized for the current of one cell
proc fingers {kind} {
    return [dict get $::fingers $kind]
}

set cells [dict create]
dict set cells pair [mos khor_pair_unit nfet_01v8 {*}[fingers pair] [ma {{MA1 0.5}}] 1]
dict set cells pair_dummy [mos khor_pair_dummy nfet_01v8 {*}[fingers pair_dummy] 0 0 1]
dict set cells inj [mos khor_inj nfet_01v8_lvt {*}[fingers inj] 0]
dict set cells inj_twin [mos khor_inj_twin nfet_01v8_lvt {*}[fingers inj] 0 1 0 1]
dict set cells inj_dummy [mos khor_inj_dummy nfet_01v8_lvt {*}[fingers inj_dummy] 0 0 1]
dict set cells tap_clamp [mos khor_tap_clamp nfet_01v8 {*}[fingers tap_clamp] 0]
# the same cell placed mirrored about its origin
set clamp [dict get $cells tap_clamp]
dict set cells tap_clamp_mirrored [dict merge $clamp [list orientation h x1 [expr {-[dict get $clamp x2]}] \
    x2 [expr {-[dict get $clamp x1]}] gate [expr {-[dict get $clamp gate]}]]]
dict set cells tail [mos khor_tail pfet_01v8 {*}[fingers tail] [ma {{MT 1}}] 1]
dict set cells switch [mos khor_switch pfet_01v8 {*}[fingers switch] [ma {{MS 1}}]]
dict set cells inv_p [mos khor_inv_p pfet_01v8 {*}[fingers inv_p] 0 1]
dict set cells inv_n [mos khor_inv_n nfet_01v8 {*}[fingers inv_n] 0 1]
dict set cells out [mos khor_out nfet_01v8 {*}[fingers out] [ma {{MO1 1}}]]
dict set cells out_dummy [mos khor_out_dummy nfet_01v8 {*}[fingers out_dummy] 0 0 1]
dict set cells out_switch [mos khor_out_switch nfet_01v8 {*}[fingers out_switch] [ma {{MOE 1}}]]
dict set cells out_tail [mos khor_out_tail nfet_01v8 {*}[fingers out_tail] [ma {{MOT 1}}] 1]
dict set cells tank_cap [mim khor_tank_cap {*}$tank_cap]
dict set cells match_cap [mim khor_match_cap {*}$match_cap]
dict set cells inj_cap [mim khor_inj_cap {*}$inj_cap]
dict set cells gate_cap [mim khor_gate_cap {*}$gate_cap]
dict set cells out_cap [mim khor_out_cap {*}$out_cap]
dict set cells inj_res [resistor khor_inj_res res_high_po_0p69 $inj_res]
dict set cells gate_res [resistor khor_gate_res res_high_po_0p69 $gate_res]
dict set cells bias_res [resistor khor_bias_res res_high_po_0p35 $bias_res]
dict set cells load_res [resistor khor_load_res res_high_po_2p85 $load_res [ma {{MO1 1}}]]

# Wiring: a drop runs straight up or down from a terminal to its net's metal3 track and lands on it
# through a via. A drop with DC names its current, whether that current enters the track there or
# leaves it, and how wide it may grow (reach); its via is then an array. A drop with no wire is the
# foot of a spine or strap that is drawn on its own.
set drops {}

proc drop {net x from layer {width 0.3} args} {
    set item [dict create net $net x $x from $from layer $layer width $width current {} flow in name "" \
        reach 0 wire 1]
    foreach {key value} $args {
        dict set item [string trimleft $key -] $value
    }
    lappend ::drops $item
}

proc landing {item} {
    return [expr {[dict get $item layer] eq "m2" ? "via2" : "via3"}]
}

# width that a track needs for its current and for the via arrays that land on it, and its current:
# what enters it and what leaves it, whichever is more
proc track_width {net {least 0.5}} {
    set entering {}
    set leaving {}
    set width $least
    foreach item $::drops {
        if {[dict get $item net] ne $net || [dict get $item current] eq ""} continue
        set sum [lindex [dict get $item current] 0]
        if {[dict get $item flow] eq "in"} {lappend entering {*}$sum} else {lappend leaving {*}$sum}
        set cut [landing $item]
        set rows [rows_needed $cut [ma [dict get $item current]] [dict get $item reach]]
        set width [expr {max($width, [contact_span $cut $rows] + 2 * [enclosure $cut])}]
    }
    set current [lsearch -all -inline -not [list $entering $leaving] {}]
    return [list [expr {max($width, [wire_width metal3 [ma $current] $least])}] $current]
}

# width of a track that is placed before the cells that drop on it: its current, and for each cell
# kind the current of one drop
proc reserve {current cells} {
    set width [wire_width metal3 [ma $current]]
    foreach {kind sum} $cells {
        set rows [rows_needed via2 [ma [list $sum]] [dict get $::cells $kind reach]]
        set width [expr {max($width, [contact_span via2 $rows] + 2 * [enclosure via2])}]
    }
    return $width
}

# Tracks stacked away from a row edge at y, up (1) or down (-1). Nets in one item share a height.
# Returns each item's first net with its centre and width, and the far edge as edge.
proc stack {y direction items} {
    set result [dict create]
    set space 0.55
    foreach nets $items {
        set width 0.5
        foreach net $nets {
            set width [expr {max($width, [lindex [track_width $net] 0])}]
        }
        set centre [expr {$y + $direction * ($space + $width / 2.0)}]
        dict set result [lindex $nets 0] [list $centre $width]
        set y [expr {$y + $direction * ($space + $width)}]
        set space 0.5
    }
    dict set result edge $y
    return $result
}

# Draws a net's track at y with its pending drops. Options: -extra, more x positions it must reach,
# and -name, the track's name in khor_core.paths.
proc track {net y {width 0.5} args} {
    set options [dict merge [dict create -extra {} -name $net] $args]
    lassign [track_width $net $width] need current
    if {$need > $width + 1e-6} {
        error "khor_core: the $net track at y = $y needs $need um and was given $width um"
    }
    set xs [dict get $options -extra]
    set keep {}
    foreach item $::drops {
        if {[dict get $item net] ne $net} {
            lappend keep $item
            continue
        }
        set x [dict get $item x]
        set from [dict get $item from]
        set layer [dict get $item layer]
        set wire [dict get $item wire]
        set flowing [dict get $item current]
        lappend xs $x
        if {$flowing eq ""} {
            if {$wire} {vwire $layer $x $from $y [dict get $item width]}
            via $x $y {*}[expr {$layer eq "m2" ? {m2 m3} : {m3 m4}}]
            continue
        }

        # the array takes every row the track holds, then as few columns as it can
        set name [dict get $item name]
        set cut [landing $item]
        set edge [enclosure $cut]
        set cuts [cuts_needed $cut [ma $flowing]]
        set rows [expr {min($cuts, [cuts_across $cut [expr {$need - 2 * $edge}]])}]
        set columns [expr {int(ceil(double($cuts) / $rows))}]
        set rows [expr {int(ceil(double($cuts) / $columns))}]
        set metal [expr {$layer eq "m2" ? "metal2" : "metal4"}]
        set size [expr {max([dict get $item width], [wire_width $metal [ma $flowing] 0], \
            [contact_span $cut $columns] + 2 * $edge)}]
        if {$size > [dict get $item reach] + 1e-6} {
            error "khor_core: $name needs $size um to land on the $net track and may take [dict get $item reach] um"
        }
        if {$wire} {
            set side [expr {$from < $y ? 1 : -1}]
            set top [expr {$y + $side * ([contact_span $cut $rows] / 2.0 + $edge)}]
            rect $layer [expr {$x - $size / 2.0}] $from [expr {$x + $size / 2.0}] $top
            path $name.drop wire $metal [list $x $from $x [expr {$y - $side * $need / 2.0}]] $flowing
        }
        via_array $x $y $cut $columns $rows
        path $name.via cuts $cut [list $x $y] $flowing
    }
    set ::drops $keep
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    hwire m3 [expr {$low - 0.3}] [expr {$high + 0.3}] $y $need
    if {$current ne ""} {
        path track.[dict get $options -name] wire metal3 [list [expr {$low - 0.3}] $y [expr {$high + 0.3}] $y] $current
    }
    dict set ::ends $net [list $low $y]
}

# spines join tracks of one net on metal4; the tracks draw the vias at their feet
proc spine_width {current} {
    set cuts [cuts_needed via3 [ma $current]]
    return [expr {max(0.8, [wire_width metal4 [ma $current] 0], [contact_span via3 $cuts] + 2 * [enclosure via3])}]
}

proc spine {x ys width {name ""} {current {}}} {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    vwire m4 $x $low $high $width
    if {$current ne ""} {
        path spine.$name wire metal4 [list $x $low $x $high] $current
    }
}

# cells in a row, origins at height y, from x onwards; returns the origins' x
proc row {kinds x y {spacing 0.8}} {
    global cells
    set origins {}
    foreach kind $kinds {
        set cell [dict get $cells $kind]
        set origin [expr {$x - [dict get $cell x1]}]
        place [dict get $cell name] $origin $y [dict get [dict merge {orientation ""} $cell] orientation]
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

# Drops from a transistor cell at (x, y): source bar down, drain bar and gate up. A cell that
# carries DC gives its name, its share of the device currents, and whether that current runs
# down from the drain bar to the source bar or up.
proc terminals {kind x y source drain gate {device {}}} {
    global cells
    set cell [dict get $cells $kind]
    lassign $device name sum flow
    foreach {bar net} [list s $source d $drain] {
        if {$net eq ""} continue
        set mid [bar_mid $kind $bar $x $y]
        if {$name eq ""} {
            drop $net $x $mid m2 [bar_width $kind]
            continue
        }
        set label $name.[dict get {s source d drain} $bar]
        set strips [dict get $cell strips]
        set strip [lindex $strips [expr {$bar eq "d" ? 1 : 0}]]
        lassign [dict get $cell $bar] left
        path $label.bar wire metal2 [list [expr {$x + $left + 0.17}] $mid [expr {$x + [lindex $strips end]}] $mid] [list $sum]
        path $label.strip cuts via1 [list [expr {$x + $strip}] $mid] \
            [list [scaled $sum [expr {min(1.0, 2.0 / [dict get $cell nf])}]]]
        set leaves [expr {($bar eq "d") == ($flow eq "down")}]
        drop $net $x $mid m2 0.5 -current [list $sum] -flow [expr {$leaves ? "out" : "in"}] -name $label \
            -reach [dict get $cell reach]
    }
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

# The spines on the right carry DC: avss from the output stage down to the pair track, and avdd from
# the tail row up to the load resistors.
set avss_spine [spine_width {{MOT 1}}]
set avdd_spine [spine_width {{MO1 1 MO2 1}}]
set x_avss_spine 124.0
set x_avdd_spine [expr {$x_avss_spine + ($avss_spine + $avdd_spine) / 2.0 + 0.7}]

# tail row: MT, MS and the switch-gate inverter
set y_tail 0.0
lassign [row {tail switch inv_p inv_n} 3.0 $y_tail 2.0] x_mt x_ms x_mip x_min
terminals tail $x_mt $y_tail avdd tail vbp {MT {MT 1} up}
terminals switch $x_ms $y_tail ct tail core_enb {MS {MS 1} down}
terminals inv_p $x_mip $y_tail avdd core_enb core_en
terminals inv_n $x_min $y_tail avss core_enb core_en
drop avdd [expr {$x_ms + [dict get $cells switch x1] + 0.6}] [expr {$y_tail + [dict get $cells switch ring]}] m2 0.5
via [expr {$x_ms + [dict get $cells switch x1] + 0.6}] [expr {$y_tail + [dict get $cells switch ring]}] m1 m2
drop avdd $x_avdd_spine {} m4 $avdd_spine -wire 0 -current {{MO1 1 MO2 1}} -flow out -name spine.avdd.low \
    -reach $avdd_spine
drop avss $x_avss_spine {} m4 $avss_spine -wire 0
set below [stack [bottom_of tail $y_tail] -1 {ct avdd avss}]
lassign [dict get $below avdd] y_avdd_low
lassign [dict get $below avss] y_avss_low
track ct {*}[dict get $below ct]
track avdd {*}[dict get $below avdd] -extra {2.0} -name avdd.low
track avss {*}[dict get $below avss] -name avss.low
set above [stack [top_of tail $y_tail] 1 {tail core_enb core_en vbp}]
foreach net {tail core_enb core_en vbp} {
    track $net {*}[dict get $above $net]
}

# cross-coupled pairs, each A B B A between dummies; A is the device whose drain is the positive node
set x_p1 25.0
set x_p2 89.0
set pair_avss [reserve {{MA1 1 MA2 1 MB1 1 MB2 1 MOT 1}} {pair {MA1 0.5}}]
set y_pair_avss [expr {[dict get $above edge] + 0.75 + $pair_avss / 2.0}]
set y_pair [expr {$y_pair_avss + $pair_avss / 2.0 + 0.4 - [dict get $cells pair y1]}]
set half_width [expr {(2 * ([dict get $cells pair_dummy x2] - [dict get $cells pair_dummy x1]) \
    + 4 * ([dict get $cells pair x2] - [dict get $cells pair x1]) + 5 * 0.8) / 2.0}]
# The straps keep their pitch whatever the capacitors' sizes: a narrow tank capacitor is bridged to its
# positive strap, and CM2 stands above CM1 where they are too wide to stand side by side.
set tank [dict get $cells tank_cap]
set strap_pitch 8.92
foreach {x_p pos neg first second} [list $x_p1 c1p c1n MA1 MA2 $x_p2 c2p c2n MB1 MB2] {
    set x_n [expr {$x_p + $strap_pitch}]
    set x [expr {($x_p + $x_n) / 2.0 - $half_width}]
    lassign [row {pair_dummy pair pair pair pair pair_dummy} $x $y_pair] d1 a1 b1 b2 a2 d2
    foreach unit [list $a1 $a2] half {a b} {
        terminals pair $unit $y_pair avss $pos $neg [list $first.$half [list $first 0.5] down]
    }
    foreach unit [list $b1 $b2] half {a b} {
        terminals pair $unit $y_pair avss $neg $pos [list $second.$half [list $second 0.5] down]
    }
    foreach unit [list $d1 $d2] {terminals pair_dummy $unit $y_pair avss "" ""}
    dict set straps $pos $x_p
    dict set straps $neg $x_n
    dict set owners $pos $first
    dict set owners $neg $second
}

# A coil can land on the top of its strap as well as on its pin, so each strap carries its node's DC.
foreach net {c1p c1n c2p c2n} {
    drop $net [dict get $straps $net] {} m4 0.8 -wire 0 -current [list [list [dict get $owners $net] 1]] \
        -flow in -name strap.$net.foot -reach 0.8
}
set tank_tracks [stack [top_of pair $y_pair] 1 {{c1p c2p} {c1n c2n}}]
lassign [dict get $tank_tracks c1p] y_pos pos_width
lassign [dict get $tank_tracks c1n] y_neg neg_width
track c1p $y_pos $pos_width
track c2p $y_pos $pos_width
track c1n $y_neg $neg_width
track c2n $y_neg $neg_width
drop avss 2.0 {} m4 0.8 -wire 0
drop avss 63.5 {} m4 0.8 -wire 0
drop avss $x_avss_spine {} m4 $avss_spine -wire 0 -current {{MOT 1}} -flow in -name spine.avss.pair \
    -reach $avss_spine
track avss $y_pair_avss $pair_avss -extra {2.0} -name avss.pair

# Tank capacitors, bottom plate on the negative strap. A top plate narrower than the strap pitch is
# joined to the positive strap by a metal4 bridge.
set y_tank [expr {[dict get $tank_tracks edge] + 1.6 - [dict get $tank y1]}]
foreach x_p [list $x_p1 $x_p2] {
    set x [expr {$x_p + $strap_pitch - [dict get $tank stub]}]
    place khor_tank_cap $x $y_tank
    lassign [shift [dict get $tank top] $x $y_tank] x1 y1 x2 y2
    if {$x1 > $x_p - 0.4} {
        hwire m4 $x_p [expr {$x1 + 0.4}] [expr {($y1 + $y2) / 2.0}] 0.8
    }
}
set y_gap [expr {$y_tank + [dict get $tank y2] + 1.5}]

# coil 1: matching capacitors, then the injection coupling capacitors
set match [dict get $cells match_cap]
set y_match [expr {$y_gap + 1.6 - [dict get $match y1]}]
set x_cm1 [expr {$x_p1 + 0.7}]
set x_cm2 [expr {[dict get $straps c1n] + 0.7}]
set y_cm2 $y_match
# CM2 goes above CM1 where the two would stand closer than the MIM's spacing to other metal3 (capm.11)
if {$x_cm2 - $x_cm1 - [dict get $match x2] + [dict get $match x1] < 1.5} {
    set y_cm2 [expr {$y_match + [dict get $match y2] - [dict get $match y1] + 1.5}]
}
place khor_match_cap $x_cm1 $y_match
place khor_match_cap $x_cm2 $y_cm2
drop avss [expr {$x_cm1 + [dict get $match stub]}] $y_match m4 0.5
drop avss 2.0 {} m4 0.8 -wire 0
track avss $y_gap
drop avss [expr {$x_cm2 + [dict get $match stub]}] $y_cm2 m4 0.5
drop avss 63.5 {} m4 0.8 -wire 0
track avss $y_gap

set coupling [dict get $cells inj_cap]
set y_ci [expr {$y_cm2 + [dict get $match y2] + 1.5 - [dict get $coupling y1]}]
set x_ci1 [expr {$x_p1 - 8.0}]
set x_ci2 [expr {[dict get $straps c1n] + 13.5}]
place khor_inj_cap $x_ci1 $y_ci
place khor_inj_cap $x_ci2 $y_ci
set y_ci_top [expr {$y_ci + [dict get $coupling y2]}]
set top_ci [expr {$y_ci + [lindex [dict get $coupling top] 1] + 1.0}]

# straps of coil 1
foreach {net y} [list c1p $y_pos c1n $y_neg] {
    set x [dict get $straps $net]
    vwire m4 $x $y $top_ci 0.8
    path strap.$net wire metal4 [list $x $y $x $top_ci] [list [list [dict get $owners $net] 1]]
}

# Injection row: MI and MID between dummies, and at each end a tap's return resistor and clamp, RI1 and
# MTC1 on inj_d at the left, RI2 and MTC2 on inj_s at the right. The two ends mirror each other, so both
# taps see the same load. MTC1 is drawn mirrored, which keeps its gate drop off the inj_d track.
set inj [dict get $cells inj]
set inj_res [dict get $cells inj_res]
set y_inj_s [expr {$y_ci_top + 1.5}]
set y_inj [expr {$y_inj_s + 0.85 - [dict get $inj y1]}]
lassign [row {tap_clamp_mirrored inj_res inj_dummy inj inj_twin inj_dummy inj_res tap_clamp} 3.0 $y_inj] \
    x_mtc1 x_ri1 d1 x_mi x_mid d2 x_ri2 x_mtc2
set y [top_of inj $y_inj]
set y_inj_d [expr {$y + 0.8}]
set y_inj_g [expr {$y + 1.8}]
set y_dum_g [expr {$y + 2.8}]
set y_fast [expr {$y + 3.8}]

# inj_d end, with its avss on a short track to the left spine
terminals tap_clamp_mirrored $x_mtc1 $y_inj avss inj_d fast_charge
terminals inj_dummy $d1 $y_inj avss "" ""
drop inj_d $x_ri1 [expr {$y_inj + [lindex [dict get $inj_res high] 1]}] m2 0.5
drop avss $x_ri1 [expr {$y_inj + [lindex [dict get $inj_res low] 1]}] m2 0.5
drop avss 2.0 {} m4 0.8 -wire 0
track avss $y_inj_s

terminals inj $x_mi $y_inj inj_s inj_d inj_g
terminals inj_twin $x_mid $y_inj avss "" dum_g
terminals inj_dummy $d2 $y_inj avss "" ""
drop inj_d [expr {$x_ci1 + [dict get $coupling stub]}] $y_ci m4 0.5
drop inj_s [expr {$x_ci2 + [dict get $coupling stub]}] $y_ci m4 0.5

# inj_s end, with its avss up on the top avss track
terminals tap_clamp $x_mtc2 $y_inj inj_s avss fast_charge
drop inj_s $x_ri2 [expr {$y_inj + [lindex [dict get $inj_res low] 1]}] m2 0.5
drop avss $x_ri2 [expr {$y_inj + [lindex [dict get $inj_res high] 1]}] m2 0.5
track inj_s $y_inj_s

# gate resistors past the row, their low heads above the fast_charge track
set gate_res [dict get $cells gate_res]
set y_res [expr {$y_fast + 1.2 - [lindex [dict get $gate_res low] 1]}]
set x_rg1 [expr {$x_mtc2 + [dict get $clamp x2] + 1.5 - [dict get $gate_res x1]}]
set x_rg2 [expr {$x_rg1 + 3.0}]
place khor_gate_res $x_rg1 $y_res
place khor_gate_res $x_rg2 $y_res
drop inj_g $x_rg1 [expr {$y_res + [lindex [dict get $gate_res low] 1]}] m2 0.5
drop dum_g $x_rg2 [expr {$y_res + [lindex [dict get $gate_res low] 1]}] m2 0.5

set gate_cap [dict get $cells gate_cap]
set y_top_avss [expr {$y_res + [dict get $gate_res y2] + 0.8}]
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
track fast_charge $y_fast

drop avss 2.0 {} m4 0.8 -wire 0
drop avss 63.5 {} m4 0.8 -wire 0
track avss $y_top_avss
drop vinj $x_rg1 [expr {$y_res + [lindex [dict get $gate_res high] 1]}] m2 0.5
drop vinj $x_rg2 [expr {$y_res + [lindex [dict get $gate_res high] 1]}] m2 0.5
track vinj $y_vinj
set y_cg_top [expr {$y_cg + [dict get $gate_cap y2] + 1.0}]
foreach {x_cg net} [list $x_cg1 inj_p $x_cg2 inj_n] {
    vwire m4 $x_cg $y_cg [expr {$y_cg_top + 0.5}] 1.0
    pin $net m4 $x_cg [expr {$y_cg_top}]
}

# coil 2: output coupling capacitors, then the output stage
set out_cap [dict get $cells out_cap]
set y_co [expr {$y_gap + 1.6 - [dict get $out_cap y1]}]
set x_co1 $x_p2
set x_co2 [expr {[dict get $straps c2n] + 4.3}]
place khor_out_cap $x_co1 $y_co
place khor_out_cap $x_co2 $y_co
set top_co [expr {$y_co + [lindex [dict get $out_cap top] 1] + 1.0}]
foreach {net y} [list c2p $y_pos c2n $y_neg] {
    set x [dict get $straps $net]
    vwire m4 $x $y $top_co 0.8
    path strap.$net wire metal4 [list $x $y $x $top_co] [list [list [dict get $owners $net] 1]]
}

set out [dict get $cells out]
set out_avss [reserve {{MOT 1}} {out_tail {MOT 1}}]
set out_s [reserve {{MOE 1}} {out {MO1 1} out_switch {MOE 1}}]
set y_out_avss [expr {$y_co + [dict get $out_cap y2] + 1.25 + $out_avss / 2.0}]
set y_out_s [expr {$y_out_avss + ($out_avss + $out_s) / 2.0 + 0.5}]
set y_out [expr {$y_out_s + $out_s / 2.0 + 0.6 - [dict get $out y1]}]
lassign [row {out_dummy out out out_dummy out_switch out_tail} 78.0 $y_out] d1 x_mo1 x_mo2 d2 x_moe x_mot
terminals out $x_mo1 $y_out out_s out_n out_g1 {MO1 {MO1 1} down}
terminals out $x_mo2 $y_out out_s out_p out_g2 {MO2 {MO2 1} down}
foreach unit [list $d1 $d2] {terminals out_dummy $unit $y_out avss "" ""}
terminals out_switch $x_moe $y_out out_s out_x out_en {MOE {MOE 1} up}
terminals out_tail $x_mot $y_out avss out_x $out_tail_gate {MOT {MOT 1} down}
track out_s $y_out_s $out_s
drop avss $x_avss_spine {} m4 $avss_spine -wire 0 -current {{MOT 1}} -flow out -name spine.avss.out \
    -reach $avss_spine
track avss $y_out_avss $out_avss -name avss.out
drop out_g1 [expr {$x_co1 + [dict get $out_cap stub]}] $y_co m4 0.5
drop out_g2 [expr {$x_co2 + [dict get $out_cap stub]}] $y_co m4 0.5

set bias_res [dict get $cells bias_res]
set load_res [dict get $cells load_res]
set out_tracks [list out_g2 out_n out_p out_g1 out_x out_en $out_tail_gate]
set above [stack [top_of out_tail $y_out] 1 $out_tracks]
set y_res2 [expr {[dict get $above edge] + 0.95 - [lindex [dict get $bias_res low] 1]}]
set x_res 113.0
foreach {kind cell low high device} {load_res khor_load_res out_n avdd MO1 load_res khor_load_res out_p avdd MO2 \
        bias_res khor_bias_res out_g1 vob "" bias_res khor_bias_res out_g2 vob ""} {
    set res [dict get $cells $kind]
    set y_r [expr {$y_res2 + [lindex [dict get $bias_res low] 1] - [lindex [dict get $res low] 1]}]
    place $cell $x_res $y_r
    set y_low [expr {$y_r + [lindex [dict get $res low] 1]}]
    set y_high [expr {$y_r + [lindex [dict get $res high] 1]}]
    if {$device eq ""} {
        drop $low $x_res $y_low m2 0.5
        drop $high $x_res $y_high m2 0.5
    } else {
        # RL1 carries MO1's current and RL2 MO2's, from avdd down to the output
        set name [dict get {MO1 RL1 MO2 RL2} $device]
        set current [list [list $device 1]]
        foreach {net y flow} [list $low $y_low in $high $y_high out] {
            path $name.$net.mcon cuts viali [list $x_res $y] $current
            path $name.$net.via1 cuts via1 [list $x_res $y] $current
            drop $net $x_res $y m2 0.5 -current $current -flow $flow -name $name.$net -reach [dict get $res reach]
        }
    }
    set x_res [expr {$x_res + 3.0 + [dict get $res x2] - [dict get $res x1]}]
}
foreach net $out_tracks {
    track $net {*}[dict get $above $net]
}
drop avdd $x_avdd_spine {} m4 $avdd_spine -wire 0 -current {{MO1 1 MO2 1}} -flow in -name spine.avdd.high \
    -reach $avdd_spine
set top [stack [expr {$y_res2 + [dict get $bias_res y2]}] 1 {avdd vob}]
lassign [dict get $top avdd] y_avdd_high
track avdd {*}[dict get $top avdd] -name avdd.high
track vob {*}[dict get $top vob]

# supply spines
spine 2.0 [list $y_pair_avss $y_gap $y_top_avss] 0.8
spine 63.5 [list $y_pair_avss $y_gap $y_top_avss] 0.8
spine $x_avss_spine [list $y_avss_low $y_pair_avss $y_out_avss] $avss_spine avss {{MOT 1}}
spine $x_avdd_spine [list $y_avdd_low $y_avdd_high] $avdd_spine avdd {{MO1 1 MO2 1}}

# ports
pin avdd m3 2.5 $y_avdd_low
pin avss m3 2.5 $y_pair_avss
foreach net [list vbp $out_tail_gate vinj vob core_en out_en fast_charge ct out_p out_n c1p c1n c2p c2n] {
    pin $net m3 {*}[dict get $ends $net]
}

# Inner nets that benches probe are labelled, not made ports, so that the merged extraction of make layout
# keeps their names.
foreach net {inj_d inj_g inj_s tail out_g1 out_g2} {
    lassign [dict get $ends $net] x y
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $net c m3
}

select top cell
save khor_core
gds write khor_core.gds

set stream [open khor_core.paths w]
puts $stream "# DC paths of khor_core: name, kind, layer, centre line or point (um), current"
foreach item $paths {
    puts $stream $item
}
close $stream
quit -noprompt
