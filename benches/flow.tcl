# khor_seq through the stock ORFS flow on sky130hd, then OpenSTA at the slow and the fast corner
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    set out [file join $root build flow]
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME is not set to the ORFS flow folder"
    exit 1
}
set config [file join $root flow config.mk]
set sdc [file join $root flow khor_seq.sdc]
set cores 2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed ($message), see $log"
    }
}

# every run starts clean, since ORFS skips a stage whose result is already there
set work [file join $out orfs]
file delete -force $work
file mkdir $work
set orfs [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$cores]

# Liberty of each corner, as the flow reads it
foreach corner {slow fast} {
    set variable [string toupper $corner]_LIB_FILES
    run [file join $out print_$corner.log] {*}$orfs print-$variable
    set text [exec cat [file join $out print_$corner.log]]
    if {![regexp -line "^$variable: (.*\\S)\\s*\$" $text -> liberty($corner)]} {
        fail "no Liberty for the $corner corner in $config"
    }
    foreach file $liberty($corner) {
        if {![file exists $file]} {
            fail "$file is missing"
        }
    }
}

# flow
set start [clock milliseconds]
run [file join $out flow.log] {*}$orfs
puts "flow: ORFS took [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]] s, log in $out/flow.log"

set results [file join $work results sky130hd khor_seq base]
set logs [file join $work logs sky130hd khor_seq base]
foreach name {6_final.odb 6_final.v 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# detailed route's DRC count
set channel [open [file join $logs 5_2_route.json]]
set metrics [json::json2dict [read $channel]]
close $channel
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "5_2_route.json holds no DRC count"
}
set drc [dict get $metrics detailedroute__route__drc_errors]

# antenna check on the finished layout
set script [file join $out antenna.tcl]
set channel [open $script w]
puts $channel "read_db [file join $results 6_final.odb]"
puts $channel {puts "antenna_violations = [check_antennas]"}
puts $channel exit
close $channel
run [file join $out antenna.log] openroad -no_splash -threads 1 -exit $script
set text [exec cat [file join $out antenna.log]]
if {![regexp -line {^antenna_violations = (\d+)$} $text -> antenna]} {
    fail "no antenna count in $out/antenna.log"
}

# one corner loaded at a time, with the routed parasitics and a 5% derate
foreach corner {slow fast} {
    set script [file join $out sta_$corner.tcl]
    set channel [open $script w]
    foreach file $liberty($corner) {
        puts $channel "read_liberty $file"
    }
    puts $channel "read_verilog [file join $results 6_final.v]"
    puts $channel "link_design khor_seq"
    puts $channel "read_sdc $sdc"
    puts $channel "set_propagated_clock \[all_clocks\]"
    puts $channel "read_spef [file join $results 6_final.spef]"
    puts $channel "set_timing_derate -early 0.95"
    puts $channel "set_timing_derate -late 1.05"
    puts $channel "puts {check_setup begin}"
    puts $channel "check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks"
    puts $channel "puts {check_setup end}"
    puts $channel "report_checks -path_delay max -format full_clock_expanded -digits 3"
    puts $channel "report_checks -path_delay min -format full_clock_expanded -digits 3"
    puts $channel "puts {check_types begin}"
    puts $channel "report_check_types -max_slew -max_capacitance -max_fanout -violators"
    puts $channel "puts {check_types end}"
    puts $channel "report_worst_slack -max -digits 4"
    puts $channel "report_worst_slack -min -digits 4"
    close $channel
    set log [file join $out sta_$corner.log]
    run $log sta -no_splash -exit $script
    set text [exec cat $log]
    # A misnamed port or clock leaves STA with warnings and paths untimed, so a warning is a failure.
    if {[regexp -line {^(Error|\[ERROR|Warning|\[WARNING).*$} $text line]} {
        fail "$line ($log)"
    }
    if {![regexp {check_setup begin\n(.*?)check_setup end} $text -> found] || [string trim $found] ne ""} {
        fail "check_setup found unconstrained or unclocked paths ($log)"
    }
    if {![regexp {check_types begin\n(.*?)check_types end} $text -> found]} {
        fail "no slew, capacitance and fanout report in $log"
    }
    set limits($corner) [regexp -all -line {VIOLATED} $found]
    if {[string trim $found] ne "" && $limits($corner) == 0} {
        fail "slew, capacitance and fanout report not understood ($log)"
    }
    if {![regexp -line {^worst slack max (\S+)$} $text -> setup($corner)]
            || ![regexp -line {^worst slack min (\S+)$} $text -> hold($corner)]} {
        fail "no worst slack in $log"
    }
    foreach slack [list $setup($corner) $hold($corner)] {
        if {![string is double -strict $slack] || [catch {expr {abs($slack) < 1e6}} finite] || !$finite} {
            fail "worst slack $slack is not a finite number ($log)"
        }
    }
    puts "flow: $corner corner, [join [lmap file $liberty($corner) {file tail $file}] {, }]: setup slack $setup($corner) ns, hold slack $hold($corner) ns"
}

puts "flow: detailed route DRC $drc, antenna $antenna, slew, capacitance and fanout $limits(slow) slow and $limits(fast) fast"
puts "setup_slack_ns = [expr {min($setup(slow), $setup(fast))}]"
puts "hold_slack_ns = [expr {min($hold(slow), $hold(fast))}]"
puts "violations = [expr {$drc + $antenna + $limits(slow) + $limits(fast)}]"
