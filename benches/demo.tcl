# demo: whole-circuit wake-up at typical, 4.8 GHz at 0 dBm, with a plot of the waveform

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# --picture FILE plots to FILE as well; --plot-only plots the last run's waveform without simulating
set picture ""
set simulate 1
while {[llength $argv]} {
    set argv [lassign $argv option]
    switch -- $option {
        --picture {
            set argv [lassign $argv picture]
            if {$picture eq ""} {
                puts "demo: --picture needs a file"
                exit 1
            }
        }
        --plot-only { set simulate 0 }
        default {
            puts "demo: unknown option $option (allowed: --picture FILE, --plot-only)"
            exit 1
        }
    }
}

if {$simulate} {
    puts "signoff sim signoff/khor.toml lock --corner tt --at lo_ghz=4.8 --at lo_dbm=0"
    # signoff sim exits non-zero when a row is missed; the run folder still holds the figures
    catch {exec signoff sim signoff/khor.toml lock --corner tt --at lo_ghz=4.8 --at lo_dbm=0 2>@1} output
    puts $output
}

set folder [lindex [glob -nocomplain -type d [file join build signoff khor.sim.lock spec lock tt_lo_dbm_0*_lo_ghz_4.8*]] 0]
if {$folder eq ""} {
    puts "demo: signoff left no run folder[expr {$simulate ? "" : "; run make demo first"}]"
    exit 1
}
if {![file exists [file join $folder wave.txt]]} {
    puts "demo: the wake-up run left no waveform"
    exit 1
}
set stream [open [file join $folder command.log] r]
set log [read $stream]
close $stream
set figures [dict create]
foreach {name label unit} {lock_ns "lock time after en" ns ready_ns "ready after en" ns swing_mv "output swing, differential peak" mV} {
    if {[regexp -line "^$name = (\\S+)" $log -> value]} {
        puts [format "%-32s %8.2f %s" $label $value $unit]
        dict set figures $name $value
    } else {
        puts [format "%-32s %8s" $label "none (not locked)"]
    }
}

# waveform from en, with the lock and ready times marked where the run has them
source [file join $root benches khor_bench.tcl]
set shift $khor::bench::en_ns
set marks ""
foreach {name label} {lock_ns lock ready_ns ready} {
    if {[dict exists $figures $name]} {
        set time [dict get $figures $name]
        append marks "set arrow from first $time, graph 0 to first $time, graph 1 nohead dashtype 2 lc rgb \"gray40\"\n"
        append marks "set label \"$label [format %.1f $time] ns\" at first $time, graph 0.92 offset 0.5,0 font \",9\"\n"
    }
}
set plots [list [file join build demo_wakeup.png]]
if {$picture ne ""} {
    lappend plots $picture
}
# gnuplot crashes when HOME is empty, so it gets a settings folder under build/ as xschem does
set home [file join $root build home]
file mkdir $home
foreach plot $plots {
    file mkdir [file dirname $plot]
    set script [string map [list @wave [file join $folder wave.txt] @plot $plot @marks $marks @shift $shift] {
set terminal pngcairo size 800,480 font ",10"
set output "@plot"
set multiplot layout 2,1
set xrange [-@shift:*]
set autoscale xfixmax
set xlabel "time after en rises (ns)"
set ylabel "out_p - out_n (V)" noenhanced
set key off
@marks
plot "@wave" using ($3*1e9-@shift):4 with lines lw 1 lc rgb "navy"
unset label
unset arrow
set ylabel "volts"
set key bottom right
set yrange [-0.1:2.0]
plot "@wave" using ($7*1e9-@shift):8 with lines title "en", "@wave" using ($5*1e9-@shift):6 with lines title "ready"
unset multiplot
}]
    set stream [open [list |env HOME=$home gnuplot] w]
    puts $stream $script
    close $stream
    puts "waveform: $plot"
}
