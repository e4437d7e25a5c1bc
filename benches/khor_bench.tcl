# Band trim and whole-circuit runs for the command benches

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require khor::lock

namespace eval ::khor::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {lo out ready en cm}

    # en rises 0.1 ns after a clk rising edge, the synchroniser's slowest case
    variable en_ns 7.6

    # run lengths: lock within 60 ns of en, then 100 output cycles
    variable whole_ns 115.0
    variable trim_ns 25.0
    variable trim_window_ns 10.0
    variable target_ghz 4.70
}

proc ::khor::bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "khor bench: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Run one deck in the run folder. Any ngspice error, abort or missing output
# stops the bench with a non-zero exit, so no figure is printed from it.
proc ::khor::bench::ngspice {name text} {
    set folder [setting SIGNOFF_DIR]
    set stream [open [file join $folder $name.sp] w]
    puts $stream $text
    close $stream
    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && exec ngspice -b $name.sp >$name.log 2>&1"} message]
    set stream [open $log r]
    set output [read $stream]
    close $stream
    if {$status} {
        error "khor bench: ngspice failed on $name ($message); see $log"
    }
    # a misspelt instance parameter is only a warning in ngspice, and the default would stand in silently
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\b} {Timestep too small} {simulation\(s\) aborted} {(?m)^\s*error:}
            {unrecognized parameter}} {
        if {[regexp $pattern $output line]} {
            error "khor bench: ngspice reported '$line' on $name; see $log"
        }
    }
    return $output
}

proc ::khor::bench::includes {} {
    variable root
    return [join [list \
        ".include \"[setting SIGNOFF_HEADER]\"" \
        ".include \"[setting SIGNOFF_NETLIST]\"" \
        ".include \"$root/benches/parts.spice\""] \n]
}

proc ::khor::bench::common {} {
    return {
* supplies and bench parts
vavdd avdd 0 {vdd}
xiref avdd iref iref_source
vlatch latch_vdd 0 {vdd}
xlatch out_p out_n latch_vdd 0 cml_latch

* static band pins
vband0 band0_src 0 {b0 * vdd}
rband0 band0_src band0 1k
vband1 band1_src 0 {b1 * vdd}
rband1 band1_src band1 1k
}
}

# khor_analog alone, its controls driven on in the sequencer's order unless
# CONTROLS gives other sources, with CONTROL as the deck's control block
proc ::khor::bench::analog_deck {title lo_ghz lo_dbm b0 b1 control {controls ""}} {
    variable root
    if {$controls eq ""} {
        set controls [sequenced]
    }
    return [string map [list @title $title @includes [includes] @root $root @common [common] \
        @ghz $lo_ghz @dbm $lo_dbm @b0 $b0 @b1 $b1 @control $control @drive $controls] {* @title
@includes
.include "@root/spice/khor_analog.spice"
.param b0=@b0 b1=@b1
@common
xlo lo_p lo_n lo_source lo_ghz=@ghz lo_dbm=@dbm

@drive
xdut avdd 0 lo_p lo_n band0 band1 iref bias_en fast_charge core_en out_en out_p out_n khor_analog
inoise1 xdut.c1p xdut.c1n dc 0 trrandom(2 50p 0 {noise_sigma})
inoise2 xdut.c2p xdut.c2n dc 0 trrandom(2 50p 0 {noise_sigma})

.control
set num_threads=1
@control
.endc
.end}]
}

proc ::khor::bench::sequenced {} {
    return {* controls in the sequencer's order, held on
vbias bias_en_src 0 pwl(0 0 1n 0 1.1n {vdd})
rbias bias_en_src bias_en 1k
vfast fast_src 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
rfast fast_src fast_charge 1k
vcore core_src 0 pwl(0 0 6n 0 6.1n {vdd})
rcore core_src core_en 1k
vout out_src 0 pwl(0 0 16n 0 16.1n {vdd})
rout out_src out_en 1k
}
}

# The trim wants the settled free-running frequency. From power-down, 2 f0 falls
# by about 7% over the first 40 ns while vinj and the tank common mode settle, so
# the trim deck starts from the enabled operating point instead, and kicks both
# coils in the wanted mode (0.2 pC each) so the tank is at full swing within a
# few ns.
proc ::khor::bench::settled {} {
    return {* every control on from the operating point, and a kick across each coil
vbias bias_en 0 {vdd}
vfast fast_charge 0 0
vcore core_en 0 {vdd}
vout out_en 0 {vdd}
ikick1 xdut.c1n xdut.c1p pulse(0 1m 0.2n 20p 20p 200p 1)
ikick2 xdut.c2n xdut.c2p pulse(0 1m 0.2n 20p 20p 200p 1)
}
}

# Rising crossings in the last WINDOW_NS of a record that runs RUN_NS
proc ::khor::bench::late_edges {time values run_ns window_ns} {
    set edges {}
    foreach edge [khor::lock::crossings $time $values 0.05] {
        if {$edge > ($run_ns - $window_ns) * 1e-9} {
            lappend edges $edge
        }
    }
    return $edges
}

# Free-running core at each band code with out_en high and the LO off.
# Returns the code whose 2 f0 lies nearest the target, and code -> 2 f0 in GHz.
proc ::khor::bench::trim {} {
    variable trim_ns
    variable trim_window_ns
    variable target_ghz

    set control "save out_p out_n\n"
    foreach code {0 1 2 3} {
        append control "alterparam b0 = [expr {$code & 1}]\nalterparam b1 = [expr {$code >> 1}]\nreset\n"
        append control "tran 2p ${trim_ns}n 0 5p\nwrdata trim$code.txt v(out_p)-v(out_n)\n"
    }
    ngspice trim [analog_deck "band trim, core free-running" 4.75 -200 0 0 $control [settled]]

    set folder [setting SIGNOFF_DIR]
    set found [dict create]
    set best {}
    foreach code {0 1 2 3} {
        set record [khor::lock::read_wave [file join $folder trim$code.txt] {out}]
        set edges [late_edges [dict get $record time] [dict get $record out] $trim_ns $trim_window_ns]
        if {[llength $edges] < 5} {
            puts "trim: code $code gives no steady oscillation ([llength $edges] edges in the last $trim_window_ns ns)"
            continue
        }
        set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
        set twice [expr {2e-9 / $period}]
        dict set found $code $twice
        puts [format "trim: code %d%d, 2 f0 = %.4f GHz" [expr {$code >> 1}] [expr {$code & 1}] $twice]
        if {$best eq "" || abs($twice - $target_ghz) < abs([dict get $found $best] - $target_ghz)} {
            set best $code
        }
    }
    if {$best eq ""} {
        error "khor bench: the core oscillates at no band code"
    }
    return [list $best $found]
}

# A record cut short reads as unlocked, so it stops the bench instead
proc ::khor::bench::whole_record {record stop_ns name} {
    set last [lindex [dict get $record time] end]
    if {$last eq "" || $last < $stop_ns * 1e-9 * 0.999} {
        error "khor bench: the record of $name ends at $last s, short of $stop_ns ns"
    }
    return $record
}

# Locked or not at one LO frequency, khor_analog with the LO on. START is sequenced
# (from power-down, controls in the sequencer's order) or settled (every control on
# from the operating point, with the kick of the trim).
proc ::khor::bench::locks {code lo_dbm stop_ns lo_ghz {start sequenced}} {
    if {$start ni {sequenced settled}} {
        error "khor bench: a lock probe starts sequenced or settled, not '$start'"
    }
    set name [format "probe_%.4f" $lo_ghz]
    set control "save lo_p lo_n out_p out_n\ntran 2p ${stop_ns}n 0 5p\nwrdata $name.txt v(lo_p)-v(lo_n) v(out_p)-v(out_n)"
    ngspice $name [analog_deck "lock probe" $lo_ghz $lo_dbm [expr {$code & 1}] [expr {$code >> 1}] $control [$start]]
    set record [whole_record [khor::lock::read_wave [file join [setting SIGNOFF_DIR] $name.txt] {lo out}] $stop_ns $name]
    set result [khor::lock::judge [dict get $record time] [dict get $record lo] [dict get $record out]]
    puts [format "probe: %.4f GHz, %s" $lo_ghz [dict get $result reason]]
    return [dict get $result locked]
}

# Whole circuit from en with the sequencer through d_cosim. Returns the record.
proc ::khor::bench::whole {name lo_ghz lo_dbm code} {
    variable root
    variable en_ns
    variable whole_ns
    variable names

    # ngspice lowers the case of sim_args, so the .vvp is reached by a link in the run folder
    set folder [setting SIGNOFF_DIR]
    set vvp [file join $root build rtl khor_seq.vvp]
    if {![file isfile $vvp]} {
        error "khor bench: $vvp is not built; run make rtl"
    }
    file delete [file join $folder khor_seq.vvp]
    file link -symbolic [file join $folder khor_seq.vvp] $vvp

    set deck [string map [list @includes [includes] @root $root @common [common] \
        @b0 [expr {$code & 1}] @b1 [expr {$code >> 1}] @ghz $lo_ghz @dbm $lo_dbm @en $en_ns @rise [expr {$en_ns + 0.1}] @stop $whole_ns] \
        {* whole circuit from en
@includes
.include "@root/benches/khor_whole.spice"
.model khor_seq_cosim d_cosim(simulation="ivlng" delay=300p sim_args=["./khor_seq.vvp"])
.param b0=@b0 b1=@b1
@common
vdvdd dvdd 0 {dvdd}
xlo lo_p lo_n lo_source lo_ghz=@ghz lo_dbm=@dbm
xclock clk clock
ven en_src 0 pwl(0 0 @enn 0 @risen {dvdd})
ren en_src en 1k

xdut avdd 0 dvdd 0 lo_p lo_n band0 band1 iref clk en ready out_p out_n khor_whole
inoise1 xdut.xana.c1p xdut.xana.c1n dc 0 trrandom(2 50p 0 {noise_sigma})
inoise2 xdut.xana.c2p xdut.xana.c2n dc 0 trrandom(2 50p 0 {noise_sigma})

.control
set num_threads=1
save lo_p lo_n out_p out_n ready en
tran 2p @stopn 0 5p
wrdata wave.txt v(lo_p)-v(lo_n) v(out_p)-v(out_n) v(ready) v(en) (v(out_p)+v(out_n))/2
.endc
.end}]
    ngspice $name $deck
    return [whole_record [khor::lock::read_wave [file join $folder wave.txt] $names] $whole_ns $name]
}

# First time a signal rises through LEVEL, or "" if it never does
proc ::khor::bench::rise {time values level} {
    set last_time {}
    set last_value {}
    foreach now $time value $values {
        if {$last_value ne "" && $last_value < $level && $value >= $level} {
            return [expr {$last_time + ($now - $last_time) * ($level - $last_value) / ($value - $last_value)}]
        }
        set last_time $now
        set last_value $value
    }
    return {}
}

# Figures of a wake-up record: lock, lock time and ready margin after en, swing
# and output common mode
proc ::khor::bench::wake {record} {
    set time [dict get $record time]
    set out [dict get $record out]
    set result [khor::lock::judge $time [dict get $record lo] $out]
    set dvdd [setting SIGNOFF_DVDD]
    set en [rise $time [dict get $record en] [expr {$dvdd / 2.0}]]
    if {$en eq ""} {
        error "khor bench: en never rises in the record"
    }
    set ready [rise $time [dict get $record ready] [expr {$dvdd / 2.0}]]

    # swing and time-weighted mean common mode over the last 20 output cycles
    set edges [khor::lock::crossings $time $out [expr {0.1 * [khor::lock::peak $out]}]]
    set figures [dict create locked [dict get $result locked] reason [dict get $result reason]]
    if {[llength $edges] > 21} {
        set from [lindex $edges end-20]
        set high -1e9
        set low 1e9
        set area 0.0
        set last_time {}
        set last_cm {}
        foreach now $time value $out cm [dict get $record cm] {
            if {$now >= $from} {
                set high [expr {max($high, $value)}]
                set low [expr {min($low, $value)}]
                if {$last_time ne ""} {
                    set area [expr {$area + 0.5 * ($cm + $last_cm) * ($now - $last_time)}]
                }
                set last_time $now
                set last_cm $cm
            }
        }
        dict set figures swing_mv [expr {500.0 * ($high - $low)}]
        dict set figures out_cm_v [expr {$area / ($last_time - $from)}]
    }
    if {$ready ne ""} {
        dict set figures ready_ns [expr {($ready - $en) * 1e9}]
    }
    if {[dict get $result locked]} {
        dict set figures lock_ns [expr {([dict get $result lock_time] - $en) * 1e9}]
        if {$ready ne ""} {
            dict set figures ready_margin_ns [expr {($ready - [dict get $result lock_time]) * 1e9}]
        }
    }
    return $figures
}
