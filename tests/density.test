# Tests of the current density measurement

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require khor::density

set cases [file join $here cases density]
set scratch [makeDirectory density]
set tech [khor::density::tech [file join $cases density.tech]]
set limits [khor::density::limits [file join $cases density.lef]]
set rects [khor::density::layout [file join $cases top.mag] [dict get $tech lambda]]
set currents {MA 2.0 MB 1.2}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 0.001 * abs($expected)}]
}

# a copy of a case file with one line changed, for the garbled inputs
proc altered {name from to} {
    set stream [open [file join $::cases $name] r]
    set text [read $stream]
    close $stream
    if {[string first $from $text] < 0} {
        error "test case $name has no '$from'"
    }
    set path [file join $::scratch $name]
    set stream [open $path w]
    puts -nonewline $stream [string map [list $from $to] $text]
    close $stream
    foreach other [glob -directory $::cases *.mag] {
        if {![file exists [file join $::scratch [file tail $other]]]} {
            file copy $other $::scratch
        }
    }
    return $path
}

proc cleaned {} {
    foreach path [glob -nocomplain -directory $::scratch *] {
        file delete $path
    }
}

test tech-rules {cut size, spacing and border of the first output style, by canonical type} -body {
    list [dict get $tech lambda] [dict get $tech rules via1] [dict get $tech rules via2] \
        [dict get $tech rules via3] [dict get $tech rules viali]
} -result {10 {55 150 170} {40 200 200} {60 200 200} {0 170 190}}

test lef-limits {DC limits by layer, the AC ones left out} -body {
    lmap type {metal1 metal2 metal3 metal4 viali via1 via2 via3} {dict get $limits $type}
} -result {2.8 2.8 6.8 6.8 0.36 0.29 0.48 0.48}

# The kit's own files hold the limits and rules that the layout script is sized by.
test kit-files {the kit's technology LEF and Magic tech file give the figures the layout uses} -body {
    set kit [khor::density::tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    set lef [khor::density::limits [file join $env(FLOW_HOME) platforms sky130hd lef sky130_fd_sc_hd.tlef]]
    list [lmap type {metal2 metal3 metal4 viali via1 via2 via3} {dict get $lef $type}] \
        [lmap type {via1 via2 via3} {dict get $kit rules $type}]
} -result {{2.8 6.8 6.8 0.36 0.29 0.48 0.48} {{55 150 170} {40 200 200} {60 200 200}}}

test wire-known {a 1 um drop} -body {
    khor::density::wire_width $rects metal2 {0.5 0.5 0.5 9.5}
} -result 1.0

test wire-narrowed {a drop narrowed to 0.5 um over 1 um of its length reads 0.5 um} -body {
    khor::density::wire_width $rects metal2 {3.5 0.5 3.5 9.5}
} -result 0.5

test wire-contact {a track's width counts the contact in it, and the least width is found} -body {
    khor::density::wire_width $rects metal3 {-4 10.34 5 10.34}
} -result 0.68

test wire-rotated {a bar in a subcell turned by 90 degrees} -body {
    khor::density::wire_width $rects metal2 {20 -1.5 20 1.5}
} -result 1.2

test wire-moved {the same bar in a subcell moved by 30 um} -body {
    khor::density::wire_width $rects metal2 {28.5 0 31.5 0}
} -result 1.2

test wire-broken {a wire with a gap is a missing path} -body {
    khor::density::wire_width $rects metal2 {6.5 0.5 6.5 9.5}
} -returnCodes error -match glob -result {*no metal2 at (6.500, *}

test wire-point {a centre line with no length is refused, since its direction is unknown} -body {
    khor::density::wire_width $rects metal2 {0.5 5 0.5 5}
} -returnCodes error -match glob -result {*has no length*}

test wire-absent {a centre line with no metal under it is a missing path} -body {
    khor::density::wire_width $rects metal4 {0.5 0.5 0.5 9.5}
} -returnCodes error -match glob -result {*no metal4 at*}

test cuts-known {a 1.08 by 0.68 um via2 contact holds 3 by 2 cuts} -body {
    khor::density::cut_count $rects $tech via2 {0.5 10.3}
} -result 6

test cuts-rotated {a via1 column in a turned subcell holds 4 cuts} -body {
    khor::density::cut_count $rects $tech via1 {20 0}
} -result 4

test cuts-absent {a point with no contact is a missing path} -body {
    khor::density::cut_count $rects $tech via3 {0.5 10.3}
} -returnCodes error -match glob -result {*no via3 at*}

test cuts-shape {a contact of two rectangles in an L is refused} -body {
    khor::density::cut_count $rects $tech via2 {10.3 0.3}
} -returnCodes error -match glob -result {*not one rectangle*}

test judge-known {current, size, allowed current and ratio of each path} -body {
    set rows [khor::density::judge $rects $tech $limits [khor::density::paths [file join $cases density.paths]] $currents]
    lmap row $rows {
        lassign $row name kind layer amps size allowed ratio
        list $name [format %.4f $amps] $size [format %.4f $allowed] [format %.4f $ratio]
    }
} -result {{drop 2.0000 1.0 2.8000 0.7143} {array 2.0000 6 2.8800 0.6944} {bar 1.6000 1.2 3.3600 0.4762} {strip 0.3000 4 1.1600 0.2586} {track 2.2000 0.68 4.6240 0.4758}}

test judge-double {twice the device current reads twice the ratio} -body {
    set rows [khor::density::judge $rects $tech $limits [khor::density::paths [file join $cases density.paths]] \
        {MA 4.0 MB 1.2}]
    format %.4f [lindex [khor::density::worst $rows] 6]
} -result 1.4286

test judge-unlisted {a device whose current no listed path carries is refused} -body {
    khor::density::judge $rects $tech $limits [khor::density::paths [file join $cases density.paths]] \
        [dict merge $currents {MC 1.0}]
} -returnCodes error -match glob -result {*no listed path carries the current of MC*}

test worst-orders {the worst path is found whichever comes first} -body {
    set rows [khor::density::judge $rects $tech $limits [khor::density::paths [file join $cases density.paths]] $currents]
    list [lindex [khor::density::worst $rows] 0] [lindex [khor::density::worst [lreverse $rows]] 0]
} -result {drop drop}

test current-orders {a path's current is its largest sum, in either order} -body {
    list [khor::density::current {{MA 1} {MB 0.5 MA 0.5}} $currents] \
        [khor::density::current {{MB 0.5 MA 0.5} {MA 1}} $currents]
} -result {2.0 2.0}

test current-sign {a device current printed negative counts by its size} -body {
    khor::density::current {{MA 1 MB 1}} {MA -2.0 MB 1.2}
} -result 3.2

test current-missing {a path whose device has no current is refused} -body {
    khor::density::current {{MC 1}} $currents
} -returnCodes error -match glob -result {*no current for MC*}

test paths-garbled {a path line with a bad share is refused} -body {
    khor::density::paths [altered density.paths {{MB 0.25}} {{MB x}}]
} -cleanup cleaned -returnCodes error -match glob -result {*share 'x' of MB*}

test paths-wrong-layer {a wire on a contact layer is refused} -body {
    khor::density::paths [altered density.paths {drop wire metal2} {drop wire via2}]
} -cleanup cleaned -returnCodes error -match glob -result {*wire on via2*}

test paths-twice {a path listed twice is refused} -body {
    khor::density::paths [altered density.paths {strip cuts via1} {drop cuts via1}]
} -cleanup cleaned -returnCodes error -match glob -result {*drop is listed twice*}

test paths-empty {a path list with no path is refused} -body {
    set path [file join $scratch empty.paths]
    set stream [open $path w]
    puts $stream "# nothing"
    close $stream
    khor::density::paths $path
} -cleanup cleaned -returnCodes error -match glob -result {*lists no path*}

test layout-garbled {a rectangle line that is not four integers stops the reading} -body {
    khor::density::layout [altered top.mag {rect 0 0 200 2000} {rect 0 0 200 2O00}] 10
} -cleanup cleaned -returnCodes error -match glob -result {*'2O00' is not an integer*}

test layout-unknown-line {a line the reader does not know stops it} -body {
    khor::density::layout [altered top.mag {timestamp 0
<< checkpaint >>} {timestamp 0
array 0 1 10 0 1 10
<< checkpaint >>}] 10
} -cleanup cleaned -returnCodes error -match glob -result {*unreadable line 'array 0 1 10 0 1 10'*}

test layout-missing-cell {a subcell with no file stops the reading} -body {
    khor::density::layout [altered top.mag {use unit  unit_1} {use nounit  unit_1}] 10
} -cleanup cleaned -returnCodes error -match glob -result {*no file at*nounit.mag*}

test tech-garbled {a cut rule without all its figures is refused} -body {
    khor::density::tech [altered density.tech {squares-grid 40 200 200} {squares-grid 40 200}]
} -cleanup cleaned -returnCodes error -match glob -result {*squares without border, size and spacing*}

test tech-missing {a tech file with no rule for a contact is refused} -body {
    khor::density::tech [altered density.tech { layer VIA3 via3} { layer VIA3 nothing}]
} -cleanup cleaned -returnCodes error -match glob -result {*no cut rule for via3*}

test lef-missing {a LEF without a layer's DC limit is refused} -body {
    khor::density::limits [altered density.lef {DCCURRENTDENSITY AVERAGE 0.29 ;} {}]
} -cleanup cleaned -returnCodes error -match glob -result {*no DC limit for via*}

test lef-garbled {a limit that is not a number is refused} -body {
    khor::density::limits [altered density.lef {DCCURRENTDENSITY AVERAGE 0.48 ;} {DCCURRENTDENSITY AVERAGE O.48 ;}]
} -cleanup cleaned -returnCodes error -match glob -result {*unreadable limit for via2*}

set nfet sky130_fd_pr__nfet_01v8
set roles [dict create MA1 [list $nfet c1n {c1p avss}] MA2 [list $nfet c1p {c1n avss}] \
    MT {sky130_fd_pr__pfet_01v8 vbp {tail avdd}} MOE [list $nfet out_en {}]]

test devices-known {devices by their terminal nets, either way round, across a continued line} -body {
    khor::density::devices [file join $cases netlist.spice] core $roles
} -result {MA2 {{X0 sky130_fd_pr__nfet_01v8}} MA1 {{X1 sky130_fd_pr__nfet_01v8}} MT {{X2 sky130_fd_pr__pfet_01v8}} MOE {{X6 sky130_fd_pr__nfet_01v8}}}

test devices-missing {a role that no device fits is refused} -body {
    khor::density::devices [file join $cases netlist.spice] core [dict merge $roles [list MB1 [list $nfet c2n {c2p avss}]]]
} -returnCodes error -match glob -result {*no device of core*fits MB1*}

test devices-ambiguous {a device that fits two roles is refused} -body {
    khor::density::devices [file join $cases netlist.spice] core [dict merge $roles [list MX [list $nfet * avss]]]
} -returnCodes error -match glob -result {*X0 fits MA2 and MX*}

test devices-no-cell {a netlist without the subcircuit is refused} -body {
    khor::density::devices [file join $cases netlist.spice] khor_core $roles
} -returnCodes error -match glob -result {*no whole subcircuit khor_core*}

set simulated "first               =  2.0e-08\navg_x1              =  9.0e-04 from=  2.0e-08 to=  2.8e-08\ndensity values\nfirst = 2.0e-08\navg_x1 = 9.0e-04\n"

test printed-known {values after the marker, the measures above it left out} -body {
    khor::density::printed $simulated "density values" {first avg_x1}
} -result {first 2.0e-08 avg_x1 9.0e-04}

test printed-missing {a value that was not printed stops the bench} -body {
    khor::density::printed $simulated "density values" {first avg_x1 avg_x2}
} -returnCodes error -match glob -result {*avg_x2 was not printed*}

test printed-nan {a value that is not a number stops the bench} -body {
    khor::density::printed [string map {"avg_x1 = 9.0e-04" "avg_x1 = nan"} $simulated] "density values" {first avg_x1}
} -returnCodes error -match glob -result {*avg_x1 = nan is not a number*}

test printed-no-marker {output with no marker line stops the bench} -body {
    khor::density::printed [string map {"density values" ""} $simulated] "density values" {first}
} -returnCodes error -match glob -result {*never printed its values*}

cleanupTests
