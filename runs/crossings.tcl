# make crossings: each block's shortest bench at the crossings in runs/crossings.toml

source [file join [file dirname [file normalize [info script]]] record.tcl]

set shortest {startup biasstart powerdown injop release lock}

# crossings, with the comment above each as its reason
set stream [open [file join $record::root runs crossings.toml] r]
set text [read $stream]
close $stream
set crossings {}
foreach {whole reason body} [regexp -all -inline {# ([^\n]*)\n\[\[corner\]\]\n((?:\w+ = [^\n]*\n?)+)} $text] {
    set crossing [dict create reason $reason res nominal]
    foreach {line key value} [regexp -all -inline -line {^(\w+) = (.*)$} $body] {
        dict set crossing $key [string trim $value \"]
    }
    lappend crossings $crossing
}
if {![llength $crossings]} {
    error "crossings: runs/crossings.toml holds no crossing"
}
set known [lmap crossing $crossings {dict get $crossing name}]

set options [record::options $argv {corners benches}]
set corners [expr {[dict get $options corners] eq "" ? $known : [split [dict get $options corners] ,]}]
set benches [expr {[dict get $options benches] eq "" ? $shortest : [split [dict get $options benches] ,]}]
foreach corner $corners {
    if {$corner ni $known} {
        error "crossings: $corner is not in runs/crossings.toml (it has $known)"
    }
}
foreach bench $benches {
    if {$bench ni $shortest} {
        error "crossings: $bench is not one of the shortest benches ($shortest)"
    }
}

# the lock bench runs one LO case, so it gets its own call
set jobs [dict get $options jobs]
set runs {}
set blocks [lsearch -all -inline -not -exact $benches lock]
if {[llength $blocks]} {
    lappend runs [record::simulate [list runs/crossings.toml {*}$blocks --corner [join $corners ,] -j $jobs]]
}
if {"lock" in $benches} {
    lappend runs [record::simulate [list runs/crossings.toml lock --corner [join $corners ,] \
        --at lo_ghz=4.8 --at lo_dbm=0 -j $jobs]]
}

set about "The shortest bench of each block runs once at each crossing of process, passives, supply and\
temperature below, which CI's three corners (tt, ss_cold, ff_hot) leave out. The rows are those of signoff/khor.toml,\
judged at each crossing as at a corner. The lock case is 4.8 GHz at 0 dBm after band trim. Because --at\
sets the LO case of every row, the lock bench's rows are all judged on that one case, lock_sens among them."
set lines {}
foreach crossing $crossings {
    if {[dict get $crossing name] in $corners} {
        lappend lines [list [dict get $crossing name] [dict get $crossing process] [dict get $crossing res] \
            "[dict get $crossing vdd] V" "[dict get $crossing temp] C" [dict get $crossing reason]]
    }
}
set body "Crossings\n---------\n\n[record::table {Crossing Process {Res and cap} Supply Temperature Why} $lines]"
append body "Figures\n-------\n\n[record::figure_tables $runs]"
exit [expr {[record::write crossings "Crossing runs" $about $runs $body] ? 0 : 1}]
