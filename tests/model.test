# Tests of the model's fits

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches khor_model.tcl]

set scratch [makeDirectory model]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# i = -1.5 mA tanh(6 mS v / 1.5 mA), sampled as the pair sweep is
proc pair_points {g0 isat} {
    set points {}
    for {set step -50} {$step <= 50} {incr step} {
        set v [expr {$step * 0.02}]
        lappend points $v [expr {-$isat * tanh($g0 * $v / $isat)}]
    }
    return $points
}

test pair-known {a tanh pair gives back its g0 and isat} -body {
    lassign [khor::model::fit_pair [pair_points 6e-3 1.5e-3]] g0 isat
    list [near $g0 6e-3 0.01] [near $isat 1.5e-3 0.01]
} -result {1 1}

# a factor of 2 in either parameter must show
test pair-scaled {doubling isat doubles the fitted isat, not g0} -body {
    lassign [khor::model::fit_pair [pair_points 6e-3 3e-3]] g0 isat
    list [near $g0 6e-3 0.01] [near $isat 3e-3 0.01]
} -result {1 1}

test pair-sign {a positive conductance is refused} -body {
    set points {}
    foreach {v i} [pair_points 6e-3 1.5e-3] {
        lappend points $v [expr {-$i}]
    }
    khor::model::fit_pair $points
} -returnCodes error -match glob -result {*no falling slope*}

# The channel as the sweep takes it, gate within 0.4 V of vinj and +-0.6 V across the device
proc channel_points {gmax vk vt slope n vinj} {
    set points {}
    for {set gate_step -4} {$gate_step <= 4} {incr gate_step} {
        set gate [expr {$vinj + $gate_step * 0.1}]
        for {set step -6} {$step <= 6} {incr step} {
            if {$step == 0} {
                continue
            }
            set across [expr {$step * 0.1}]
            set forward [khor::model::forward [expr {$gate + $n * $across / 2.0}] $vt $slope $vk]
            set reverse [khor::model::forward [expr {$gate - $n * $across / 2.0}] $vt $slope $vk]
            lappend points $gate $across [expr {$gmax * ($forward - $reverse)}]
        }
    }
    return $points
}

test channel-known {the channel fit gives back gmax, vk, vt, slope and n} -body {
    lassign [khor::model::fit_channel [channel_points 15e-3 0.3 0.65 0.07 1.35 0.77] 0.77 0.2e-3] gmax vk vt slope n
    list [near $gmax 15e-3 0.01] [near $vk 0.3 0.01] [near $vt 0.65 0.01] [near $slope 0.07 0.01] [near $n 1.35 0.01]
} -result {1 1 1 1 1}

# a factor of 2 in the current must land in gmax alone
test channel-scaled {doubling the current doubles gmax and leaves the shape} -body {
    lassign [khor::model::fit_channel [channel_points 30e-3 0.3 0.65 0.07 1.35 0.77] 0.77 0.2e-3] gmax vk vt slope n
    list [near $gmax 30e-3 0.01] [near $vk 0.3 0.01] [near $vt 0.65 0.01] [near $slope 0.07 0.01] [near $n 1.35 0.01]
} -result {1 1 1 1 1}

test channel-other {a channel nearer its square law and with less body effect is told apart} -body {
    lassign [khor::model::fit_channel [channel_points 15e-3 0.1 0.55 0.05 1.15 0.7] 0.7 0.2e-3] gmax vk vt slope n
    list [near $gmax 15e-3 0.01] [near $vk 0.1 0.01] [near $vt 0.55 0.01] [near $slope 0.05 0.01] [near $n 1.15 0.01]
} -result {1 1 1 1 1}

test channel-sign {a channel whose current flows from the lower terminal to the higher is refused} -body {
    set points {}
    foreach {gate across current} [channel_points 15e-3 0.3 0.65 0.07 1.35 0.77] {
        lappend points $gate $across [expr {-$current}]
    }
    khor::model::fit_channel $points 0.77 0.2e-3
} -returnCodes error -match glob -result {*no current from the higher terminal*}

test channel-garbled {a channel sweep with a word in it fails} -body {
    set points [channel_points 15e-3 0.3 0.65 0.07 1.35 0.77]
    lset points 5 abc
    khor::model::fit_channel $points 0.77 0.2e-3
} -returnCodes error -match glob -result {*holds 'abc'*}

test channel-short {a channel sweep cut short, or missing a number, fails} -body {
    list [catch {khor::model::fit_channel {0.77 0.1 1e-3 0.77 0.2 2e-3} 0.77 0.2e-3}] \
        [catch {khor::model::fit_channel [lrange [channel_points 15e-3 0.3 0.65 0.07 1.35 0.77] 0 end-1] 0.77 0.2e-3}]
} -result {1 1}

# A sin(2 pi f t + phase), sampled unevenly as ngspice writes it
proc sine_record {amplitude phase f stop} {
    set time {}
    set values {}
    set now 0.0
    set step 0
    while {$now <= $stop} {
        lappend time $now
        lappend values [expr {$amplitude * sin(2.0 * acos(-1) * $f * $now + $phase)}]
        incr step
        set now [expr {$now + ($step % 2 ? 1.3e-12 : 2.1e-12)}]
    }
    return [list $time $values]
}

test phasor-known {a sine comes back as its amplitude and phase} -body {
    lassign [sine_record 0.3 0.5 2.3e9 20e-9] time values
    lassign [khor::model::phasor $time $values 2.3e9 8e-9] real imaginary
    list [near $real [expr {0.3 * cos(0.5)}] 0.002] [near $imaginary [expr {0.3 * sin(0.5)}] 0.002]
} -result {1 1}

test phasor-turned {twice the amplitude, turned by half a period, comes back doubled and negated} -body {
    lassign [sine_record 0.6 [expr {0.5 + acos(-1)}] 2.3e9 20e-9] time values
    lassign [khor::model::phasor $time $values 2.3e9 8e-9] real imaginary
    list [near $real [expr {-0.6 * cos(0.5)}] 0.002] [near $imaginary [expr {-0.6 * sin(0.5)}] 0.002]
} -result {1 1}

test phasor-short {a record shorter than the window fails} -body {
    lassign [sine_record 0.3 0.5 2.3e9 5e-9] time values
    khor::model::phasor $time $values 2.3e9 8e-9
} -returnCodes error -match glob -result {*shorter than*}

# |A| = 1.2 / sqrt(1 + (f / 8 GHz)^2), pins at 0.48 of the source, inj_p 1.25 times the gate
test input-known {the input fit gives back the gain, its pole, the termination and the share} -body {
    set rows {}
    for {set step 0} {$step <= 16} {incr step} {
        set f [expr {4.0e9 + $step * 0.1e9}]
        set gain [expr {1.2 / sqrt(1.0 + ($f / 8e9) ** 2)}]
        lappend rows [list $f $gain 0.48 [expr {$gain * 1.25}]]
    }
    lassign [khor::model::fit_input $rows] gain fpole gterm share
    list [near $gain 1.2 0.001] [near $fpole 8e9 0.001] [near $gterm [expr {0.52 / 48.0}] 0.001] [near $share 0.8 0.001]
} -result {1 1 1 1}

test columns-garbled {a sweep file with a word in it fails} -body {
    set path [makeFile "1.0 2.0\n2.0 abc\n" garbled.txt $scratch]
    khor::model::columns $path 1
} -returnCodes error -match glob -result {*holds 'abc'*}

test columns-short {a sweep file with a missing column fails} -body {
    set path [makeFile "1.0 2.0 1.0 3.0\n2.0 2.5\n" short.txt $scratch]
    khor::model::columns $path 2
} -returnCodes error -match glob -result {*line of 2 fields*}

test printed-missing {a figure that ngspice did not print fails} -body {
    khor::model::printed "l1 = 6e-09\n" {l1 k}
} -returnCodes error -match glob -result {*no number for k*}

cleanupTests
