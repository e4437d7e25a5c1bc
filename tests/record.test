# Tests of how the records read what signoff sim printed

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] runs record.tcl]

set printed "startup tt: osc_mv=143.7
row core_start, missed on the schematic: 143.7 mV (at least 200) at tt
Not a sign-off. Schematic of khor_bias, khor_inbuf, khor_band; runs in build/signoff/lockrange.sim.startup/spec"

# exec and close add this line for a child that exits non-zero
set tcl_line "\nchild process exited abnormally"

test missed-row {a missed row (exit 1) is a result, and Tcl's own line is not read as output} -body {
    set result [record::outcome {signoff sim x} $printed$tcl_line 1 {-errorcode {CHILDSTATUS 4242 1}}]
    list [llength [dict get $result cases]] [lindex [dict get $result rows] 0 1] [dict get $result unread] \
        [dict get $result view]
} -result {1 {missed on the schematic} {} {Schematic of khor_band, khor_bias, khor_inbuf}}

test other-exit {any exit but 1 stops the run} -body {
    record::outcome {signoff sim x} $printed$tcl_line 1 {-errorcode {CHILDSTATUS 4242 2}}
} -returnCodes error -result {record: 'signoff sim x' failed: child process exited abnormally}

test no-case {output with no case in it stops the run} -body {
    record::outcome {signoff sim x} "Not a sign-off. Schematic of khor_bias; runs in build/signoff/x/spec" 0 {}
} -returnCodes error -result {record: 'signoff sim x' printed no case}

test folder {a call from a copy names its folder, one from the root does not} -body {
    list [record::command {runs/lockrange.toml startup --corner tt} [file join $record::root build lockrange baseline]] \
        [record::command {signoff/khor.toml edges} $record::root] [record::command {signoff/khor.toml edges} ""]
} -result {{cd build/lockrange/baseline && signoff sim runs/lockrange.toml startup --corner tt} {signoff sim signoff/khor.toml edges} {signoff sim signoff/khor.toml edges}}

cleanupTests
