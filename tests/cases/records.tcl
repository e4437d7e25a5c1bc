# Synthetic divider records for the lock measurement's tests

namespace eval ::records {
    variable pi [expr {acos(-1.0)}]
    variable lo_hz 4.8e9
    variable step 13.0e-12
}

# Write a wrdata-style file with columns: time lo time out time ready time en.
# PHASE is a command prefix giving the output phase (output radians, lead
# relative to LO/2) at a time; OFFSET_HZ moves the output off LO/2.
proc ::records::write {path stop phase {offset_hz 0.0} {ratio 2.0} {lo_sign 1.0}} {
    variable pi
    variable lo_hz
    variable step
    set stream [open $path w]
    set points [expr {int($stop / $step)}]
    for {set k 0} {$k <= $points} {incr k} {
        set t [expr {$k * $step}]
        set lo [expr {$lo_sign * 0.45 * sin(2 * $pi * $lo_hz * $t)}]
        set theta [{*}$phase $t]
        set out [expr {0.5 * sin(2 * $pi * ($lo_hz / $ratio + $offset_hz) * $t + $theta)}]
        puts $stream [format "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e" $t $lo $t $out $t 0.0 $t 1.8]
    }
    close $stream
    return $path
}

# settling from LEAD_DEG + 90 towards LEAD_DEG with time constant TAU
proc ::records::settling {lead_deg tau t} {
    variable pi
    return [expr {($lead_deg + 90.0 * exp(-$t / $tau)) * $pi / 180.0}]
}

# the same settling, with the output inverted from JUMP_TIME on: a jump of 180
# output degrees that the folded phase band can't see
proc ::records::jump {lead_deg tau jump_time t} {
    variable pi
    set theta [settling $lead_deg $tau $t]
    if {$t >= $jump_time} {
        set theta [expr {$theta + $pi}]
    }
    return $theta
}

# LEAD_DEG + STEP_DEG until STEP_TIME, then LEAD_DEG: a lock that enters the band in one cycle
proc ::records::step {lead_deg step_deg step_time t} {
    variable pi
    if {$t < $step_time} {
        return [expr {($lead_deg + $step_deg) * $pi / 180.0}]
    }
    return [expr {$lead_deg * $pi / 180.0}]
}

proc ::records::constant {lead_deg t} {
    variable pi
    return [expr {$lead_deg * $pi / 180.0}]
}

# Adler's equation for a divide-by-two: d(phi)/dt = dw - wl sin(phi), with phi
# on the LO's scale and the output phase phi/2. Integrated once on a fine grid.
proc ::records::adler_table {lock_hz detune stop} {
    variable pi
    variable step
    variable adler
    set wl [expr {2 * $pi * $lock_hz}]
    set dw [expr {$wl * $detune}]
    set phi 0.0
    set dt [expr {$step / 8.0}]
    set adler [list 0.0]
    set points [expr {int($stop / $step) + 1}]
    for {set k 0} {$k < $points} {incr k} {
        for {set j 0} {$j < 8} {incr j} {
            set k1 [expr {$dw - $wl * sin($phi)}]
            set k2 [expr {$dw - $wl * sin($phi + 0.5 * $dt * $k1)}]
            set k3 [expr {$dw - $wl * sin($phi + 0.5 * $dt * $k2)}]
            set k4 [expr {$dw - $wl * sin($phi + $dt * $k3)}]
            set phi [expr {$phi + $dt * ($k1 + 2 * $k2 + 2 * $k3 + $k4) / 6.0}]
        }
        lappend adler [expr {$phi / 2.0}]
    }
}

proc ::records::adler {t} {
    variable step
    variable adler
    return [lindex $adler [expr {int(round($t / $step))}]]
}

# First time after AFTER at which the slipping phase passes pi/2 on the LO's
# scale, where it moves slowest: the worst place for a record to end
proc ::records::adler_dwell {after} {
    variable pi
    variable step
    variable adler
    set start [expr {int($after / $step)}]
    for {set k $start} {$k < [llength $adler] - 1} {incr k} {
        set now [expr {fmod(2.0 * [lindex $adler $k], 2 * $pi)}]
        set next [expr {fmod(2.0 * [lindex $adler [expr {$k + 1}]], 2 * $pi)}]
        if {$now < $pi / 2 && $next >= $pi / 2} {
            return [expr {$k * $step}]
        }
    }
    error "records: the phase never passes pi/2 after $after"
}
