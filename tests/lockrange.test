# Tests of the lock-range record's figures

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] runs lockrange.tcl]
set cases [file join $here cases lockrange]

proc log {name} {
    return [lockrange::read_text [file join $::cases $name]]
}

proc case {bench label figures {error ""}} {
    return [dict create bench $bench label $label figures $figures error $error]
}

# one entry at one corner as lockrange::finish leaves it, the logs from tests/cases/lockrange
proc runs {locks {missed {}} {edges_error ""}} {
    set blocks [dict create entry 2_inject corner ff_hot missed $missed \
        logs [dict create ff_hot [log edges.log]] cases [list \
        [case edges ff_hot {trim_code 2 lower_ghz 4.3047 upper_ghz 5.5875 range_pct 25.9496 \
            lower_margin_pct 4.3403 upper_margin_pct 11.75} $edges_error] \
        [case divide ff_hot {locked 1 iavdd_ma 11.42}] \
        [case startup ff_hot {osc_mv 371.2}]]]
    set lock [dict create entry 2_inject corner ff_hot missed {} logs [dict create] cases $locks]
    foreach case $locks {
        dict set lock logs [dict get $case label] [log lock.log]
    }
    return [list $blocks $lock]
}

set low [case lock "ff_hot lo_dbm=0.0 lo_ghz=4.5" {swing_mv 928.01 out_cm_v 1.3417}]
set high [case lock "ff_hot lo_dbm=0.0 lo_ghz=5.0" {swing_mv 967.25 out_cm_v 1.3385}]

test header {an attempt's title, and its paragraph joined into one line} -body {
    lockrange::header [file join $cases attempt.patch]
} -result {{Test input for the header reader, not an attempt} {The tail mirror's width is halved, which lowers the core current.}}

test header-missing {a patch that begins with its diff fails} -body {
    lockrange::header [file join $cases no_header.patch]
} -returnCodes error -result {lockrange: no_header.patch needs a title line and a paragraph before its diff}

test header-no-diff {a header with no diff after it fails} -body {
    lockrange::header [file join $cases no_diff.patch]
} -returnCodes error -result {lockrange: no_diff.patch holds no diff}

test trim-lock {the lock bench's log: code 01 and its 2 f0} -body {
    lockrange::trim [log lock.log]
} -result {01 4.6691}

test trim-bits {trim_code 2 is band 10, not 01, and its 2 f0 is not the first line's} -body {
    lockrange::trim [log edges.log]
} -result {10 4.6587}

test trim-no-code {a log cut before trim_code fails} -body {
    lockrange::trim [log no_code.log]
} -returnCodes error -result {lockrange: the log holds no trim_code line}

test trim-no-line {a log with no 2 f0 at the picked code fails} -body {
    lockrange::trim [log short.log]
} -returnCodes error -result {lockrange: the log gives no 2 f0 at code 10, the code that the trim picked}

test trim-garbled {a 2 f0 that is not a number fails} -body {
    lockrange::trim [log garbled.log]
} -returnCodes error -result {lockrange: 2 f0 at code 10 reads '4.65x7'}

test at-bound {only the side that the edges bench flagged} -body {
    list [lockrange::at_bound [log edges.log]] [lockrange::at_bound [log lock.log]]
} -result {upper {}}

test least-both-orders {the least swing, lowest case first and last} -body {
    list [lockrange::least [list $low $high] swing_mv] [lockrange::least [list $high $low] swing_mv]
} -result {928.01 928.01}

test span-both-orders {the common mode range, lowest case first and last} -body {
    list [lockrange::span [list $low $high] out_cm_v] [lockrange::span [list $high $low] out_cm_v]
} -result {{1.3385 to 1.3417} {1.3385 to 1.3417}}

test least-sign {negative figures sort as numbers} -body {
    lockrange::least [list [case lock a {x -2.5}] [case lock b {x -10}] [case lock c {x 3}]] x
} -result {-10}

test least-missing {a case without the figure makes it none, and a failed case no figures} -body {
    list [lockrange::least [list $low [case lock b {locked 0}]] swing_mv] \
        [lockrange::span [list $low [case lock b {} "khor bench: ngspice failed"]] out_cm_v]
} -result {none {no figures}}

test figure-garbled {a figure that is not a finite number fails} -body {
    lockrange::least [list $low [case lock b {swing_mv nan}]] swing_mv
} -returnCodes error -result {lockrange: swing_mv of lock b reads 'nan'}

test summary {a whole line: trim from edges, the upper edge at its bound, lock figures and missed rows} -body {
    lockrange::summary 2_inject ff_hot [runs [list $high $low] {lock_range swing lock_range}]
} -result {2_inject ff_hot 10 4.6587 4.3047 {5.5875 (at bound)} 25.9496 4.3403 11.75 11.42 371.2 928.01 {1.3385 to 1.3417} {lock_range, swing}}

test summary-other-entry {runs of another entry or corner are left out} -body {
    lrange [lockrange::summary 2_inject tt [runs [list $low $high]]] 2 end
} -result {{not run} {not run} {not run} {not run} {not run} {not run} {not run} {not run} {not run} {not run} {not run} none}

test summary-edges-failed {a failed edges case takes the trim from a lock case} -body {
    lrange [lockrange::summary 2_inject ff_hot [runs [list $low $high] {} "edges: no lock at the centre"]] 2 5
} -result {01 4.6691 {no figures} {no figures}}

cleanupTests
