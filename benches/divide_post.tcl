# divide: judges the record that divide.sp wrote

source [file join [file dirname [file normalize [info script]]] khor_bench.tcl]

set record [khor::lock::read_wave [file join [khor::bench::setting SIGNOFF_DIR] wave.txt] $khor::bench::names]
set figures [khor::bench::wake $record]
puts "divide: [dict get $figures reason]"
foreach name {locked lock_ns ready_margin_ns} {
    if {[dict exists $figures $name]} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
