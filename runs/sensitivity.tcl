# make sensitivity: least LO power to lock against LO frequency, on the model at three corners and on the transistors at tt

source [file join [file dirname [file normalize [info script]]] record.tcl]

set options [record::options $argv {corners}]
set corners [dict get $options corners]
if {$corners eq ""} {
    set corners tt,ss_cold,ff_hot
}
set jobs [dict get $options jobs]

set model [record::simulate [list runs/sensitivity.toml sensitivity --corner $corners -j $jobs]]
set transistors [record::simulate [list runs/sensitivity.toml sensitivity_tran --corner tt \
    --at lo_ghz=4.5,4.8,5.0 -j [expr {min($jobs, 3)}]]]

# one column a model corner, one line a frequency, then the transistor points
set curves [dict create]
foreach case [dict get $model cases] {
    dict for {name value} [dict get $case figures] {
        if {[regexp {^dbm_(\d)g(\d)$} $name -> whole tenth]} {
            dict set curves [dict get $case label] "$whole.$tenth" $value
        }
    }
}
set points {}
foreach case [dict get $transistors cases] {
    if {[regexp {lo_ghz=([\d.]+)} [dict get $case label] -> lo_ghz] && [dict exists $case figures dbm]} {
        lappend points [list $lo_ghz [dict get $case figures dbm]]
    }
}
if {![dict size $curves]} {
    error "sensitivity: the model runs gave no curve"
}

set data [file join $record::root build sensitivity]
file mkdir $data
set plot {}
set style 1
dict for {corner curve} $curves {
    set stream [open [file join $data $corner.dat] w]
    dict for {lo_ghz dbm} $curve {
        puts $stream "$lo_ghz $dbm"
    }
    close $stream
    lappend plot "'$data/$corner.dat' using 1:2 with linespoints linestyle $style title 'model, $corner'"
    incr style
}
if {[llength $points]} {
    set stream [open [file join $data transistors.dat] w]
    foreach point $points {
        puts $stream [join $point " "]
    }
    close $stream
    lappend plot "'$data/transistors.dat' using 1:2 with points pointtype 7 pointsize 1.5 linecolor rgb 'black'\
        title 'transistors, tt (extracted core)'"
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
    "set style line 1 linecolor rgb '#1f77b4' pointtype 5" \
    "set style line 2 linecolor rgb '#2ca02c' pointtype 9" \
    "set style line 3 linecolor rgb '#d62728' pointtype 11" \
    "plot [join $plot {, }]"] \n]
# gnuplot crashes when HOME is empty, so it gets a settings folder under build/ as the demo's does
set home [file join $record::root build home]
file mkdir $home
exec env HOME=$home gnuplot << $script

set about "The model is fitted after band trim at each corner from the block simulations of the model bench, and\
the least LO power that locks it is bisected to 0.25 dB between -40 and +5 dBm at each 100 MHz step from 4.0 to\
5.6 GHz. The transistor points run the whole khor_analog with the core extracted, after the same trim, bisected\
to 1 dB between -20 and 0 dBm. Every lock is judged by the lock measurement on a 90 ns run. A model figure of\
-40 dBm is the bottom of its search, and \"no lock\" means no lock even at +5 dBm."
set lines {}
for {set step 0} {$step <= 16} {incr step} {
    set lo_ghz [format %.1f [expr {4.0 + 0.1 * $step}]]
    set line [list $lo_ghz]
    dict for {corner curve} $curves {
        lappend line [expr {[dict exists $curve $lo_ghz] ? [dict get $curve $lo_ghz] : "no lock"}]
    }
    set transistor ""
    foreach point $points {
        if {abs([lindex $point 0] - $lo_ghz) < 1e-6} {
            set transistor [lindex $point 1]
        }
    }
    lappend line $transistor
    lappend lines $line
}
set header [list "LO (GHz)" {*}[lmap corner [dict keys $curves] {string cat "model, $corner (dBm)"}] \
    "transistors, tt (dBm)"]
set body "Curve\n-----\n\n[record::table $header $lines]"
append body ".. image:: ../sensitivity.png\n\n"
append body "Figures\n-------\n\n[record::figure_tables [list $model $transistors]]"
exit [expr {[record::write sensitivity "Sensitivity against LO frequency" $about [list $model $transistors] $body] ? 0 : 1}]
