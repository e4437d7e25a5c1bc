# make sensitivity: least LO power that locks, in steady state and from en, at each corner

source [file join [file dirname [file normalize [info script]]] record.tcl]

set options [record::options $argv {corners lo}]
set corners [dict get $options corners]
if {$corners eq ""} {
    set corners tt,ss_cold,ff_hot
}
set corners [split $corners ,]
set frequencies [dict get $options lo]
if {$frequencies eq ""} {
    set frequencies 4.5,4.8,5.0
}
set frequencies [lmap lo_ghz [split $frequencies ,] {format %.1f $lo_ghz}]
set jobs [dict get $options jobs]

# each corner's colour
set colours {tt #1f77b4 ss_cold #2ca02c ff_hot #d62728}
foreach corner $corners {
    if {![dict exists $colours $corner]} {
        error "sensitivity: the plot has no colour for $corner (it has [dict keys $colours])"
    }
}

# the commit that every figure comes from, and whether the tree differed from it
set commit [exec git -C $record::root rev-parse --short HEAD]
set changed [exec git -C $record::root status --porcelain --untracked-files=no -- . :!doc]

# runs

set model [record::simulate [list runs/sensitivity.toml sensitivity --corner [join $corners ,] \
    -j [expr {min($jobs, [llength $corners])}]]]
set points [record::simulate [list runs/sensitivity.toml sensitivity_settled sensitivity_wake \
    --corner [join $corners ,] --at lo_ghz=[join $frequencies ,] -j $jobs]]

proc corner_of {case} {
    if {![regexp {^(\S+)} [dict get $case label] -> corner]} {
        error "sensitivity: no corner in the case '[dict get $case label]'"
    }
    return $corner
}

proc lo_of {case} {
    if {![regexp {lo_ghz=([\d.]+)} [dict get $case label] -> lo_ghz]} {
        error "sensitivity: no LO frequency in the case '[dict get $case label]'"
    }
    return [format %.1f $lo_ghz]
}

proc check_corner {corner} {
    if {$corner ni $::corners} {
        error "sensitivity: signoff ran $corner, which was not asked for"
    }
}

# model curves, the model's own doubled run, and the transistor cases by kind
set curves [dict create]
set model_cases [dict create]
foreach case [dict get $model cases] {
    set corner [corner_of $case]
    check_corner $corner
    dict set model_cases $corner $case
    dict for {name value} [dict get $case figures] {
        if {[regexp {^dbm_(\d)g(\d)$} $name -> whole tenth]} {
            dict set curves $corner "$whole.$tenth" $value
        }
    }
}
set settled [dict create]
set wake [dict create]
foreach case [dict get $points cases] {
    set corner [corner_of $case]
    check_corner $corner
    switch -- [dict get $case bench] {
        sensitivity_settled { dict set settled $corner [lo_of $case] $case }
        sensitivity_wake { dict set wake $corner [lo_of $case] $case }
        default { error "sensitivity: a case of bench [dict get $case bench]" }
    }
}

# Run length: each corner's lowest settled point again on a run twice as long, from
# the last power that did not lock. Calls share no run folder, so they may run at once.
set lowest [dict create]
foreach corner $corners {
    if {![dict exists $settled $corner]} {
        continue
    }
    dict for {lo_ghz case} [dict get $settled $corner] {
        if {![dict exists $case figures dbm]} {
            continue
        }
        set dbm [dict get $case figures dbm]
        if {![dict exists $lowest $corner] || $dbm < [lindex [dict get $lowest $corner] 1]} {
            dict set lowest $corner [list $lo_ghz $dbm [dict get $case figures below_dbm] \
                [dict get $case figures floor_dbm]]
        }
    }
}
set lanes [lrepeat [expr {min($jobs, max([dict size $lowest], 1))}] {}]
set lane 0
dict for {corner point} $lowest {
    lassign $point lo_ghz dbm below floor
    set call [dict create arguments [list runs/sensitivity.toml sensitivity_doubled --corner $corner \
        --at lo_ghz=$lo_ghz --at lo_dbm=$below --at floor_dbm=$floor -j 1 \
        --out build/signoff/sensitivity_doubled_$corner]]
    lset lanes $lane [concat [lindex $lanes $lane] [list $call]]
    set lane [expr {($lane + 1) % [llength $lanes]}]
}
set doubled_runs {}
if {[dict size $lowest]} {
    set doubled_runs [concat {*}[record::simulate_lanes $lanes]]
}
set doubled [dict create]
foreach run $doubled_runs {
    foreach case [dict get $run cases] {
        dict set doubled [corner_of $case] $case
    }
}

# wording of one search's result, never a bound given as a figure

proc cell {case} {
    if {[dict get $case error] ne ""} {
        return "no figures"
    }
    set figures [dict get $case figures]
    if {[dict exists $figures dbm]} {
        return [format %.2f [dict get $figures dbm]]
    }
    if {[dict exists $figures locks_at_floor]} {
        return [format "locks at the floor, %.2f" [dict get $figures floor_dbm]]
    }
    if {[dict exists $figures locks_at_top]} {
        return [format "no lock at the top, %.2f" [dict get $figures top_dbm]]
    }
    return "no result"
}

# the cases of a search that stopped at a bound, and those that gave no figures
proc bounds {cases what} {
    set found {}
    foreach {label case} $cases {
        set text [cell $case]
        if {$text eq "no figures"} {
            lappend found "$label gave no figures"
        } elseif {![string is double -strict $text]} {
            lappend found "$what at $label ($text dBm)"
        }
    }
    return $found
}

# corner, LO frequency and case of every point that CASES holds, in the order of the corners and frequencies
proc in_order {cases} {
    global corners frequencies
    set found {}
    foreach corner $corners {
        foreach lo_ghz $frequencies {
            if {[dict exists $cases $corner $lo_ghz]} {
                lappend found $corner $lo_ghz [dict get $cases $corner $lo_ghz]
            }
        }
    }
    return $found
}

proc figure_of {case name {format %.2f}} {
    if {[dict get $case error] eq "" && [dict exists $case figures $name]} {
        return [format $format [dict get $case figures $name]]
    }
    return ""
}

# A setting as the cases of one kind printed it, for the text. Cases that disagree give every value.
proc printed {cases name} {
    set values {}
    foreach case $cases {
        if {[dict exists $case figures $name]} {
            lappend values [format %g [dict get $case figures $name]]
        }
    }
    set values [lsort -unique -real $values]
    return [expr {[llength $values] ? [join $values " or "] : "?"}]
}
set model_list [dict values $model_cases]
set settled_list [concat {*}[lmap corner [dict values $settled] {dict values $corner}]]
set wake_list [concat {*}[lmap corner [dict values $wake] {dict values $corner}]]
set run_ns [printed [concat $model_list $settled_list] run_ns]
set limit_ns [printed $wake_list limit_ns]

# steady state: the curve

set lines {}
for {set step 0} {$step <= 16} {incr step} {
    set lo_ghz [format %.1f [expr {4.0 + 0.1 * $step}]]
    set line [list $lo_ghz]
    foreach corner $corners {
        if {![dict exists $model_cases $corner]} {
            continue
        }
        set case [dict get $model_cases $corner]
        set name "dbm_[string map {. g} $lo_ghz]"
        if {[dict get $case error] ne ""} {
            lappend line "no figures"
        } elseif {[dict exists $case figures $name]} {
            lappend line [format %.2f [dict get $case figures $name]]
        } elseif {[dict exists $case figures "floor_[string map {. g} $lo_ghz]"]} {
            lappend line "locks at the floor"
        } else {
            lappend line "no lock"
        }
    }
    lappend lines $line
}
set header [list "LO (GHz)"]
foreach corner $corners {
    if {[dict exists $model_cases $corner]} {
        lappend header "model, $corner (dBm)"
    }
}
set curve_table [record::table $header $lines]

# steady state: like for like, model and settled transistors at the same LO frequency
set lines {}
set floor_hits {}
foreach {corner lo_ghz case} [in_order $settled] {
    set model_dbm [figure_of $case model_dbm]
    if {$model_dbm eq ""} {
        set model_dbm [expr {[dict get $case error] eq "" ? "no lock" : "no figures"}]
    }
    lappend lines [list $corner $lo_ghz $model_dbm \
        [figure_of $case floor_dbm] [cell $case] [figure_of $case difference_db]]
    lappend floor_hits "$corner $lo_ghz GHz" $case
}
set settled_table [record::table {Corner "LO (GHz)" "model (dBm)" "search floor (dBm)" \
    "transistors, settled (dBm)" "transistors less model (dB)"} $lines]
set settled_bounds [bounds $floor_hits "the settled search stopped at a bound"]

# steady state: run length at each corner's lowest point
set lines {}
foreach corner $corners {
    if {[dict exists $model_cases $corner]} {
        set case [dict get $model_cases $corner]
        set lo_ghz [figure_of $case lowest_ghz %.1f]
        if {$lo_ghz eq ""} {
            lappend lines [list $corner model "" "" "" "no lowest point to check"]
        } else {
            set once [figure_of $case "dbm_[string map {. g} $lo_ghz]"]
            set twice [figure_of $case doubled_dbm]
            if {$twice eq ""} {
                set verdict "the longer run stopped at a bound of the search"
                set twice "at a bound"
            } elseif {$twice == $once} {
                set verdict "no change"
            } else {
                set verdict [format "moved by %.2f dB" [expr {$twice - $once}]]
            }
            lappend lines [list $corner model $lo_ghz $once $twice $verdict]
        }
    }
    if {[dict exists $lowest $corner]} {
        lassign [dict get $lowest $corner] lo_ghz dbm below
        set once [format %.2f $dbm]
        if {![dict exists $doubled $corner] || [dict get $doubled $corner error] ne ""} {
            lappend lines [list $corner transistors $lo_ghz $once "no figures" "not shown"]
        } elseif {![dict get $doubled $corner figures below_locks]} {
            lappend lines [list $corner transistors $lo_ghz $once $once \
                [format "no change, %.2f dBm still does not lock" $below]]
        } else {
            set case [dict get $doubled $corner]
            lappend lines [list $corner transistors $lo_ghz $once [cell $case] \
                [format "moved, %.2f dBm locks on the longer run" $below]]
        }
    } elseif {[dict exists $settled $corner]} {
        lappend lines [list $corner transistors "" "" "" "no settled point was bracketed, so none was checked"]
    }
}
set doubled_table [record::table [list Corner Kind "LO (GHz)" "$run_ns ns run (dBm)" \
    "[expr {[string is double -strict $run_ns] ? 2 * $run_ns : "twice that"}] ns run (dBm)" Result] $lines]

# from en
set lines {}
set wake_hits {}
foreach {corner lo_ghz case} [in_order $wake] {
    set steady ""
    set extra ""
    if {[dict exists $settled $corner $lo_ghz]} {
        set other [dict get $settled $corner $lo_ghz]
        set steady [cell $other]
        if {[string is double -strict $steady] && [string is double -strict [cell $case]]} {
            set extra [format %.2f [expr {[cell $case] - $steady}]]
        }
    }
    lappend lines [list $corner $lo_ghz [figure_of $case floor_dbm] [cell $case] [figure_of $case lock_ns] \
        $steady $extra]
    lappend wake_hits "$corner $lo_ghz GHz" $case
}
set wake_table [record::table {Corner "LO (GHz)" "search floor (dBm)" "from en (dBm)" \
    "lock after en at that power (ns)" "settled, for comparison (dBm)" "from en less settled (dB)"} $lines]
set wake_bounds [bounds $wake_hits "the from-en search stopped at a bound"]

# plot: model curves as lines, settled points filled, from-en points open

set data [file join $record::root build sensitivity]
file mkdir $data
set plot {}
set styles {}
set style 0
proc write_points {path points} {
    set stream [open $path w]
    dict for {lo_ghz dbm} $points {
        puts $stream "$lo_ghz $dbm"
    }
    close $stream
}
foreach corner $corners {
    set colour [dict get $colours $corner]
    incr style
    lappend styles "set style line $style linecolor rgb '$colour' linewidth 2" \
        "set style line [expr {$style + 10}] linecolor rgb '$colour' pointtype 7 pointsize 1.2" \
        "set style line [expr {$style + 20}] linecolor rgb '$colour' pointtype 4 pointsize 2.6 linewidth 2"
    if {[dict exists $curves $corner]} {
        write_points [file join $data model_$corner.dat] [dict get $curves $corner]
        lappend plot "'$data/model_$corner.dat' using 1:2 with lines linestyle $style\
            title 'model, steady state, $corner'"
    }
    foreach {kind table mark title} [list settled $settled 10 "transistors, steady state (settled start)" \
            wake $wake 20 "transistors, from en within $limit_ns ns"] {
        set found [dict create]
        if {[dict exists $table $corner]} {
            dict for {lo_ghz case} [dict get $table $corner] {
                if {[string is double -strict [cell $case]]} {
                    dict set found $lo_ghz [cell $case]
                }
            }
        }
        if {[dict size $found]} {
            write_points [file join $data ${kind}_$corner.dat] $found
            lappend plot "'$data/${kind}_$corner.dat' using 1:2 with points linestyle [expr {$style + $mark}]\
                title '$title, $corner'"
        }
    }
}
if {[llength $plot]} {
    set script [join [list \
        "set terminal pngcairo size 900,560 font ',10'" \
        "set output '[file join $record::root doc sensitivity.png]'" \
        "set xlabel 'LO frequency (GHz)'" \
        "set ylabel 'least LO power to lock (dBm)'" \
        "set grid" \
        "set termoption noenhanced" \
        "set key outside below" \
        "set xrange \[3.95:5.65\]" \
        {*}$styles \
        "plot [join $plot {, }]"] \n]
    # gnuplot crashes when HOME is empty, so it gets a settings folder under build/ as the demo's does
    set home [file join $record::root build home]
    file mkdir $home
    exec env HOME=$home gnuplot << $script
}

# the record

set tree [expr {$changed eq "" ? "as committed" : "with uncommitted changes to [llength [split $changed \n]] files\
    outside doc/, so the figures belong to no commit exactly"}]
# the lock measurement's own settings, for the text
lappend auto_path [file join $record::root tcl]
package require khor::lock
set hold_ns [format %.0f [expr {$khor::lock::record_cycles / 2.25}]]

set under [printed [lmap case $settled_list {
    if {![dict exists $case figures model_dbm] || ![dict exists $case figures floor_dbm]} {
        continue
    }
    dict create figures [dict create gap [expr {[dict get $case figures model_dbm] - [dict get $case figures floor_dbm]}]]
}] gap]
set about "The least LO power that locks depends on how long the LO has to pull, so this record gives two figures.\
The steady-state figure is the least power that holds the divider once it has settled, as in a PLL's prescaler\
that stays locked. The from-en figure is the least power that locks the whole circuit within the wake_lock limit\
of $limit_ns ns after en. Every figure below comes from commit $commit ($tree), after band trim at each corner,\
on khor_analog with the core extracted and the other cells from their schematics. Lock is judged by the lock\
measurement, which wants $khor::lock::record_cycles output cycles inside [format %g $khor::lock::band_deg] degrees after the\
lock time, so a run must hold the lock for up to its last $hold_ns ns."

set text "Steady state\n------------\n\n"
append text [record::paragraph "The curve comes from the Verilog-A model, fitted after trim at each corner from the\
    block simulations of the model bench. Its least power is bisected to [printed $model_list step_db] dB between\
    [printed $model_list floor_dbm] and [printed $model_list top_dbm] dBm at each 100 MHz step, on a $run_ns ns\
    run from a kicked tank. The transistor points start settled: every control on from the operating point, and\
    both coils kicked as in the trim, so the bias, the injection device and the tank are at their operating point\
    when the LO starts. Each point is bisected to [printed $settled_list step_db] dB between a floor $under dB\
    under the model's figure at the same LO frequency and [printed $settled_list top_dbm] dBm, on a run of\
    $run_ns ns."]
append text $curve_table
append text "Model and transistors at the same points:\n\n$settled_table"
if {[llength $settled_bounds]} {
    append text [record::paragraph "These points are not figures: [join $settled_bounds {, }]."]
} else {
    append text [record::paragraph "No settled search stopped at its floor or at its top."]
}
append text [record::paragraph "Near the least power the lock time grows about as 10^(-P/20), so lock takes\
    longest where the figure is lowest. At each corner's lowest point the model's search is repeated on a run\
    twice as long, and the transistors' last power that did not lock is run again twice as long. The figure\
    stands where the longer run changes nothing."]
append text $doubled_table

append text "From en\n-------\n\n"
append text [record::paragraph "The whole circuit runs from en with the sequencer in Icarus through d_cosim, en\
    rising 0.1 ns after a clk rising edge, which is the synchroniser's slowest case. A power passes when the\
    output is locked and the lock time after en is at most $limit_ns ns. Each point is bisected to\
    [printed $wake_list step_db] dB between [printed $wake_list floor_dbm] and [printed $wake_list top_dbm] dBm,\
    on a run of [printed $wake_list run_ns] ns. The lock time is that of the least power that passed."]
append text $wake_table
if {[llength $wake_bounds]} {
    append text [record::paragraph "These points are not figures: [join $wake_bounds {, }]."]
} else {
    append text [record::paragraph "No from-en search stopped at its floor or at its top."]
}

append text "Plot\n----\n\n"
append text [record::paragraph "Each corner has one colour. The lines are the model's steady-state curves, the\
    filled circles the settled transistor points and the open squares the from-en points. A point that\
    stopped at a bound of its search is left out of the plot."]
append text ".. image:: ../sensitivity.png\n\n"
append text "Figures\n-------\n\n[record::figure_tables [concat [list $model $points] $doubled_runs]]"
set runs [concat [list $model $points] $doubled_runs]
exit [expr {[record::write sensitivity "Sensitivity, steady state and from en" $about $runs $text] ? 0 : 1}]
