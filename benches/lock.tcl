# lock: band trim with out_en high, then the whole circuit from en at one LO case

source [file join [file dirname [file normalize [info script]]] khor_bench.tcl]

set lo_ghz [khor::bench::setting SIGNOFF_LO_GHZ]
set lo_dbm [khor::bench::setting SIGNOFF_LO_DBM]

lassign [khor::bench::trim] code
puts "trim_code = $code"

set figures [khor::bench::wake [khor::bench::whole whole $lo_ghz $lo_dbm $code]]
puts "lock: [dict get $figures reason]"
foreach name {locked swing_mv out_cm_v lock_ns ready_ns ready_margin_ns} {
    if {[dict exists $figures $name]} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
