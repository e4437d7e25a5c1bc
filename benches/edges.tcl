# edges: lock-edge search at 0 dBm after band trim

source [file join [file dirname [file normalize [info script]]] khor_bench.tcl]

lassign [khor::bench::trim] code
puts "trim_code = $code"

# each edge to 40 MHz, searched from 4.75 GHz out to 4.0 and 5.6 GHz
set result [khor::lock::edges [list khor::bench::locks $code 0 90] 4.75 4.0 5.6 0.04]
foreach side {lower upper} {
    if {[dict get $result ${side}_at_bound]} {
        puts "edges: the $side edge lies at or beyond the search bound"
    }
}
set lower [dict get $result lower]
set upper [dict get $result upper]
puts [format "lower_ghz = %.4f" $lower]
puts [format "upper_ghz = %.4f" $upper]
puts [format "range_pct = %.4f" [dict get $result range_pct]]

# margins beyond the ends of the 4.5 to 5.0 GHz band
puts [format "lower_margin_pct = %.4f" [expr {(4.5 - $lower) / 4.5 * 100.0}]]
puts [format "upper_margin_pct = %.4f" [expr {($upper - 5.0) / 5.0 * 100.0}]]
