# demo: whole-circuit wake-up at typical, 4.8 GHz at 0 dBm, with a plot of the waveform

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

puts "signoff sim signoff/khor.toml lock --corner tt --at lo_ghz=4.8 --at lo_dbm=0"
# signoff sim exits non-zero when a row is missed; the run folder still holds the figures
catch {exec signoff sim signoff/khor.toml lock --corner tt --at lo_ghz=4.8 --at lo_dbm=0 2>@1} output
puts $output

set folder [lindex [glob -nocomplain -type d [file join build signoff khor.sim.lock spec lock tt_lo_dbm_0*_lo_ghz_4.8*]] 0]
if {$folder eq ""} {
    puts "demo: signoff left no run folder"
    exit 1
}
if {![file exists [file join $folder wave.txt]]} {
    puts "demo: the wake-up run left no waveform"
    exit 1
}
set stream [open [file join $folder command.log] r]
set log [read $stream]
close $stream
foreach {name label unit} {lock_ns "lock time after en" ns ready_ns "ready after en" ns swing_mv "output swing, differential peak" mV} {
    if {[regexp -line "^$name = (\\S+)" $log -> value]} {
        puts [format "%-32s %8.2f %s" $label $value $unit]
    } else {
        puts [format "%-32s %8s" $label "none (not locked)"]
    }
}

# waveform
set plot [file join build demo_wakeup.png]
set script [string map [list @wave [file join $folder wave.txt] @plot $plot] {
set terminal pngcairo size 800,480 font ",10"
set output "@plot"
set multiplot layout 2,1
set xlabel "time (ns)"
set ylabel "output (V)"
set key off
plot "@wave" using ($3*1e9):4 with lines lw 1 title "out_p - out_n"
set ylabel "volts"
set key top left
plot "@wave" using ($7*1e9):8 with lines title "en", "@wave" using ($5*1e9):6 with lines title "ready"
unset multiplot
}]
# gnuplot crashes when HOME is empty, so it gets a settings folder under build/ as xschem does
set home [file join $root build home]
file mkdir $home
set stream [open [list |env HOME=$home gnuplot] w]
puts $stream $script
close $stream
puts "waveform: $plot"
