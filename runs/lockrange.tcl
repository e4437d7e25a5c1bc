# make lockrange: the signed-off design, each lock-range attempt and the current commit, each in its own copy

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval ::lockrange {
    variable root $::record::root
    variable base 44ee9be
    variable corners {tt ss_cold ff_hot}
    variable benches {edges divide startup lock loss}
    variable lock_cases {--at lo_ghz=4.5,5.0 --at lo_dbm=0}

    variable about_bench {
        edges "edges (both lock edges at 0 dBm after trim, to 40 MHz)"
        divide "divide (the whole circuit from en at 4.8 GHz and 0 dBm, band 01)"
        startup "startup (the free-running core from power-down)"
        lock "lock (the whole circuit from en after trim, at 4.5 and 5.0 GHz and 0 dBm)"
        loss "loss (the loss budget)"
    }
}

proc ::lockrange::fail {message} {
    return -code error -errorcode LOCKRANGE "lockrange: $message"
}

proc ::lockrange::read_text {path} {
    return [record::read_text $path lockrange]
}

# entries

# An attempt's title and paragraph: its lines before the first "diff " or "--- " line
proc ::lockrange::header {path} {
    set lines [split [read_text $path] \n]
    set end [lsearch -regexp $lines {^(diff |--- )}]
    if {$end < 0} {
        fail "[file tail $path] holds no diff"
    }
    set text [string trim [join [lrange $lines 0 $end-1] \n]]
    set title [string trim [lindex [split $text \n] 0]]
    set about [regsub -all {\s+} [string trim [join [lrange [split $text \n] 1 end] " "]] " "]
    if {$title eq "" || $about eq ""} {
        fail "[file tail $path] needs a title line and a paragraph before its diff"
    }
    return [list $title $about]
}

proc ::lockrange::entries {} {
    variable root
    variable base
    set entries [list [dict create name baseline commit $base patch "" title Baseline \
        about "The signed-off design at commit $base, with no patch."]]
    foreach path [lsort [glob -nocomplain -type f -directory [file join $root runs lockrange] *.patch]] {
        set name [file rootname [file tail $path]]
        if {![regexp {^[\w.-]+$} $name] || $name in {baseline as_built}} {
            fail "runs/lockrange/[file tail $path] can't name an entry"
        }
        lassign [header $path] title about
        lappend entries [dict create name $name commit $base patch $path title $title about $about]
    }
    set head [exec git -C $root rev-parse --short HEAD]
    lappend entries [dict create name as_built commit $head patch "" title "As built" \
        about "The current commit, $head, as committed. Changes that are not committed are left out."]
    return $entries
}

# the entries named in PICKED (a comma list), in run order, or every entry
proc ::lockrange::pick {entries picked} {
    if {$picked eq ""} {
        return $entries
    }
    set names [lmap entry $entries {dict get $entry name}]
    foreach name [split $picked ,] {
        if {$name ni $names} {
            fail "no entry $name (there are $names)"
        }
    }
    return [lmap entry $entries {expr {[dict get $entry name] in [split $picked ,] ? $entry : [continue]}}]
}

# copies

proc ::lockrange::copy {entry} {
    variable root
    return [file join $root build lockrange [dict get $entry name]]
}

# The entry's commit from git archive, its patch, the current runs/lockrange.toml and
# the benches that the commit may lack, then the netlists, sequencer and layout
proc ::lockrange::prepare {entry benches jobs} {
    variable root
    set copy [copy $entry]
    set commit [dict get $entry commit]
    file delete -force $copy
    file mkdir $copy
    exec git -C $root archive --format=tar --output=$copy.tar $commit
    exec tar -xf $copy.tar -C $copy
    file delete $copy.tar

    # a dry run first, so a patch that does not apply leaves no copy half patched
    set patch [dict get $entry patch]
    if {$patch ne ""} {
        if {[catch {exec patch -p1 --batch --forward --fuzz=0 --dry-run -d $copy -i $patch 2>@1} message]} {
            fail "runs/lockrange/[file tail $patch] does not apply to $commit:\n$message"
        }
        exec patch -p1 --batch --forward --fuzz=0 --silent -d $copy -i $patch 2>@1
    }

    file copy -force [file join $root runs lockrange.toml] [file join $copy runs lockrange.toml]
    if {"loss" in $benches} {
        if {![file isfile [file join $root benches loss.sp]]} {
            fail "benches/loss.sp is missing, so the loss bench can't run (leave it out with --benches)"
        }
        file copy -force [file join $root benches loss.sp] [file join $copy benches loss.sp]
    }

    # The outer make's command-line variables reach a sub-make through MAKEFLAGS, so they are cleared.
    puts "lockrange: building [dict get $entry name] in build/lockrange/[dict get $entry name]"
    if {[catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $copy -j $jobs netlists rtl layout \
            >[file join $copy make.log] 2>@1}]} {
        fail "make netlists rtl layout failed in build/lockrange/[dict get $entry name]; see its make.log"
    }
}

# runs

# One call a corner, so that signoff judges each corner's rows on their own. The lock
# bench takes its own calls for its LO cases. Calls of one lane share a run folder, so
# they go one after another; the two lanes share the cores.
proc ::lockrange::lanes {entry corners benches jobs} {
    variable lock_cases
    set copy [copy $entry]
    set blocks [lsearch -all -inline -not -exact $benches lock]
    set groups {}
    if {[llength $blocks]} {
        lappend groups $blocks
    }
    if {"lock" in $benches} {
        lappend groups [list lock {*}$lock_cases]
    }
    set share [expr {[llength $groups] > 1 && $jobs > 1 ? [list [expr {$jobs - $jobs / 2}] [expr {$jobs / 2}]] \
        : [lrepeat [llength $groups] $jobs]}]
    set lanes {}
    foreach group $groups cores $share {
        lappend lanes [lmap corner $corners {
            dict create arguments [list runs/lockrange.toml {*}$group --corner $corner -j $cores] folder $copy \
                finish [list ::lockrange::finish [dict get $entry name] $corner $copy]
        }]
    }
    if {$jobs == 1} {
        return [list [concat {*}$lanes]]
    }
    return $lanes
}

# Before the lane's next call empties the run folder: the logs of the command benches, the
# rows missed, and the rows named with their entry for the record's row table
proc ::lockrange::finish {name corner copy result} {
    dict set result entry $name
    dict set result corner $corner
    set logs [dict create]
    foreach case [dict get $result cases] {
        set bench [dict get $case bench]
        if {$bench ni {edges lock}} {
            continue
        }
        set log [file join $copy [dict get $result folder] $bench [string map {" " _ = _} [dict get $case label]] command.log]
        if {[dict get $case error] eq "" || [file isfile $log]} {
            dict set logs [dict get $case label] [read_text $log]
        }
    }
    dict set result logs $logs
    set missed {}
    set rows {}
    foreach row [dict get $result rows] {
        lassign $row row_name verdict detail
        if {![string match "met *" $verdict]} {
            lappend missed $row_name
        }
        lappend rows [list "$row_name ($name)" $verdict $detail]
    }
    dict set result missed $missed
    dict set result rows $rows
    return $result
}

# figures

# a finite decimal number as signoff and the benches print them (Tcl's own test takes nan and 0x10)
proc ::lockrange::is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# The code that the trim picked, as band[1:0], and 2 f0 there in GHz, from a bench's log
proc ::lockrange::trim {text} {
    if {![regexp -line {^trim_code = (\d)$} $text -> code]} {
        fail "the log holds no trim_code line"
    }
    set bits [format %d%d [expr {$code >> 1}] [expr {$code & 1}]]
    foreach {line found ghz} [regexp -all -inline -line {^trim: code ([01]{2}), 2 f0 = (\S+) GHz$} $text] {
        if {$found eq $bits} {
            if {![is_number $ghz]} {
                fail "2 f0 at code $bits reads '$ghz'"
            }
            return [list $bits $ghz]
        }
    }
    fail "the log gives no 2 f0 at code $bits, the code that the trim picked"
}

# the sides whose edge the edges bench found at its search bound
proc ::lockrange::at_bound {text} {
    return [lmap {line side} [regexp -all -inline -line {^edges: the (lower|upper) edge lies at or beyond the search bound$} $text] \
        {set side}]
}

# A figure of every case, as printed: "no figures" when a case failed, "none" when one lacks it
proc ::lockrange::figures {cases name} {
    set values {}
    foreach case $cases {
        if {[dict get $case error] ne ""} {
            return "no figures"
        }
        if {![dict exists $case figures $name]} {
            return none
        }
        set value [dict get $case figures $name]
        if {![is_number $value]} {
            fail "$name of [dict get $case bench] [dict get $case label] reads '$value'"
        }
        lappend values $value
    }
    return $values
}

proc ::lockrange::least {cases name} {
    set values [figures $cases $name]
    if {$values in {none {no figures}} || ![llength $values]} {
        return $values
    }
    return [lindex [lsort -real $values] 0]
}

proc ::lockrange::span {cases name} {
    set values [figures $cases $name]
    if {$values in {none {no figures}} || ![llength $values]} {
        return $values
    }
    set values [lsort -real $values]
    if {[lindex $values 0] == [lindex $values end]} {
        return [lindex $values 0]
    }
    return "[lindex $values 0] to [lindex $values end]"
}

# One line of the summary from the runs of one entry at one corner. A bench that
# was not run reads "not run".
proc ::lockrange::summary {name corner runs} {
    set cases [dict create edges {} divide {} startup {} lock {}]
    set ran {}
    set logs [dict create]
    set missed {}
    foreach run $runs {
        if {[dict get $run entry] ne $name || [dict get $run corner] ne $corner} {
            continue
        }
        foreach case [dict get $run cases] {
            dict lappend cases [dict get $case bench] $case
            lappend ran [dict get $case bench]
        }
        set logs [dict merge $logs [dict get $run logs]]
        lappend missed {*}[dict get $run missed]
    }

    # the trim from the edges bench's log, else from a lock case's
    set code "not run"
    set twice "not run"
    foreach case [concat [dict get $cases edges] [dict get $cases lock]] {
        if {[dict get $case error] eq ""} {
            lassign [trim [dict get $logs [dict get $case label]]] code twice
            break
        }
        set code "no figures"
        set twice "no figures"
    }

    set line [list $name $corner $code $twice]
    set edges [dict get $cases edges]
    if {[llength $edges]} {
        set bound {}
        if {[dict get [lindex $edges 0] error] eq ""} {
            set bound [at_bound [dict get $logs [dict get [lindex $edges 0] label]]]
        }
        foreach figure {lower_ghz upper_ghz range_pct lower_margin_pct upper_margin_pct} side {lower upper {} {} {}} {
            set value [figures $edges $figure]
            if {$side ne "" && $side in $bound} {
                append value " (at bound)"
            }
            lappend line $value
        }
    } else {
        lappend line {*}[lrepeat 5 "not run"]
    }
    lappend line [expr {"divide" in $ran ? [figures [dict get $cases divide] iavdd_ma] : "not run"}]
    lappend line [expr {"startup" in $ran ? [figures [dict get $cases startup] osc_mv] : "not run"}]
    if {"lock" in $ran} {
        lappend line [least [dict get $cases lock] swing_mv] [span [dict get $cases lock] out_cm_v]
    } else {
        lappend line "not run" "not run"
    }
    lappend line [expr {[llength $missed] ? [join [lsort -unique $missed] ", "] : "none"}]
    return $line
}

proc ::lockrange::about {benches corners} {
    variable base
    variable about_bench
    set names [lmap bench $benches {dict get $about_bench $bench}]
    if {[llength $names] > 1} {
        set names [list {*}[lrange $names 0 end-1] "and [lindex $names end]"]
    }
    set text "We widen the lock range one lever at a time, against the signed-off design at commit $base. Each entry\
        is one version of the design, built in its own copy under build/lockrange with make netlists rtl layout:\
        the baseline (that commit as it is), each attempt in runs/lockrange (a patch applied to that commit), and\
        as_built (the current commit). Every copy gets the current tree's runs/lockrange.toml, and benches/loss.sp\
        where the loss bench runs, so the same benches judge every entry. As in the sign-off run, each copy\
        simulates khor_core as extracted from its own layout and the other cells from their schematics.\
        The benches run at [join $corners {, }], one call a corner, so that each corner's rows are judged on their\
        own: [join $names {, }]."
    if {"lock" in $benches} {
        append text " Because --at sets the LO case of every row, the lock bench's rows are judged on these two\
            cases alone, lock_sens among them."
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [record::options $argv {corners benches attempts}]
    set jobs [dict get $options jobs]
    set corners [expr {[dict get $options corners] eq "" ? $lockrange::corners : [split [dict get $options corners] ,]}]
    foreach corner $corners {
        if {$corner ni $lockrange::corners} {
            lockrange::fail "$corner is not a corner of signoff/khor.toml ($lockrange::corners)"
        }
    }
    set benches $lockrange::benches
    if {[dict get $options benches] ne ""} {
        foreach bench [split [dict get $options benches] ,] {
            if {$bench ni $lockrange::benches} {
                lockrange::fail "$bench is not one of the benches of this record ($lockrange::benches)"
            }
        }
        set benches [lmap bench $benches {expr {$bench in [split [dict get $options benches] ,] ? $bench : [continue]}}]
    }
    set entries [lockrange::pick [lockrange::entries] [dict get $options attempts]]

    # every copy first, so a patch that does not apply stops the run before any simulation
    foreach entry $entries {
        lockrange::prepare $entry $benches $jobs
    }
    # Every entry has its own copy and run folders, so all entries run at once, each with JOBS cores.
    set lanes {}
    foreach entry $entries {
        lappend lanes {*}[lockrange::lanes $entry $corners $benches $jobs]
    }
    set runs {}
    foreach lane [record::simulate_lanes $lanes] {
        lappend runs {*}$lane
    }

    set body "Entries\n-------\n\n"
    foreach entry $entries {
        set heading "[dict get $entry title] ([dict get $entry name])"
        append body "$heading\n[string repeat ~ [string length $heading]]\n\n[record::paragraph [dict get $entry about]]"
    }
    set lines {}
    foreach entry $entries {
        foreach corner $corners {
            lappend lines [lockrange::summary [dict get $entry name] $corner $runs]
        }
    }
    append body "Summary\n-------\n\n"
    append body [record::paragraph "The code is the band code (band\[1:0\]) that the trim picked, and 2 f0 the\
        core's free-running frequency there, doubled, from the bench's log. The margins lie beyond the ends of the\
        4.5 to 5.0 GHz band. The active current is from divide and core_start is the startup bench's tank peak.\
        The least swing and the output common mode are taken over the two lock cases. An edge marked at bound lies\
        within 40 MHz of its search bound (4.0 or 5.6 GHz in the signed-off design's edges bench, 3.6 or 6.2 GHz\
        from the commit that widened it), so the true edge may lie beyond it. The stretch figure\
        is a lock range of at least 22% at tt."]
    append body [record::table {Entry Corner Code "2 f0 (GHz)" "Lower edge (GHz)" "Upper edge (GHz)" "Range (%)" \
        "Below 4.5 GHz (%)" "Above 5.0 GHz (%)" "Active current (mA)" "core_start (mV)" "Least swing (mV)" \
        "Output common mode (V)" "Rows missed"} $lines]
    append body "Figures\n-------\n\n"
    foreach entry $entries {
        set name [dict get $entry name]
        append body "$name\n[string repeat ~ [string length $name]]\n\n"
        append body [record::figure_tables [lmap run $runs {expr {[dict get $run entry] eq $name ? $run : [continue]}}]]
    }
    exit [expr {[record::write lockrange "Lock-range attempts" [lockrange::about $benches $corners] $runs $body] ? 0 : 1}]
}
