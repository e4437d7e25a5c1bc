# modelfit: the Verilog-A model fitted after band trim, its sensitivity at 4.8 GHz and its 0 dBm edges

source [file join [file dirname [file normalize [info script]]] khor_model.tcl]

lassign [khor::model::trimmed] code parameters

set sensitivity [khor::model::sensitivity $parameters 4.8]
if {$sensitivity eq ""} {
    error "modelfit: no lock at 4.8 GHz even at +5 dBm"
}
puts [format "sens_4g8_dbm = %.2f" $sensitivity]

lassign [khor::model::edges $parameters 4.75] lower upper
puts [format "lower_ghz = %.4f" $lower]
puts [format "upper_ghz = %.4f" $upper]
puts [format "range_pct = %.4f" [khor::lock::range_pct $lower $upper]]
