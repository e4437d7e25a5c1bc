# Tests of the lock measurement

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require khor::lock
source [file join $here cases records.tcl]

set scratch [makeDirectory records]
set names {lo out ready en}

proc judged {file} {
    set record [khor::lock::read_wave $file $::names]
    return [khor::lock::judge [dict get $record time] [dict get $record lo] [dict get $record out]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Output leads LO/2 by 30 degrees, so its rising edge comes 150 output degrees
# after an LO rising edge. It settles from 90 degrees off with tau = 8 ns and
# enters the 10 degree band at 8 ln 9 = 17.58 ns.
set lead30 [records::write [file join $scratch lead30.txt] 80e-9 {records::settling 30.0 8e-9}]
set lead210 [records::write [file join $scratch lead210.txt] 80e-9 {records::settling 210.0 8e-9}]

test locked-phase-0 {a settling record in one lock phase reads locked} -body {
    set result [judged $lead30]
    list [dict get $result locked] [near [dict get $result phase_deg] 150.0 1.0] \
        [near [dict get $result lock_time] 17.58e-9 0.5e-9]
} -result {1 1 1}

test locked-phase-180 {the other lock phase reads locked with the same lock time} -body {
    set result [judged $lead210]
    list [dict get $result locked] [near [dict get $result phase_deg] 150.0 1.0] \
        [near [dict get $result lock_time] 17.58e-9 0.5e-9]
} -result {1 1 1}

# With tau = 16 ns the phase is still 0.36 degrees from its limit over the last
# 50 cycles, so the band is met at 16 ln(90 / 10.36) = 34.6 ns.
test locked-late {a slower settling moves the lock time by about the same factor} -body {
    set file [records::write [file join $scratch late.txt] 100e-9 {records::settling 30.0 16e-9}]
    set result [judged $file]
    list [dict get $result locked] [near [dict get $result lock_time] 34.6e-9 0.5e-9]
} -result {1 1}

test swapped-lo-edge {an inverted LO moves the phase by half an LO period} -body {
    set file [records::write [file join $scratch swapped.txt] 80e-9 {records::settling 30.0 8e-9} 0.0 2.0 -1.0]
    set result [judged $file]
    list [dict get $result locked] [near [dict get $result phase_deg] 60.0 1.0]
} -result {1 1}

# The output settles as in lead30 and is inverted at 40.07 ns, on a crest.
# Its next rising edge comes half an output cycle after the last one, so the
# period across the jump is one LO period. 144 output cycles follow, so only
# the jump can make the record read unlocked.
test jump-on-crest {a 180-degree jump after the lock time reads unlocked, with a short period} -body {
    set file [records::write [file join $scratch crest.txt] 100e-9 {records::jump 30.0 8e-9 40.07e-9}]
    set result [judged $file]
    list [dict get $result locked] [near [dict get $result lock_time] 17.58e-9 0.5e-9] \
        [near [dict get $result slip_time] 40.173e-9 0.005e-9] [near [dict get $result slip_periods] 1.0 0.01] \
        [string match "the output period ending at 40.173 ns*" [dict get $result reason]]
} -result {0 1 1 1 1}

# Inverted at 40.18 ns, just after a falling zero crossing and before the
# output is low enough to arm the next edge. The next rising edge then comes
# one and a half output cycles after the last one, three LO periods.
test jump-after-zero {a 180-degree jump after the lock time reads unlocked, with a long period} -body {
    set file [records::write [file join $scratch zero.txt] 100e-9 {records::jump 30.0 8e-9 40.18e-9}]
    set result [judged $file]
    list [dict get $result locked] [near [dict get $result slip_time] 40.590e-9 0.005e-9] \
        [near [dict get $result slip_periods] 3.0 0.01]
} -result {0 1 1}

# Inverted at 40.28 ns, in a trough, the jump is itself a rising edge about 90
# degrees outside the band. That edge becomes the lock time, so the lock time
# follows the jump and the steady record after it reads locked.
test jump-in-trough {a jump that adds an edge outside the band moves the lock time to it} -body {
    set file [records::write [file join $scratch trough.txt] 100e-9 {records::jump 30.0 8e-9 40.28e-9}]
    set result [judged $file]
    list [dict get $result locked] [near [dict get $result lock_time] 40.28e-9 0.01e-9] [dict get $result slip_time]
} -result {1 1 {}}

# Inverted at 10 ns, while the phase is still 26 degrees off, the record
# gives the lock time and verdict of lead30.
test jump-before-lock {a 180-degree jump before the lock time reads locked} -body {
    set file [records::write [file join $scratch early.txt] 80e-9 {records::jump 30.0 8e-9 10e-9}]
    set result [judged $file]
    list [dict get $result locked] [near [dict get $result lock_time] 17.58e-9 0.5e-9] [dict get $result slip_time]
} -result {1 1 {}}

# The lead drops from 70 to 30 degrees at 20 ns. The period that enters the
# band is 40 degrees long, twice the tolerance, and must not count: real
# locks move up to 40 degrees in that cycle. The lock time is the last edge
# at 70 degrees, (48 - 70/360) / 2.4 GHz = 19.919 ns.
test step-into-band {a lock that enters the band in one 40-degree step reads locked} -body {
    set file [records::write [file join $scratch step.txt] 80e-9 {records::step 30.0 40.0 20e-9}]
    set result [judged $file]
    list [dict get $result locked] [near [dict get $result lock_time] 19.919e-9 0.005e-9]
} -result {1 1}

test beat-1mhz {a 1 MHz beat reads unlocked, with its slope} -body {
    set file [records::write [file join $scratch beat.txt] 200e-9 {records::constant 30.0} 1e6]
    set result [judged $file]
    list [dict get $result locked] [near [dict get $result slope_deg_per_ns] -0.36 0.03]
} -result {0 1}

test not-divided {an output at the LO frequency reads unlocked} -body {
    set file [records::write [file join $scratch undivided.txt] 80e-9 {records::constant 30.0} 0.0 1.0]
    set result [judged $file]
    list [dict get $result locked] [near [dict get $result ratio] 1.0 0.01]
} -result {0 1}

test divided-by-four {an output at a quarter of the LO reads unlocked} -body {
    set file [records::write [file join $scratch quarter.txt] 120e-9 {records::constant 30.0} 0.0 4.0]
    dict get [judged $file] locked
} -result 0

test short-record {fewer than 100 cycles after the lock time read unlocked} -body {
    set file [records::write [file join $scratch short.txt] 55e-9 {records::settling 30.0 8e-9}]
    set result [judged $file]
    list [dict get $result locked] [expr {[dict get $result cycles] < 100}]
} -result {0 1}

test long-enough-record {just over 100 cycles after the lock time read locked} -body {
    set file [records::write [file join $scratch enough.txt] 62e-9 {records::settling 30.0 8e-9}]
    dict get [judged $file] locked
} -result 1

# Adler's equation with a lock range of +-100 MHz on the LO's scale. One per cent
# beyond the edge the phase slips every 70 ns; the record ends where it moves slowest.
test adler-outside {a slipping record just outside the lock edge reads unlocked} -body {
    records::adler_table 100e6 1.01 400e-9
    set stop [records::adler_dwell 150e-9]
    set file [records::write [file join $scratch adler_out.txt] $stop records::adler]
    dict get [judged $file] locked
} -result 0

test adler-inside {a record just inside the lock edge reads locked} -body {
    records::adler_table 100e6 0.99 200e-9
    set file [records::write [file join $scratch adler_in.txt] 200e-9 records::adler]
    dict get [judged $file] locked
} -result 1

test range-known {a range of 4.2 to 5.3 GHz is 23.16 per cent of its centre} -body {
    near [khor::lock::range_pct 4.2 5.3] 23.158 0.001
} -result 1

test range-both-orders {the edges may come in either order} -body {
    expr {[khor::lock::range_pct 5.3 4.2] == [khor::lock::range_pct 4.2 5.3]}
} -result 1

test range-garbled {an edge that is not a number fails} -body {
    khor::lock::range_pct 4.2 none
} -returnCodes error -match glob -result {*not two positive frequencies*}

proc window {low high frequency} {
    expr {$frequency >= $low && $frequency <= $high}
}

test edges-unequal {unequal edges are found on their own sides} -body {
    set result [khor::lock::edges {window 4.31 5.12} 4.75 4.0 5.6 0.005]
    list [near [dict get $result lower] 4.31 0.005] [near [dict get $result upper] 5.12 0.005]
} -result {1 1}

test edges-unequal-other-way {edges skewed the other way, bounds given high first} -body {
    set result [khor::lock::edges {window 4.62 5.48} 4.75 5.6 4.0 0.005]
    list [near [dict get $result lower] 4.62 0.005] [near [dict get $result upper] 5.48 0.005]
} -result {1 1}

test edges-at-bound {a lock beyond the search bound is flagged} -body {
    set result [khor::lock::edges {window 3.0 5.3} 4.75 4.0 5.6 0.005]
    list [near [dict get $result lower] 4.0 0.005] [dict get $result lower_at_bound] [dict get $result upper_at_bound]
} -result {1 1 0}

test edges-probes {each edge costs one probe per halving, and the bounds are never run} -body {
    set ::probed {}
    proc counted {frequency} {
        lappend ::probed $frequency
        window 4.31 5.12 $frequency
    }
    khor::lock::edges counted 4.75 4.0 5.6 0.04
    list [llength $::probed] [expr {4.0 in $::probed || 5.6 in $::probed}]
} -result {11 0}

test edges-no-centre {no lock at the centre fails} -body {
    khor::lock::edges {window 5.0 5.3} 4.75 4.0 5.6 0.005
} -returnCodes error -match glob -result {*no lock at the centre*}

test missing-record {a missing record fails} -body {
    judged [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*no record at*}

test truncated-record {a record cut in the middle of a line fails} -body {
    judged [file join $here cases truncated.txt]
} -returnCodes error -match glob -result {*line 4 has 4 fields, not 8*}

test garbled-record {a record with a damaged number fails} -body {
    judged [file join $here cases garbled.txt]
} -returnCodes error -match glob -result {*line 3: '4.18x506e-01' is not a number*}

test nan-record {a record holding nan fails} -body {
    judged [file join $here cases nan.txt]
} -returnCodes error -match glob -result {*is not a number*}

test empty-record {an empty record fails} -body {
    set file [makeFile {} empty.txt $scratch]
    judged $file
} -returnCodes error -match glob -result {*holds no record*}

test flat-lo {a record with no LO fails} -body {
    khor::lock::judge {0 1e-9 2e-9 3e-9} {0 0 0 0} {0.1 -0.1 0.1 -0.1}
} -returnCodes error -match glob -result {*the LO has 0 rising edges*}

cleanupTests
