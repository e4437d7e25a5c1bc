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

# g = beta s ln(1 + exp(u)) / (1 + exp(-u)), beta 30 mS/V, vt 0.6 V, s 50 mV
test channel-known {the channel fit gives back beta, vt and slope} -body {
    set points {}
    for {set step 0} {$step <= 90} {incr step} {
        set vg [expr {$step * 0.02}]
        set u [expr {($vg - 0.6) / 0.05}]
        lappend points $vg [expr {30e-3 * 0.05 * log(1.0 + exp($u)) / (1.0 + exp(-$u))}]
    }
    lassign [khor::model::fit_channel $points 0.3 1.3] beta vt slope
    list [near $beta 30e-3 0.01] [near $vt 0.6 0.01] [near $slope 0.05 0.01]
} -result {1 1 1}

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
