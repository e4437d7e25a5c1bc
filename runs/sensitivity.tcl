# make sensitivity: least LO power to lock against LO frequency, on the model and at a few transistor points, at each corner

source [file join [file dirname [file normalize [info script]]] record.tcl]

set options [record::options $argv {corners}]
set corners [dict get $options corners]
if {$corners eq ""} {
    set corners tt,ss_cold,ff_hot
}
set corners [split $corners ,]
set jobs [dict get $options jobs]

# each corner's colour, its model curve's mark and its transistor points' mark
set looks {tt {#1f77b4 5 6} ss_cold {#2ca02c 9 12} ff_hot {#d62728 11 14}}
foreach corner $corners {
    if {![dict exists $looks $corner]} {
        error "sensitivity: the plot has no colour for $corner (it has [dict keys $looks])"
    }
}

set model [record::simulate [list runs/sensitivity.toml sensitivity --corner [join $corners ,] -j $jobs]]
set transistors [record::simulate [list runs/sensitivity.toml sensitivity_tran --corner [join $corners ,] \
    --at lo_ghz=4.5,4.8,5.0 -j [expr {min($jobs, 3 * [llength $corners])}]]]

# model curves and transistor points, each by corner and LO frequency
set curves [dict create]
foreach case [dict get $model cases] {
    dict for {name value} [dict get $case figures] {
        if {[regexp {^dbm_(\d)g(\d)$} $name -> whole tenth]} {
            dict set curves [dict get $case label] "$whole.$tenth" $value
        }
    }
}
set points [dict create]
foreach case [dict get $transistors cases] {
    if {![regexp {^(\S+) .*lo_ghz=([\d.]+)} [dict get $case label] -> corner lo_ghz]} {
        error "sensitivity: no corner and LO frequency in the case '[dict get $case label]'"
    }
    set lo_ghz [format %.1f $lo_ghz]
    if {[dict get $case error] ne ""} {
        dict set points $corner $lo_ghz "no figures"
    } elseif {[dict exists $case figures dbm]} {
        dict set points $corner $lo_ghz [dict get $case figures dbm]
    } else {
        dict set points $corner $lo_ghz "no lock"
    }
}
if {![dict size $curves]} {
    error "sensitivity: the model runs gave no curve"
}
foreach corner [concat [dict keys $curves] [dict keys $points]] {
    if {$corner ni $corners} {
        error "sensitivity: signoff ran $corner, which was not asked for"
    }
}

# plot
set data [file join $record::root build sensitivity]
file mkdir $data
set plot {}
set styles {}
set style 0
foreach corner $corners {
    lassign [dict get $looks $corner] colour model_mark transistor_mark
    incr style
    lappend styles "set style line $style linecolor rgb '$colour' pointtype $model_mark" \
        "set style line [expr {$style + 10}] linecolor rgb '$colour' pointtype $transistor_mark pointsize 2 linewidth 2"
    if {[dict exists $curves $corner]} {
        set stream [open [file join $data $corner.dat] w]
        dict for {lo_ghz dbm} [dict get $curves $corner] {
            puts $stream "$lo_ghz $dbm"
        }
        close $stream
        lappend plot "'$data/$corner.dat' using 1:2 with linespoints linestyle $style title 'model, $corner'"
    }
    set found [dict create]
    if {[dict exists $points $corner]} {
        dict for {lo_ghz dbm} [dict get $points $corner] {
            if {[string is double -strict $dbm]} {
                dict set found $lo_ghz $dbm
            }
        }
    }
    if {[dict size $found]} {
        set stream [open [file join $data transistors_$corner.dat] w]
        dict for {lo_ghz dbm} $found {
            puts $stream "$lo_ghz $dbm"
        }
        close $stream
        lappend plot "'$data/transistors_$corner.dat' using 1:2 with points linestyle [expr {$style + 10}]\
            title 'transistors, $corner (extracted core)'"
    }
}
set script [join [list \
    "set terminal pngcairo size 800,500 font ',10'" \
    "set output '[file join $record::root doc sensitivity.png]'" \
    "set xlabel 'LO frequency (GHz)'" \
    "set ylabel 'least LO power to lock (dBm)'" \
    "set grid" \
    "set termoption noenhanced" \
    "set key bottom right" \
    "set xrange \[3.95:5.65\]" \
    {*}$styles \
    "plot [join $plot {, }]"] \n]
# gnuplot crashes when HOME is empty, so it gets a settings folder under build/ as the demo's does
set home [file join $record::root build home]
file mkdir $home
exec env HOME=$home gnuplot << $script

set about "The model is fitted after band trim at each corner from the block simulations of the model bench, and\
the least LO power that locks it is bisected to 0.25 dB between -40 and +5 dBm at each 100 MHz step from 4.0 to\
5.6 GHz. The transistor points run the whole khor_analog with the core extracted, after the same trim, at 4.5,\
4.8 and 5.0 GHz at each corner, bisected to 1 dB between -20 and 0 dBm. Every lock is judged by the lock\
measurement on a 90 ns run. A model figure of -40 dBm is the bottom of its search, and a transistor figure of\
-20 dBm the bottom of its own. \"no lock\" means no lock even at +5 dBm on the model, or at 0 dBm on the\
transistors. In the plot each corner has one colour, its transistor points drawn as open marks."
set lines {}
for {set step 0} {$step <= 16} {incr step} {
    set lo_ghz [format %.1f [expr {4.0 + 0.1 * $step}]]
    set line [list $lo_ghz]
    foreach corner $corners {
        if {[dict exists $curves $corner]} {
            set curve [dict get $curves $corner]
            lappend line [expr {[dict exists $curve $lo_ghz] ? [dict get $curve $lo_ghz] : "no lock"}]
        }
    }
    foreach corner $corners {
        if {[dict exists $points $corner]} {
            set point [dict get $points $corner]
            lappend line [expr {[dict exists $point $lo_ghz] ? [dict get $point $lo_ghz] : ""}]
        }
    }
    lappend lines $line
}
set header [list "LO (GHz)"]
foreach corner $corners {
    if {[dict exists $curves $corner]} {
        lappend header "model, $corner (dBm)"
    }
}
foreach corner $corners {
    if {[dict exists $points $corner]} {
        lappend header "transistors, $corner (dBm)"
    }
}
set body "Curve\n-----\n\n[record::table $header $lines]"
append body ".. image:: ../sensitivity.png\n\n"
append body "Figures\n-------\n\n[record::figure_tables [list $model $transistors]]"
exit [expr {[record::write sensitivity "Sensitivity against LO frequency" $about [list $model $transistors] $body] ? 0 : 1}]
