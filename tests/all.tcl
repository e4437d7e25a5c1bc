# Runs the Tcl tests; failures listed in tests/misses are reported, not fatal

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set work [file join [pwd] build tests]
set log [file join $work tests.log]
file delete -force $work
file mkdir $work
::tcltest::configure -testdir $here -tmpdir $work -file *.test -outfile $log -verbose {body error}
::tcltest::runAllTests

set stream [open $log r]
set text [read $stream]
close $stream
set failed [lsort -unique [regexp -all -inline -line {^==== \S+ FAILED$} $text]]
set names {}
foreach line $failed {
    lappend names [lindex $line 1]
}

set misses [dict create]
set stream [open [file join $here misses] r]
foreach line [split [read $stream] \n] {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    dict set misses [lindex $line 0] [lrange $line 1 end]
}
close $stream

regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failing
if {![info exists total] || $total == 0} {
    puts "tests: no test ran"
    exit 1
}
set unlisted {}
foreach name $names {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unlisted $name
    }
}
foreach name [dict keys $misses] {
    if {$name ni $names} {
        puts "listed miss now passes, remove it from tests/misses: $name"
        lappend unlisted $name
    }
}
puts "tests: $passed passed, $failing failed, $skipped skipped"
if {[llength $unlisted] || $failing != [llength $names]} {
    puts "tests: unlisted failures: $unlisted"
    puts $text
    exit 1
}
