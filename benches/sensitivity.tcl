# sensitivity: least LO power that locks, against LO frequency, on the model or on the transistors

source [file join [file dirname [file normalize [info script]]] khor_model.tcl]

lassign [khor::bench::trim] code found
puts "trim_code = $code"

switch -- [lindex $argv 0] {
    model {
        # 4.0 to 5.6 GHz in 100 MHz steps, each bisected to 0.25 dB between -40 and +5 dBm
        set parameters [khor::model::fit $code [dict get $found $code]]
        for {set step 0} {$step <= 16} {incr step} {
            set lo_ghz [expr {4.0 + 0.1 * $step}]
            set least [khor::model::sensitivity $parameters $lo_ghz]
            if {$least eq ""} {
                puts [format "sensitivity: the model does not lock at %.1f GHz even at +5 dBm" $lo_ghz]
            } else {
                puts [format "dbm_%s = %.2f" [string map {. g} [format %.1f $lo_ghz]] $least]
            }
        }
    }
    transistors {
        # one LO frequency, bisected to 1 dB between -20 and 0 dBm
        set lo_ghz [khor::bench::setting SIGNOFF_LO_GHZ]
        set low -20.0
        set high 0.0
        if {![khor::bench::locks $code $high 90 $lo_ghz]} {
            puts "sensitivity: no lock at $lo_ghz GHz at 0 dBm"
        } elseif {[khor::bench::locks $code $low 90 $lo_ghz]} {
            puts "sensitivity: locked at $lo_ghz GHz at $low dBm, the bottom of the search"
            puts [format "dbm = %.2f" $low]
        } else {
            while {$high - $low > 1.0} {
                set middle [expr {($low + $high) / 2.0}]
                if {[khor::bench::locks $code $middle 90 $lo_ghz]} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            puts [format "dbm = %.2f" $high]
        }
    }
    default {
        error "sensitivity: say model or transistors"
    }
}
