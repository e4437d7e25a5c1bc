# edges: lock-edge search at 0 dBm after band trim

source [file join [file dirname [file normalize [info script]]] khor_bench.tcl]

# each edge to 40 MHz, searched from 4.75 GHz out to 3.6 and 6.2 GHz
set centre 4.75
set bounds {lower 3.6 upper 6.2}
set resolution 0.04

# one side, run as a child process: tclsh edges.tcl CODE OUTER
if {$argc == 2} {
    lassign $argv code outer
    lassign [khor::lock::edge [list khor::bench::locks $code 0 90] $centre $outer $resolution] found at_bound
    puts "edge = $found $at_bound"
    exit 0
}

lassign [khor::bench::trim] code
puts "trim_code = $code"
if {![khor::bench::locks $code 0 90 $centre]} {
    error "edges: no lock at the centre $centre GHz, so there are no edges to search"
}

# The two sides are bisected at once, one ngspice each, which halves the wall time of the
# longest bench on the extracted core.
set children [dict create]
dict for {side outer} $bounds {
    dict set children $side [open [list | [info nameofexecutable] [file normalize [info script]] $code $outer 2>@1] r]
}
set result [dict create]
dict for {side channel} $children {
    set text [read $channel]
    if {[catch {close $channel} message]} {
        puts -nonewline $text
        error "edges: the $side search failed: $message"
    }
    if {![regexp -line {^edge = (\S+) ([01])$} $text -> found at_bound]} {
        puts -nonewline $text
        error "edges: the $side search printed no edge"
    }
    puts -nonewline [regsub -all -line {^edge = .*\n} $text ""]
    dict set result $side $found
    if {$at_bound} {
        puts "edges: the $side edge lies at or beyond the search bound"
    }
}

set lower [dict get $result lower]
set upper [dict get $result upper]
puts [format "lower_ghz = %.4f" $lower]
puts [format "upper_ghz = %.4f" $upper]
puts [format "range_pct = %.4f" [khor::lock::range_pct $lower $upper]]

# margins beyond the ends of the 4.5 to 5.0 GHz band
puts [format "lower_margin_pct = %.4f" [expr {(4.5 - $lower) / 4.5 * 100.0}]]
puts [format "upper_margin_pct = %.4f" [expr {($upper - 5.0) / 5.0 * 100.0}]]
