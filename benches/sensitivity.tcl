# sensitivity: least LO power that locks, in steady state (model, settled transistors) or from en

source [file join [file dirname [file normalize [info script]]] khor_model.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] runs record.tcl]

namespace eval ::sensitivity {
    # steady state: every lock judged on a run this long from a settled start, model and transistors alike
    variable run_ns 300
    variable model_floor_dbm -60.0
    variable model_top_dbm 5.0
    variable model_step_db 0.25

    # the transistor search starts this far under the model's figure at the same LO frequency
    variable under_model_db 6.0
    variable top_dbm 0.0
    variable step_db 1.0

    # from en: the wake_lock row's limit, and a floor that no point is expected near
    variable wake_limit_ns 60.0
    variable wake_floor_dbm -40.0
}

# Bisection of the least power for which LOCKS (a command prefix taking dBm) returns true.
# The floor is tried first and the top only if nothing in between locked, so a search
# that ends at either bound says so in its status (figure, floor or none).
proc ::sensitivity::search {locks floor top step {top_known 0}} {
    if {[{*}$locks $floor]} {
        return [dict create status floor]
    }
    set low $floor
    set high $top
    set tried 0
    while {$high - $low > $step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$locks $middle]} {
            set high $middle
            set tried 1
        } else {
            set low $middle
        }
    }
    if {!$tried && !$top_known && ![{*}$locks $top]} {
        return [dict create status none]
    }
    return [dict create status figure dbm $high below $low]
}

# the model's figure at one LO frequency on a run of STOP_NS, or "" when it does not lock at the top
proc ::sensitivity::model_dbm {parameters lo_ghz stop_ns} {
    variable model_floor_dbm
    variable model_top_dbm
    variable model_step_db

    # The model's lock probe reads its run length from this variable, so a rename there must stop the bench.
    if {![info exists ::khor::model::probe_ns]} {
        error "sensitivity: khor::model has no probe_ns, so the model's run length can't be set"
    }
    set ::khor::model::probe_ns $stop_ns
    return [khor::model::sensitivity $parameters $lo_ghz $model_floor_dbm $model_top_dbm $model_step_db]
}

proc ::sensitivity::settled_locks {code lo_ghz stop_ns dbm} {
    return [khor::bench::locks $code $dbm $stop_ns $lo_ghz settled]
}

# Whole circuit from en, locked within the wake_lock limit. The lock time of every
# run that passes is kept for the report.
proc ::sensitivity::wake_locks {code lo_ghz dbm} {
    variable wake_limit_ns
    variable lock_times
    set figures [khor::bench::wake [khor::bench::whole wake $lo_ghz $dbm $code]]
    set passed [expr {[dict get $figures locked] && [dict get $figures lock_ns] <= $wake_limit_ns}]
    if {[dict get $figures locked]} {
        puts [format "wake: %.2f dBm, locked %.2f ns after en" $dbm [dict get $figures lock_ns]]
        if {$passed} {
            dict set lock_times $dbm [dict get $figures lock_ns]
        }
    } else {
        puts [format "wake: %.2f dBm, %s" $dbm [dict get $figures reason]]
    }
    return $passed
}

proc ::sensitivity::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# A search's result as figures. dbm is printed only when the search bracketed the point.
proc ::sensitivity::report {result floor top step} {
    figure floor_dbm $floor
    figure top_dbm $top
    figure step_db $step
    switch -- [dict get $result status] {
        floor {
            puts "sensitivity: locked at the floor of the search, $floor dBm"
            figure locks_at_floor 1
        }
        none {
            puts "sensitivity: no lock at the top of the search, $top dBm"
            figure locks_at_top 0
        }
        figure {
            figure dbm [dict get $result dbm]
            figure below_dbm [dict get $result below]
        }
    }
}

lassign [khor::bench::trim] code found
puts "trim_code = $code"

switch -- [lindex $argv 0] {
    model {
        # the curve, 4.0 to 5.6 GHz in 100 MHz steps, then its lowest point again on a run twice as long
        set parameters [khor::model::fit $code [dict get $found $code]]
        set lowest {}
        for {set step 0} {$step <= 16} {incr step} {
            set lo_ghz [format %.1f [expr {4.0 + 0.1 * $step}]]
            set name [string map {. g} $lo_ghz]
            set least [sensitivity::model_dbm $parameters $lo_ghz $sensitivity::run_ns]
            if {$least eq ""} {
                puts "sensitivity: the model does not lock at $lo_ghz GHz even at $sensitivity::model_top_dbm dBm"
                continue
            }
            if {$least == $sensitivity::model_floor_dbm} {
                puts "sensitivity: the model locks at $lo_ghz GHz at the floor, $least dBm"
                sensitivity::figure floor_$name 1
                continue
            }
            sensitivity::figure dbm_$name $least
            if {$lowest eq "" || $least < [lindex $lowest 1]} {
                set lowest [list $lo_ghz $least]
            }
        }
        sensitivity::figure floor_dbm $sensitivity::model_floor_dbm
        sensitivity::figure top_dbm $sensitivity::model_top_dbm
        sensitivity::figure step_db $sensitivity::model_step_db
        sensitivity::figure run_ns $sensitivity::run_ns
        if {$lowest ne ""} {
            lassign $lowest lo_ghz least
            set doubled [sensitivity::model_dbm $parameters $lo_ghz [expr {2 * $sensitivity::run_ns}]]
            sensitivity::figure lowest_ghz $lo_ghz
            if {$doubled eq "" || $doubled == $sensitivity::model_floor_dbm} {
                puts "sensitivity: on a run twice as long the model reads '$doubled' at $lo_ghz GHz"
                sensitivity::figure doubled_at_bound 1
            } else {
                sensitivity::figure doubled_dbm $doubled
            }
        }
    }
    settled {
        # the model's figure at this LO frequency sets the floor of the transistors' search
        set lo_ghz [khor::bench::setting SIGNOFF_LO_GHZ]
        set parameters [khor::model::fit $code [dict get $found $code]]
        set model [sensitivity::model_dbm $parameters $lo_ghz $sensitivity::run_ns]
        if {$model eq ""} {
            puts "sensitivity: the model does not lock at $lo_ghz GHz, so the floor is the from-en one"
            set floor $sensitivity::wake_floor_dbm
        } else {
            sensitivity::figure model_dbm $model
            set floor [expr {$model - $sensitivity::under_model_db}]
        }
        set result [sensitivity::search [list sensitivity::settled_locks $code $lo_ghz $sensitivity::run_ns] \
            $floor $sensitivity::top_dbm $sensitivity::step_db]
        sensitivity::report $result $floor $sensitivity::top_dbm $sensitivity::step_db
        sensitivity::figure run_ns $sensitivity::run_ns
        if {$model ne "" && [dict get $result status] eq "figure"} {
            sensitivity::figure difference_db [expr {[dict get $result dbm] - $model}]
        }
    }
    doubled {
        # The settled search's last power that did not lock, on a run twice as long. Should it lock now,
        # the search goes on down to the same floor on the longer run.
        set lo_ghz [khor::bench::setting SIGNOFF_LO_GHZ]
        set below [khor::bench::setting SIGNOFF_LO_DBM]
        set floor [khor::bench::setting SIGNOFF_FLOOR_DBM]
        set stop_ns [expr {2 * $sensitivity::run_ns}]
        sensitivity::figure run_ns $stop_ns
        set locks [list sensitivity::settled_locks $code $lo_ghz $stop_ns]
        if {![{*}$locks $below]} {
            sensitivity::figure below_locks 0
        } else {
            sensitivity::figure below_locks 1
            sensitivity::report [sensitivity::search $locks $floor $below $sensitivity::step_db 1] $floor $below \
                $sensitivity::step_db
        }
    }
    wake {
        set lo_ghz [khor::bench::setting SIGNOFF_LO_GHZ]
        set sensitivity::lock_times [dict create]
        set result [sensitivity::search [list sensitivity::wake_locks $code $lo_ghz] \
            $sensitivity::wake_floor_dbm $sensitivity::top_dbm $sensitivity::step_db]
        sensitivity::report $result $sensitivity::wake_floor_dbm $sensitivity::top_dbm $sensitivity::step_db
        sensitivity::figure run_ns $khor::bench::whole_ns
        sensitivity::figure limit_ns $sensitivity::wake_limit_ns
        if {[dict get $result status] eq "figure"} {
            sensitivity::figure lock_ns [dict get $sensitivity::lock_times [dict get $result dbm]]
        }
    }
    default {
        error "sensitivity: say model, settled, doubled or wake"
    }
}
sensitivity::figure cpu_min [expr {[record::cpu_seconds 1] / 60.0}]
