# make edges: lock-edge search at 0 dBm after trim, at tt, ss_cold and ff_hot

source [file join [file dirname [file normalize [info script]]] record.tcl]

set options [record::options $argv {corners}]
set corners [dict get $options corners]
if {$corners eq ""} {
    set corners tt,ss_cold,ff_hot
}

set run [record::simulate [list signoff/khor.toml edges --corner $corners -j [dict get $options jobs]]]

set about "The edges bench trims the band with the LO off, then searches each lock edge at 0 dBm by bisection\
from 4.75 GHz out to 4.0 and 5.6 GHz, to 40 MHz. range_pct is the lock range in per cent of its centre.\
An edge within 40 MHz of its search bound may lie beyond it, and the bench's run.log then says so."
set body "Figures\n-------\n\n[record::figure_tables [list $run]]"
exit [expr {[record::write edges "Lock edges at 0 dBm" $about [list $run] $body] ? 0 : 1}]
