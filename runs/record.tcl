# Runs outside CI: signoff sim, what it printed, and the results file in doc/runs

package require Tcl 8.6

namespace eval ::record {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable started [clock seconds]
}

# The whole of a file that must exist, or an error that names WHO
proc ::record::read_text {path {who record}} {
    if {![file isfile $path]} {
        error "$who: no file $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# Options -j N and those in ALLOWED (names without the dashes, each taking one value).
# Anything else stops the run, so a mistyped option never runs the full sweep.
proc ::record::options {arguments allowed} {
    set options [dict create jobs 4]
    foreach name $allowed {
        dict set options $name {}
    }
    while {[llength $arguments]} {
        set arguments [lassign $arguments option value]
        if {$value eq ""} {
            error "record: $option needs a value"
        }
        if {$option eq "-j"} {
            if {![string is integer -strict $value] || $value < 1} {
                error "record: -j takes a number of cores, not '$value'"
            }
            dict set options jobs $value
        } elseif {[string range $option 0 1] eq "--" && [string range $option 2 end] in $allowed} {
            dict set options [string range $option 2 end] $value
        } else {
            error "record: unknown option $option (allowed: -j [lmap name $allowed {string cat -- $name}])"
        }
    }
    return $options
}

# CPU seconds of every finished child process, ngspice under signoff included, and with OWN set this
# process's own time too
proc ::record::cpu_seconds {{own 0}} {
    set stream [open /proc/self/stat r]
    set text [read $stream]
    close $stream
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    set ticks 0
    foreach index [expr {$own ? {11 12 13 14} : {13 14}}] {
        incr ticks [lindex $fields $index]
    }
    return [expr {double($ticks) / [exec getconf CLK_TCK]}]
}

# Run signoff sim with ARGUMENTS from FOLDER (the project's root unless given) and read
# what it printed. signoff exits 1 when a row is missed or a run fails, which is a result
# to record; any other failure, or output with no case in it, stops the run.
proc ::record::simulate {arguments {folder ""}} {
    set command [command $arguments $folder]
    puts $command
    set cpu [cpu_seconds]
    set wall [clock seconds]
    set status [catch {exec -ignorestderr sh -c [shell $folder] sh signoff sim {*}$arguments} output options]
    set result [outcome $command $output $status $options]
    dict set result cpu_s [expr {[cpu_seconds] - $cpu}]
    dict set result wall_s [expr {[clock seconds] - $wall}]
    return $result
}

# The command as the results file shows it, with the folder it ran in when that is not the root
proc ::record::command {arguments folder} {
    variable root
    set command [list signoff sim {*}$arguments]
    if {$folder ne "" && [file normalize $folder] ne $root} {
        set folder [file normalize $folder]
        if {[string first $root/ $folder] == 0} {
            set folder [string range $folder [string length $root]+1 end]
        }
        set command "cd $folder && $command"
    }
    return $command
}

proc ::record::shell {folder} {
    variable root
    if {$folder eq ""} {
        set folder $root
    }
    return "cd '$folder' && exec \"\$@\" 2>&1"
}

# What a finished signoff sim printed, with its exit as catch gave it. Tcl appends its own
# line to the output of a child that exited non-zero, which is no output of signoff's.
proc ::record::outcome {command output status options} {
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS" || $code != 1} {
            puts $output
            error "record: '$command' failed: [lindex [split $output \n] end]"
        }
        regsub {\n?child process exited abnormally$} $output "" output
    }
    puts $output
    set result [read_output $output]
    if {![llength [dict get $result cases]]} {
        error "record: '$command' printed no case"
    }
    dict set result command $command
    return $result
}

# Several signoff sim calls at once. LANES is a list of lanes, each a list of calls that run
# one after another; the lanes run side by side. A call is a dict of arguments and folder,
# and may hold finish, a command prefix that gets the call's result before the next call of
# its lane starts (a lane that reuses one run folder reads it there) and returns it.
# Returns the results of each lane in order. After a failure no call starts, the running
# ones end, and then the error is raised.
proc ::record::simulate_lanes {lanes} {
    variable lane_calls [dict create]
    variable lane_results [dict create]
    variable running 0
    variable failure {}
    variable mark [clock milliseconds]
    set index 0
    foreach calls $lanes {
        dict set lane_calls $index $calls
        dict set lane_results $index {}
        incr index
    }
    foreach lane [dict keys $lane_calls] {
        next_call $lane
    }
    while {$running} {
        vwait ::record::running
    }
    if {$failure ne ""} {
        return -options [lindex $failure 1] [lindex $failure 0]
    }
    return [dict values $lane_results]
}

proc ::record::next_call {lane} {
    variable lane_calls
    variable running
    variable failure
    set calls [dict get $lane_calls $lane]
    if {![llength $calls] || $failure ne ""} {
        return
    }
    dict set lane_calls $lane [lrange $calls 1 end]
    set call [lindex $calls 0]
    set arguments [dict get $call arguments]
    set folder [expr {[dict exists $call folder] ? [dict get $call folder] : ""}]
    set command [command $arguments $folder]
    puts $command
    set channel [open |[list sh -c [shell $folder] sh signoff sim {*}$arguments] r]
    fconfigure $channel -blocking 0
    incr running
    fileevent $channel readable [list ::record::call_output $lane $channel $call $command ""]
}

proc ::record::call_output {lane channel call command text} {
    variable lane_results
    variable running
    variable failure
    variable mark
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list ::record::call_output $lane $channel $call $command $text]
        return
    }

    # Closing reaps the child, so its CPU time is counted from here. The lanes overlap, so each
    # call is given the wall time since the last call ended, and the calls add up to the whole.
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set cpu [cpu_seconds]
    set status [catch {close $channel} message options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        append text "\n$message"
    }
    set now [clock milliseconds]
    if {[catch {
        set result [outcome $command [string trimright $text \n] $status $options]
        dict set result cpu_s [expr {[cpu_seconds] - $cpu}]
        dict set result wall_s [expr {($now - $mark) / 1000.0}]
        if {[dict exists $call finish]} {
            set result [{*}[dict get $call finish] $result]
        }
        dict lappend lane_results $lane $result
    } message options]} {
        if {$failure eq ""} {
            set failure [list $message $options]
        }
    }
    set mark $now
    incr running -1
    next_call $lane
}

# Case lines (BENCH CASE: name=value, ... or an error), row lines, and the view.
# A line of no known form is kept in "unread" and fails the run.
proc ::record::read_output {text} {
    set result [dict create cases {} rows {} view {} folder {} unread {}]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> name verdict detail]} {
            dict lappend result rows [list $name $verdict $detail]
        } elseif {[regexp {^Not a sign-off\. (.+); runs in (\S+)$} $line -> view folder]} {
            # signoff names the cells in no fixed order
            if {[regexp {^(.+ of )([\w, ]+)$} $view -> kind cells]} {
                set view $kind[join [lsort [split [string map {", " ,} $cells] ,]] ", "]
            }
            dict set result view $view
            dict set result folder $folder
        } elseif {[regexp {^(\S+) ([^:]+): (.*)$} $line -> bench label rest]} {
            set figures [dict create]
            set error {}
            # a mismatch run prints a spread, such as lock_ns=34.699..35.112(sigma 0.292)
            if {[regexp {^\w+=[^,=]+(, \w+=[^,=]+)*$} $rest]} {
                foreach pair [split $rest ,] {
                    lassign [split [string trim $pair] =] name value
                    dict set figures $name $value
                }
            } else {
                set error $rest
            }
            dict lappend result cases [dict create bench $bench label $label figures $figures error $error]
        } else {
            dict lappend result unread $line
        }
    }
    if {[dict get $result view] eq ""} {
        dict lappend result unread "(no line saying which views were simulated)"
    }
    return $result
}

# a paragraph broken into lines of at most 112 characters
proc ::record::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 112} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}

# reStructuredText list-table from a header and rows
proc ::record::table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set mark "*"
        foreach cell $row {
            if {$cell eq ""} {
                set cell " "
            }
            append text "   $mark - $cell\n"
            set mark " "
        }
    }
    return "$text\n"
}

# One table per bench: a line per case, a column per figure
proc ::record::figure_tables {runs} {
    set text ""
    set benches {}
    foreach run $runs {
        foreach case [dict get $run cases] {
            dict lappend by_bench [dict get $case bench] $case
            if {[dict get $case bench] ni $benches} {
                lappend benches [dict get $case bench]
            }
        }
    }
    foreach bench $benches {
        set names {}
        foreach case [dict get $by_bench $bench] {
            foreach name [dict keys [dict get $case figures]] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
        set lines {}
        foreach case [dict get $by_bench $bench] {
            set line [list [dict get $case label]]
            if {[dict get $case error] ne ""} {
                lappend line "no figures: [dict get $case error]"
                lappend line {*}[lrepeat [expr {max([llength $names] - 1, 0)}] ""]
            } else {
                foreach name $names {
                    lappend line [expr {[dict exists $case figures $name] ? [dict get $case figures $name] : "none"}]
                }
            }
            lappend lines $line
        }
        if {![llength $names]} {
            set names {result}
        }
        append text "$bench bench:\n\n" [table [list Case {*}$names] $lines]
    }
    return $text
}

proc ::record::row_table {runs} {
    set lines {}
    foreach run $runs {
        lappend lines {*}[dict get $run rows]
    }
    if {![llength $lines]} {
        return "signoff judged no row in these runs.\n\n"
    }
    return [table {Row Verdict Figure} $lines]
}

# The results file: TITLE, the text ABOUT, the commands, then BODY. A missed row is
# a result and is recorded like any other. Returns 0 when a case gave no figures or
# a line was not read, since the run itself then failed, else 1.
proc ::record::write {name title about runs body} {
    variable root
    variable started
    set views [lsort -unique [lmap run $runs {dict get $run view}]]
    set cpu 0.0
    set wall 0
    set clean 1
    set missed {}
    foreach run $runs {
        set cpu [expr {$cpu + [dict get $run cpu_s]}]
        set wall [expr {$wall + [dict get $run wall_s]}]
        foreach row [dict get $run rows] {
            if {![string match "met *" [lindex $row 1]]} {
                lappend missed [lindex $row 0]
            }
        }
        foreach case [dict get $run cases] {
            if {[dict get $case error] ne ""} {
                set clean 0
            }
        }
        if {[llength [dict get $run unread]]} {
            set clean 0
        }
    }

    set text "$title\n[string repeat = [string length $title]]\n\n[paragraph $about]"
    append text [paragraph "This file was written by runs/$name.tcl (``make $name``) at\
        [clock format $started -format {%Y-%m-%d %H:%M} -timezone :UTC] UTC from what signoff printed, with these\
        commands. The views simulated, in signoff's words: [join $views {, }].\
        [format {The runs took %.1f CPU minutes and %.1f minutes of wall time.} [expr {$cpu / 60.0}] [expr {$wall / 60.0}]]"]
    append text "::\n\n"
    foreach run $runs {
        append text "    [dict get $run command]\n"
    }
    append text "\n$body"
    append text "Rows\n----\n\n" [row_table $runs]
    set unread {}
    foreach run $runs {
        lappend unread {*}[dict get $run unread]
    }
    if {[llength $unread]} {
        append text "Output that was not read\n------------------------\n\n::\n\n"
        foreach line $unread {
            append text "    $line\n"
        }
        append text "\n"
    }

    file mkdir [file join $root doc runs]
    set path [file join $root doc runs $name.rst]
    set stream [open $path w]
    puts -nonewline $stream [string trimright $text \n]\n
    close $stream
    puts "record: wrote doc/runs/$name.rst"
    if {[llength $missed]} {
        puts "record: not met: [join [lsort -unique $missed] {, }]"
    }
    if {!$clean} {
        puts "record: a case gave no figures or a line was not read; see doc/runs/$name.rst"
    }
    return $clean
}
