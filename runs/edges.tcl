# make edges: lock-edge search at 0 dBm after trim, at tt, ss_cold and ff_hot

source [file join [file dirname [file normalize [info script]]] record.tcl]

set options [record::options $argv {corners}]
set corners [dict get $options corners]
if {$corners eq ""} {
    set corners tt,ss_cold,ff_hot
}

set run [record::simulate [list signoff/khor.toml edges --corner $corners -j [dict get $options jobs]]]

# An edge within 40 MHz of its search bound may lie beyond it. The bench says so
# in its own log, not in a figure.
set bounds {}
foreach case [dict get $run cases] {
    set log [file join $record::root [dict get $run folder] edges [dict get $case label] command.log]
    if {![file isfile $log]} {
        error "edges: no bench log at $log"
    }
    set stream [open $log r]
    foreach line [regexp -all -inline -line {^edges: .*$} [read $stream]] {
        lappend bounds "[dict get $case label]: [string range $line 7 end]"
    }
    close $stream
}

set about "The edges bench trims the band with the LO off, then searches each lock edge at 0 dBm by bisection\
from 4.75 GHz out to 3.6 and 6.2 GHz, to 40 MHz. range_pct is the lock range in per cent of its centre."
set body "Figures\n-------\n\n[record::figure_tables [list $run]]"
if {[llength $bounds]} {
    append body [record::paragraph "These edges lie within 40 MHz of their search bound, so the true edge may lie\
        beyond it: [join $bounds {, }]."]
} else {
    append body [record::paragraph "No edge lies within 40 MHz of its search bound."]
}
exit [expr {[record::write edges "Lock edges at 0 dBm" $about [list $run] $body] ? 0 : 1}]
