# Lock detection on simulated divider records

package require Tcl 8.6
package provide khor::lock 1.0

namespace eval ::khor::lock {
    namespace export read_wave crossings judge range_pct edges edge

    # limits of a locked record
    variable band_deg 10.0
    variable slope_deg_per_ns 0.1
    variable record_cycles 100
    variable fit_cycles 50
    variable ratio_tolerance 0.01
    variable period_tolerance_deg 20.0
}

# Read an ngspice wrdata file whose vectors are NAMES, in that order.
# Every line holds a time and a value for each vector. Anything else is an error,
# because a short or damaged record must never read as a result.
proc ::khor::lock::read_wave {path names} {
    if {![file isfile $path]} {
        error "khor::lock: no record at $path"
    }
    set width [expr {2 * [llength $names]}]
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set time {}
    foreach name $names {
        set column($name) {}
    }
    set number 0
    set previous {}
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "khor::lock: $path line $number has [llength $words] fields, not $width"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word]
                    || [string match -nocase *inf* $word]} {
                error "khor::lock: $path line $number: '$word' is not a number"
            }
        }
        set now [lindex $words 0]
        foreach {stamp value} $words name $names {
            if {$stamp != $now} {
                error "khor::lock: $path line $number: the time columns disagree"
            }
            lappend column($name) $value
        }
        if {$previous ne "" && $now <= $previous} {
            error "khor::lock: $path line $number: time does not increase"
        }
        set previous $now
        lappend time $now
    }
    if {[llength $time] < 2} {
        error "khor::lock: $path holds no record"
    }

    set record [dict create time $time]
    foreach name $names {
        dict set record $name $column($name)
    }
    return $record
}

# Rising zero crossings, linearly interpolated. A crossing counts only after
# the signal has been below -HYSTERESIS, so noise on an idle output is ignored.
proc ::khor::lock::crossings {time values {hysteresis 0.0}} {
    set found {}
    set armed 0
    set last_time {}
    set last_value {}
    foreach now $time value $values {
        if {$value < -$hysteresis} {
            set armed 1
        }
        if {$armed && $last_value ne "" && $last_value < 0 && $value >= 0} {
            lappend found [expr {$last_time + ($now - $last_time) * $last_value / ($last_value - $value)}]
            set armed 0
        }
        set last_time $now
        set last_value $value
    }
    return $found
}

proc ::khor::lock::peak {values} {
    set top 0.0
    foreach value $values {
        set top [expr {max($top, abs($value))}]
    }
    return $top
}

proc ::khor::lock::wrap {degrees} {
    # into (-90, 90]: the two lock phases of a divide-by-two are 180 degrees apart
    set folded [expr {fmod($degrees + 90.0, 180.0)}]
    if {$folded <= 0} {
        set folded [expr {$folded + 180.0}]
    }
    return [expr {$folded - 90.0}]
}

# Judge a record: TIME, the LO and the output (differential, in volts).
# The phase of each output rising edge is its delay after the LO rising edge
# before it, in output degrees (one LO period is 180 output degrees).
# Returns a dict: locked (0 or 1), lock_time (s), phase_deg, slope_deg_per_ns,
# ratio (output period over LO period), cycles (after lock_time), slip_time (s)
# and slip_periods (LO periods) of the first output period after lock_time that
# is not two LO periods, reason.
proc ::khor::lock::judge {time lo out} {
    variable band_deg
    variable slope_deg_per_ns
    variable record_cycles
    variable fit_cycles
    variable ratio_tolerance
    variable period_tolerance_deg

    set lo_edges [crossings $time $lo [expr {0.1 * [peak $lo]}]]
    if {[llength $lo_edges] < 3} {
        error "khor::lock: the LO has [llength $lo_edges] rising edges"
    }
    set out_edges [crossings $time $out [expr {0.1 * [peak $out]}]]

    set result [dict create locked 0 lock_time {} phase_deg {} slope_deg_per_ns {} ratio {} cycles 0 \
        slip_time {} slip_periods {} reason ""]

    # output edges with an LO edge on each side, and their places in LO periods
    set stamps {}
    set phases {}
    set places {}
    set index 0
    set last [expr {[llength $lo_edges] - 1}]
    foreach edge $out_edges {
        while {$index < $last && [lindex $lo_edges [expr {$index + 1}]] <= $edge} {
            incr index
        }
        set before [lindex $lo_edges $index]
        if {$edge < $before || $index >= $last} {
            continue
        }
        set after [lindex $lo_edges [expr {$index + 1}]]
        lappend stamps $edge
        lappend phases [expr {180.0 * ($edge - $before) / ($after - $before)}]
        lappend places [expr {$index + ($edge - $before) / ($after - $before)}]
    }
    set count [llength $stamps]
    if {$count < $fit_cycles + 1} {
        dict set result reason "only $count output edges against the LO"
        return $result
    }

    # unwrapped phase, so a slow drift reads as a slope
    set unwrapped [list [lindex $phases 0]]
    for {set k 1} {$k < $count} {incr k} {
        set step [wrap [expr {[lindex $phases $k] - [lindex $phases [expr {$k - 1}]]}]]
        lappend unwrapped [expr {[lindex $unwrapped end] + $step}]
    }

    # final phase and slope over the last cycles
    set first [expr {$count - $fit_cycles - 1}]
    set window_time [lrange $stamps $first end]
    set window_phase [lrange $unwrapped $first end]
    set points [llength $window_time]
    set mean_time 0.0
    set mean_phase 0.0
    foreach t $window_time p $window_phase {
        set mean_time [expr {$mean_time + $t / $points}]
        set mean_phase [expr {$mean_phase + $p / $points}]
    }
    set covariance 0.0
    set variance 0.0
    foreach t $window_time p $window_phase {
        set covariance [expr {$covariance + ($t - $mean_time) * ($p - $mean_phase)}]
        set variance [expr {$variance + ($t - $mean_time) ** 2}]
    }
    set slope [expr {$covariance / $variance * 1e-9}]
    set final [expr {fmod(fmod($mean_phase, 180.0) + 180.0, 180.0)}]
    dict set result phase_deg $final
    dict set result slope_deg_per_ns $slope

    # period ratio over the same window
    set out_period [expr {([lindex $window_time end] - [lindex $window_time 0]) / ($points - 1)}]
    set lo_window {}
    foreach edge $lo_edges {
        if {$edge >= [lindex $window_time 0] && $edge <= [lindex $window_time end]} {
            lappend lo_window $edge
        }
    }
    if {[llength $lo_window] < 2} {
        dict set result reason "no LO edges beside the last output cycles"
        return $result
    }
    set lo_period [expr {([lindex $lo_window end] - [lindex $lo_window 0]) / ([llength $lo_window] - 1)}]
    set ratio [expr {$out_period / $lo_period}]
    dict set result ratio $ratio

    # lock time: the last edge outside the band around the final phase
    set lock_time [lindex $stamps 0]
    set outside 0
    for {set k 0} {$k < $count} {incr k} {
        if {abs([wrap [expr {[lindex $phases $k] - $final}]]) > $band_deg} {
            set lock_time [lindex $stamps $k]
            set outside [expr {$k + 1}]
        }
    }
    set cycles [expr {$count - $outside}]
    dict set result lock_time $lock_time
    dict set result cycles $cycles

    # The band folds both lock phases together, so a jump of 180 degrees after
    # the lock time shows only in the length of the output period across it.
    # Two edges inside the band are at most twice its width apart unless the
    # phase has folded. The period that enters the band is not checked, since
    # a real lock can move up to 40 degrees in that one cycle.
    for {set k [expr {$outside + 1}]} {$k < $count} {incr k} {
        set length [expr {[lindex $places $k] - [lindex $places [expr {$k - 1}]]}]
        if {abs(180.0 * ($length - 2.0)) > $period_tolerance_deg} {
            dict set result slip_time [lindex $stamps $k]
            dict set result slip_periods $length
            break
        }
    }

    if {abs($ratio - 2.0) > 2.0 * $ratio_tolerance} {
        dict set result reason [format "output period is %.4f LO periods, not 2" $ratio]
    } elseif {abs($slope) >= $slope_deg_per_ns} {
        dict set result reason [format "phase drifts %.3f degrees per ns over the last %d cycles" $slope $fit_cycles]
    } elseif {[dict get $result slip_time] ne ""} {
        dict set result reason [format "the output period ending at %.3f ns is %.3f LO periods, not 2" \
            [expr {[dict get $result slip_time] * 1e9}] [dict get $result slip_periods]]
    } elseif {$cycles < $record_cycles} {
        dict set result reason "only $cycles output cycles inside +-$band_deg degrees after the lock time"
    } else {
        dict set result locked 1
        dict set result reason "locked"
    }
    return $result
}

# Lock range in percent of the centre, from two edges in either order.
proc ::khor::lock::range_pct {one other} {
    if {![string is double -strict $one] || ![string is double -strict $other] || $one <= 0 || $other <= 0} {
        error "khor::lock: lock edges '$one' and '$other' are not two positive frequencies"
    }
    set lower [expr {min($one, $other)}]
    set upper [expr {max($one, $other)}]
    return [expr {200.0 * ($upper - $lower) / ($upper + $lower)}]
}

# Search both lock edges by bisection. LOCKED is a command prefix that takes a
# frequency and returns 1 or 0. CENTRE must lock; each edge is searched between
# CENTRE and its outer bound to RESOLUTION. The bounds themselves are never run,
# so an edge that ends within RESOLUTION of its bound is flagged: the true edge
# may lie beyond it.
proc ::khor::lock::edges {locked centre one other resolution} {
    set low [expr {min($one, $other)}]
    set high [expr {max($one, $other)}]
    if {!($low < $centre && $centre < $high)} {
        error "khor::lock: the centre $centre is not between $low and $high"
    }
    if {![{*}$locked $centre]} {
        error "khor::lock: no lock at the centre $centre, so there are no edges to search"
    }
    set result [dict create]
    foreach {side outer} [list lower $low upper $high] {
        lassign [edge $locked $centre $outer $resolution] found at_bound
        dict set result $side $found
        dict set result ${side}_at_bound $at_bound
    }
    dict set result range_pct [range_pct [dict get $result lower] [dict get $result upper]]
    return $result
}

# One edge, bisected between a locked frequency and an outer bound. Returns the
# last locked frequency and whether it lies within the resolution of the bound.
proc ::khor::lock::edge {locked inside outer resolution} {
    set beyond $outer
    while {abs($beyond - $inside) > $resolution} {
        set middle [expr {($inside + $beyond) / 2.0}]
        if {[{*}$locked $middle]} {
            set inside $middle
        } else {
            set beyond $middle
        }
    }
    return [list $inside [expr {abs($outer - $inside) <= $resolution}]]
}
