# Current density of drawn DC paths against the kit's electromigration limits

package require Tcl 8.6
package provide khor::density 1.0

namespace eval ::khor::density {
    # wires are measured in the metal of the layer and of the contacts that carry it
    variable wire_types {
        metal1 {metal1 viali via1}
        metal2 {metal2 via1 via2}
        metal3 {metal3 via2 via3}
        metal4 {metal4 via3 mimcapcontact}
    }
    variable cut_types {viali via1 via2 via3}

    # the kit's technology LEF names its layers its own way
    variable lef_names {met1 metal1 met2 metal2 met3 metal3 met4 metal4 mcon viali via via1 via2 via2 via3 via3}

    # cross sections wider than twice this reach (nm) count as that width
    variable reach 25000
}

proc ::khor::density::slurp {path} {
    if {![file isfile $path]} {
        error "khor::density: no file at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc ::khor::density::integer {word where} {
    if {![string is entier -strict $word]} {
        error "khor::density: $where: '$word' is not an integer"
    }
    return $word
}

# Magic's tech file: lambda in nm, the canonical name of every type alias, and the cut size, spacing and
# border (nm) of each contact in the GDS output style
proc ::khor::density::tech {path} {
    variable cut_types
    set names [dict create]
    set section ""
    set style ""
    set lambda ""
    set squares [dict create]
    set sources {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
        if {![llength $words]} continue
        if {$section eq ""} {
            if {[llength $words] == 1} {set section [lindex $words 0]}
            continue
        }
        if {$words eq "end"} {
            set section ""
            continue
        }
        if {$section eq "types" && [llength $words] == 2} {
            set aliases [split [lindex $words 1] ,]
            foreach alias $aliases {
                dict set names $alias [lindex $aliases 0]
            }
        }
        if {$section ne "cifoutput"} continue
        switch -- [lindex $words 0] {
            style {
                if {$style eq "done"} continue
                set style [expr {$style eq "" ? [lindex $words 1] : "done"}]
            }
            scalefactor {
                if {$style ne "done" && [lindex $words 2] eq "nanometers"} {
                    set lambda [integer [lindex $words 1] "$path line $number"]
                }
            }
            layer - templayer {
                set sources [split [join [lrange $words 2 end] ,] ,]
            }
            squares - squares-grid {
                if {$style eq "done"} continue
                if {[llength $words] < 4} {
                    error "khor::density: $path line $number: squares without border, size and spacing"
                }
                foreach source $sources {
                    set rule {}
                    foreach word [lrange $words 1 3] {
                        lappend rule [integer $word "$path line $number"]
                    }
                    dict set squares $source $rule
                }
            }
        }
    }
    if {$lambda eq ""} {
        error "khor::density: $path has no cifoutput scalefactor in nanometers"
    }
    set rules [dict create]
    dict for {source rule} $squares {
        if {[dict exists $names $source]} {
            dict set rules [dict get $names $source] $rule
        }
    }
    foreach type $cut_types {
        if {![dict exists $rules $type]} {
            error "khor::density: $path gives no cut rule for $type"
        }
    }
    return [dict create lambda $lambda rules $rules]
}

# DC limits of the kit's technology LEF: mA per um of wire width, mA per cut
proc ::khor::density::limits {path} {
    variable lef_names
    set limits [dict create]
    set layer ""
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
        if {[lindex $words 0] eq "LAYER" && [llength $words] == 2} {
            set layer [lindex $words 1]
        } elseif {[lindex $words 0] eq "END"} {
            set layer ""
        } elseif {[lrange $words 0 1] eq "DCCURRENTDENSITY AVERAGE" && [dict exists $lef_names $layer]} {
            set value [lindex $words 2]
            if {![string is double -strict $value] || $value <= 0 || [lindex $words 3] ne ";"} {
                error "khor::density: $path line $number: unreadable limit for $layer"
            }
            dict set limits [dict get $lef_names $layer] $value
        }
    }
    foreach {lef type} $lef_names {
        if {![dict exists $limits $type]} {
            error "khor::density: $path gives no DC limit for $lef"
        }
    }
    return $limits
}

# Every rectangle of a saved Magic cell and its subcells, in nm in the top cell's frame, by type.
# Subcells are read from the cell's own folder. A line that is not understood stops the reading.
proc ::khor::density::layout {path lambda} {
    set rects [dict create]
    read_cell $path $lambda {1 0 0 0 1 0} rects
    return $rects
}

proc ::khor::density::read_cell {path lambda transform rects_name} {
    upvar $rects_name rects
    set folder [file dirname $path]
    set scale ""
    set type ""
    set use ""
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        switch -- $key {
            "" - magic - tech - timestamp - rlabel - flabel - port - string - box {}
            magscale {
                set scale [expr {double($lambda) * [integer [lindex $words 1] $where] / [integer [lindex $words 2] $where]}]
            }
            << {
                if {[llength $words] != 3 || [lindex $words 2] ne ">>"} {
                    error "khor::density: $where: unreadable section '$line'"
                }
                set type [lindex $words 1]
            }
            rect {
                if {[llength $words] != 5 || $type eq ""} {
                    error "khor::density: $where: unreadable rectangle '$line'"
                }
                if {$scale eq ""} {
                    error "khor::density: $where: no magscale before the first rectangle"
                }
                set corners {}
                foreach word [lrange $words 1 4] {
                    lappend corners [expr {[integer $word $where] * $scale}]
                }
                lassign $corners x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    error "khor::density: $where: empty rectangle '$line'"
                }
                dict lappend rects $type [place $transform $x1 $y1 $x2 $y2]
            }
            use {
                if {[llength $words] < 3} {
                    error "khor::density: $where: unreadable use '$line'"
                }
                set use [lindex $words 1]
                set child [file join $folder {*}[lrange $words 3 3] $use.mag]
            }
            transform {
                if {$use eq "" || [llength $words] != 7} {
                    error "khor::density: $where: unreadable transform '$line'"
                }
                set inner {}
                foreach word [lrange $words 1 6] {
                    lappend inner [integer $word $where]
                }
                lassign $inner a b c d e f
                set c [expr {$c * $scale}]
                set f [expr {$f * $scale}]
                lassign $transform pa pb pc pd pe pf
                read_cell $child $lambda [list [expr {$pa * $a + $pb * $d}] [expr {$pa * $b + $pb * $e}] \
                    [expr {$pa * $c + $pb * $f + $pc}] [expr {$pd * $a + $pe * $d}] [expr {$pd * $b + $pe * $e}] \
                    [expr {$pd * $c + $pe * $f + $pf}]] rects
                set use ""
            }
            default {
                error "khor::density: $where: unreadable line '$line'"
            }
        }
    }
    if {$use ne ""} {
        error "khor::density: $path: the use of $use has no transform"
    }
}

proc ::khor::density::place {transform x1 y1 x2 y2} {
    lassign $transform a b c d e f
    set xs [list [expr {$a * $x1 + $b * $y1 + $c}] [expr {$a * $x2 + $b * $y2 + $c}]]
    set ys [list [expr {$d * $x1 + $e * $y1 + $f}] [expr {$d * $x2 + $e * $y2 + $f}]]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] \
        [tcl::mathfunc::max {*}$ys]]
}

# Least width (um) of a wire along its centre line, a straight segment in um. The width at each point
# is the cross section of the wire's metal through it, so a piece that is narrowed anywhere reads narrow,
# and a break reads as a missing path.
proc ::khor::density::wire_width {rects layer segment} {
    variable wire_types
    variable reach
    if {![dict exists $wire_types $layer]} {
        error "khor::density: $layer is not a wiring layer"
    }
    lassign [lmap value $segment {expr {round($value * 1000.0)}}] x1 y1 x2 y2
    if {$x1 == $x2 && $y1 == $y2} {
        error "khor::density: the centre line $segment has no length"
    }
    if {$x1 == $x2} {
        set along 1
        set across 0
        set centre $x1
        lassign [lsort -real [list $y1 $y2]] low high
    } elseif {$y1 == $y2} {
        set along 0
        set across 1
        set centre $y1
        lassign [lsort -real [list $x1 $x2]] low high
    } else {
        error "khor::density: the centre line $segment is not straight"
    }

    set near {}
    set edges [list $low $high]
    foreach type [dict get $wire_types $layer] {
        if {![dict exists $rects $type]} continue
        foreach rect [dict get $rects $type] {
            set a1 [lindex $rect $along]
            set a2 [lindex $rect [expr {$along + 2}]]
            set b1 [lindex $rect $across]
            set b2 [lindex $rect [expr {$across + 2}]]
            if {$a2 < $low || $a1 > $high || $b2 < $centre - $reach || $b1 > $centre + $reach} continue
            lappend near [list $a1 $a2 $b1 $b2]
            foreach edge [list $a1 $a2] {
                if {$edge > $low && $edge < $high} {lappend edges $edge}
            }
        }
    }
    set edges [lsort -real -unique $edges]
    set samples {}
    if {[llength $edges] == 1} {
        set samples $edges
    }
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        lappend samples [expr {($start + $end) / 2.0}]
    }

    set least ""
    foreach sample $samples {
        set spans {}
        foreach piece $near {
            lassign $piece a1 a2 b1 b2
            if {$a1 < $sample && $sample < $a2} {lappend spans [list $b1 $b2]}
        }
        set from ""
        set to ""
        foreach span [lsort -real -index 0 $spans] {
            lassign $span b1 b2
            if {$from ne "" && $b1 <= $to} {
                set to [expr {max($to, $b2)}]
                continue
            }
            if {$from ne "" && $from <= $centre && $centre <= $to} break
            set from $b1
            set to $b2
        }
        if {$from eq "" || $centre < $from || $centre > $to} {
            set point [expr {$along ? [list $centre $sample] : [list $sample $centre]}]
            error "khor::density: no $layer at ([join [lmap value $point {format %.3f [expr {$value / 1000.0}]}] {, }]) um"
        }
        set width [expr {min($to, $centre + $reach) - max($from, $centre - $reach)}]
        if {$least eq "" || $width < $least} {
            set least $width
        }
    }
    return [expr {$least / 1000.0}]
}

# Cuts of the contact through a point in um: the contact must be one rectangle, and its cuts follow from
# the tech file's size, spacing and border as Magic writes them into the GDS.
proc ::khor::density::cut_count {rects tech type point} {
    variable cut_types
    if {$type ni $cut_types} {
        error "khor::density: $type is not a contact"
    }
    lassign [lmap value $point {expr {round($value * 1000.0)}}] x y
    set all [expr {[dict exists $rects $type] ? [dict get $rects $type] : {}}]
    set found {}
    set rest {}
    foreach rect $all {
        lassign $rect x1 y1 x2 y2
        if {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {
            lappend found $rect
        } else {
            lappend rest $rect
        }
    }
    if {![llength $found]} {
        error "khor::density: no $type at ($x, $y) nm"
    }

    # pieces that touch belong to the same contact
    set grown 1
    while {$grown} {
        set grown 0
        set left {}
        foreach rect $rest {
            lassign $rect x1 y1 x2 y2
            set touches 0
            foreach piece $found {
                lassign $piece p1 q1 p2 q2
                if {$x1 <= $p2 && $p1 <= $x2 && $y1 <= $q2 && $q1 <= $y2} {
                    set touches 1
                    break
                }
            }
            if {$touches} {
                lappend found $rect
                set grown 1
            } else {
                lappend left $rect
            }
        }
        set rest $left
    }
    set area 0.0
    foreach piece $found {
        lassign $piece x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
    }
    set left [tcl::mathfunc::min {*}[lmap piece $found {lindex $piece 0}]]
    set bottom [tcl::mathfunc::min {*}[lmap piece $found {lindex $piece 1}]]
    set right [tcl::mathfunc::max {*}[lmap piece $found {lindex $piece 2}]]
    set top [tcl::mathfunc::max {*}[lmap piece $found {lindex $piece 3}]]
    if {abs($area - ($right - $left) * ($top - $bottom)) > 1.0} {
        error "khor::density: the $type contact at ($x, $y) nm is not one rectangle"
    }
    lassign [dict get $tech rules $type] border size space
    set count 1
    foreach span [list [expr {$right - $left}] [expr {$top - $bottom}]] {
        set count [expr {$count * int(floor(($span - 2 * $border + $space) / double($size + $space) + 1e-9))}]
    }
    if {$count < 1} {
        error "khor::density: the $type contact at ($x, $y) nm has no room for a cut"
    }
    return $count
}

# The path list that the layout script writes: name, kind (wire or cuts), layer, centre line or point in
# um, and current, a list of sums of device shares of which the largest counts
proc ::khor::density::paths {path} {
    variable wire_types
    variable cut_types
    set items {}
    set names {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set where "$path line $number"
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[catch {llength $line} size] || $size != 5} {
            error "khor::density: $where: unreadable path '$line'"
        }
        lassign $line name kind layer geometry current
        if {$name in $names} {
            error "khor::density: $where: $name is listed twice"
        }
        lappend names $name
        set points [dict get {wire 4 cuts 2} $kind]
        if {($kind eq "wire" && ![dict exists $wire_types $layer]) || ($kind eq "cuts" && $layer ni $cut_types)} {
            error "khor::density: $where: $kind on $layer"
        }
        if {[llength $geometry] != $points} {
            error "khor::density: $where: $kind needs $points coordinates"
        }
        foreach value $geometry {
            if {![string is double -strict $value]} {
                error "khor::density: $where: '$value' is not a coordinate"
            }
        }
        if {![llength $current]} {
            error "khor::density: $where: no current"
        }
        foreach sum $current {
            if {![llength $sum] || [llength $sum] % 2} {
                error "khor::density: $where: unreadable current '$sum'"
            }
            foreach {device share} $sum {
                if {![string is double -strict $share] || $share < 0} {
                    error "khor::density: $where: share '$share' of $device"
                }
            }
        }
        lappend items [list $name $kind $layer $geometry $current]
    }
    if {![llength $items]} {
        error "khor::density: $path lists no path"
    }
    return $items
}

# A path's current in mA: the largest of its sums of device currents (mA), signs aside
proc ::khor::density::current {current devices} {
    set largest 0.0
    foreach sum $current {
        set total 0.0
        foreach {device share} $sum {
            if {![dict exists $devices $device]} {
                error "khor::density: no current for $device"
            }
            set total [expr {$total + $share * abs([dict get $devices $device])}]
        }
        set largest [expr {max($largest, $total)}]
    }
    return $largest
}

# Every path measured and judged: rows of name, layer, current (mA), width (um) or cuts, the allowed
# current (mA) and their ratio, in the order listed. A device whose current no path carries means a
# path is missing from the list.
proc ::khor::density::judge {rects tech limits paths devices} {
    set named {}
    foreach item $paths {
        foreach sum [lindex $item 4] {
            foreach {device share} $sum {
                lappend named $device
            }
        }
    }
    foreach device [dict keys $devices] {
        if {$device ni $named} {
            error "khor::density: no listed path carries the current of $device"
        }
    }
    set rows {}
    foreach item $paths {
        lassign $item name kind layer geometry current
        set amps [current $current $devices]
        if {$kind eq "wire"} {
            set size [wire_width $rects $layer $geometry]
        } else {
            set size [cut_count $rects $tech $layer $geometry]
        }
        set allowed [expr {$size * [dict get $limits $layer]}]
        lappend rows [list $name $kind $layer $amps $size $allowed [expr {$amps / $allowed}]]
    }
    return $rows
}

proc ::khor::density::worst {rows} {
    set worst ""
    foreach row $rows {
        if {$worst eq "" || [lindex $row 6] > [lindex $worst 6]} {
            set worst $row
        }
    }
    if {$worst eq ""} {
        error "khor::density: no path was judged"
    }
    return $worst
}

proc ::khor::density::format_row {row} {
    lassign $row name kind layer amps size allowed ratio
    set measure [expr {$kind eq "wire" ? [format "%.3f um" $size] : "$size cuts"}]
    return [format "%-24s %-7s %7.3f mA in %-10s allowed %7.3f mA, ratio %.3f" $name $layer $amps $measure $allowed $ratio]
}

# Devices of a flat netlist's subcircuit by their model and terminal nets. Each role is a model, a gate
# net (* for any) and the nets that its drain and source must include. Returns each role's instances.
proc ::khor::density::devices {path cell roles} {
    set text [regsub -all {\n\+} [slurp $path] " "]
    set inside 0
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$key eq ".ends"} {
            set inside 2
            break
        }
        if {![string match x* $key]} continue
        set first [lsearch -glob $words *=*]
        if {$first < 0} {set first [llength $words]}
        set model [lindex $words $first-1]
        set nets [lrange $words 1 $first-2]
        if {[llength $nets] != 4} continue
        lassign $nets drain gate source
        set matched {}
        dict for {role want} $roles {
            lassign $want kind wanted_gate channel
            if {$kind ne $model || ($wanted_gate ne "*" && $wanted_gate ne $gate)} continue
            set pair [list $drain $source]
            set fits 1
            foreach net $channel {
                set at [lsearch -exact $pair $net]
                if {$at < 0} {
                    set fits 0
                    break
                }
                set pair [lreplace $pair $at $at]
            }
            if {$fits} {lappend matched $role}
        }
        if {[llength $matched] > 1} {
            error "khor::density: [lindex $words 0] fits [join $matched { and }]"
        }
        if {[llength $matched]} {
            dict lappend found [lindex $matched 0] [list [lindex $words 0] $model]
        }
    }
    if {$inside != 2} {
        error "khor::density: no whole subcircuit $cell in $path"
    }
    foreach role [dict keys $roles] {
        if {![dict exists $found $role]} {
            error "khor::density: no device of $cell in $path fits $role"
        }
    }
    return $found
}

# "name = number" lines that ngspice printed after the line marker, each name wanted exactly once
proc ::khor::density::printed {text marker names} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $marker]
    if {$start < 0} {
        error "khor::density: the simulation never printed its values"
    }
    set values [dict create]
    foreach line [lrange $lines $start+1 end] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $values $name]} {
            error "khor::density: $name printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "khor::density: $name = $value is not a number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "khor::density: $name was not printed"
        }
    }
    return $values
}
