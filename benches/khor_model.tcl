# Block simulations, fit and lock runs of the Verilog-A model (model/khor_ilfd.va)

source [file join [file dirname [file normalize [info script]]] khor_bench.tcl]

namespace eval ::khor::model {
    variable root $::khor::bench::root
    variable osdi [file join $root build model khor_ilfd.osdi]

    # model runs last as long as the transistor probes of the edge searches
    variable probe_ns 90
    variable free_ns 40.0
    variable free_window_ns 15.0

    # The channel is fitted where the device works at 0 dBm. Its gate swings about 0.35 V
    # about vinj, and coil 1 puts up to about 0.55 V across it at the low band end.
    variable gate_span 0.4
    variable swing_span 0.6
    variable sweep_step 0.05

    # the channel fit weighs each point by its relative error, counted from this current up
    variable channel_floor 0.2e-3

    # LO span in GHz of every 0 dBm edge search, the model's and the transistors'
    variable edge_span {3.6 6.2}

    # the forced-swing runs last this long and are measured over their last window
    variable forced_ns 20.0
    variable forced_window_ns 8.0

    # figures kept for the report only, not parameters of the model
    variable report_only {swing1 swing2 lead large_dc1 large_dc2 free_twice}
}

# The leaf cells joined as khor_analog joins them, every control on, at band CODE.
# COILS is what sits on c1p, c1n, c2p, c2n and ct in place of the transformer.
proc ::khor::model::leaf_deck {title code coils body control} {
    variable root
    return [string map [list @title $title @includes [::khor::bench::includes] @common [::khor::bench::common] \
        @root $root @b0 [expr {$code & 1}] @b1 [expr {$code >> 1}] @coils $coils @body $body @control $control] {* @title
@includes
.include "@root/spice/khor_xfmr.spice"
.param b0=@b0 b1=@b1
@common

* every control on
vbias_en bias_en 0 {vdd}
vfast_charge fast_charge 0 0
vcore_en core_en 0 {vdd}
vout_en out_en 0 {vdd}

xbias avdd 0 iref bias_en fast_charge vbn vbp vinj vob vbr vcmi khor_bias
xinbuf avdd 0 lo_p lo_n vcmi vbn inj_p inj_n khor_inbuf
xcore avdd 0 vbp vinj vob vbr core_en out_en fast_charge inj_p inj_n c1p c1n c2p c2n ct out_p out_n khor_core
xband 0 band0 band1 c1p c1n c2p c2n khor_band
@coils
@body

.control
set num_threads=1
@control
.endc
.end}]
}

# Numbers printed as "name = value" by ngspice
proc ::khor::model::printed {output names} {
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "khor model: ngspice printed no number for $name"
        }
        dict set values $name $value
    }
    return $values
}

proc ::khor::model::columns {path count} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $count} {
            error "khor model: $path has a line of [llength $words] fields"
        }
        set row {}
        foreach {x y} $words {
            if {![string is double -strict $y]} {
                error "khor model: $path holds '$y'"
            }
            lappend row $y
        }
        lappend rows [linsert $row 0 [lindex $words 0]]
    }
    if {[llength $rows] < 2} {
        error "khor model: $path holds no sweep"
    }
    return $rows
}

# Coils alone: L, k and series R from the open-circuit impedances, capacitance left out
proc ::khor::model::coils {f0} {
    variable root
    # the header gives the cap corner that khor_xfmr reads
    set deck [string map [list @root $root @f $f0 @header [::khor::bench::setting SIGNOFF_HEADER]] {* coils alone, one copy driven on each coil
.include "@header"
.include "@root/spice/khor_xfmr.spice"
xone a1p a1n 0 a2p a2n 0 0 khor_xfmr csub=1e-21 cturn=1e-21
xtwo b1p b1n 0 b2p b2n 0 0 khor_xfmr csub=1e-21 cturn=1e-21
ione a1n a1p dc 0 ac 1
itwo b2n b2p dc 0 ac 1
.control
set num_threads=1
ac lin 1 @f @f
let w = 2 * pi * @f
let z11 = v(a1p) - v(a1n)
let z21 = v(a2p) - v(a2n)
let z22 = v(b2p) - v(b2n)
let l1 = imag(z11) / w
let l2 = imag(z22) / w
let r1 = real(z11)
let r2 = real(z22)
let k = imag(z21) / w / sqrt(l1 * l2)
print l1 l2 r1 r2 k
.endc
.end}]
    return [printed [::khor::bench::ngspice model_coils $deck] {l1 l2 r1 r2 k}]
}

# Tank admittance in the wanted mode at F0 (both coils driven alike), with the
# transformer's own capacitance on a 1 H copy of it that is a short at DC, and coil 1's
# in the odd mode (coil 2 driven in antiphase). Then the
# admittance of the injection branch (gate on vinj less gate off), the DC gate bias,
# and the input stage from the LO pins to the injection gate over 4.0 to 5.6 GHz.
proc ::khor::model::tank {code f0} {
    set coils {xxfmr c1p c1n ct c2p c2n ct 0 khor_xfmr lcoil=1 q=1e12
vac1 c1p c1n dc 0 ac 1
vac2 c2p c2n dc 0 ac 1
xload out_p out_n latch_vdd 0 cml_latch
vlop src_p 0 dc 0 ac 0
vlon src_n 0 dc 0 ac 0 180
rlop src_p lo_p 50
rlon src_n lo_n 50}
    set body {* injection gate, free until the resistor is made small
vgate gate_force 0 dc 0
rgate gate_force xcore.inj_g 1e12}
    set control [string map [list @f $f0] {op
let vinj = v(xcore.inj_g)
let tank_cm = v(ct)
print vinj tank_cm
set gate_bias = "$&vinj"
ac lin 1 @f @f
let y1_re = real(-i(vac1))
let y1_im = imag(-i(vac1))
let y2_re = real(-i(vac2))
let y2_im = imag(-i(vac2))
print y1_re y1_im y2_re y2_im
alter @vac2[acphase] = 180
ac lin 1 @f @f
let odd_im = imag(-i(vac1))
print odd_im
alter @vac2[acphase] = 0
alter rgate = 1m
alter vgate dc = 0
ac lin 1 @f @f
let off_re = real(-i(vac1))
let off_im = imag(-i(vac1))
print off_re off_im
alter vgate dc = $gate_bias
ac lin 1 @f @f
let on_re = real(-i(vac1))
let on_im = imag(-i(vac1))
print on_re on_im
alter rgate = 1e12
alter @vac1[acmag] = 0
alter @vac2[acmag] = 0
alter @vlop[acmag] = 0.5
alter @vlon[acmag] = 0.5
ac lin 17 4.0g 5.6g
let pins = v(lo_p) - v(lo_n)
let gain = mag(v(xcore.inj_g) / pins)
let ratio = mag(pins)
let stage = mag(v(inj_p) / pins)
wrdata model_input.txt gain ratio stage}]
    set output [::khor::bench::ngspice model_tank [leaf_deck "tank admittance and input stage" $code \
        $coils $body $control]]
    set values [printed $output {vinj tank_cm y1_re y1_im y2_re y2_im odd_im off_re off_im on_re on_im}]
    dict set values yinj_re [expr {[dict get $values on_re] - [dict get $values off_re]}]
    dict set values yinj_im [expr {[dict get $values on_im] - [dict get $values off_im]}]
    dict set values input [columns [file join [::khor::bench::setting SIGNOFF_DIR] model_input.txt] 3]
    return $values
}

# DC sweeps with the transformer taken out. Each coil is held at ct + v/2 and ct - v/2
# with ct left to the tail, so the shared tail limits both pairs as it does in the
# core. Then the injection device with its terminals at +v/2 and -v/2, as coil 1
# holds them through the coupling capacitors, at each gate voltage within gate_span of
# VINJ and once with the gate far below threshold, which leaves the return resistors.
# Last the input pair with its gates at vcmi + v/2 and vcmi - v/2.
proc ::khor::model::sweeps {code vinj} {
    variable gate_span
    variable swing_span
    variable sweep_step
    set coils {vsweep sweep 0 dc 0
e1p f1p ct sweep 0 0.5
e1n ct f1n sweep 0 0.5
e2p f2p ct sweep 0 0.5
e2n ct f2n sweep 0 0.5
vm1p f1p c1p 0
vm1n f1n c1n 0
vm2p f2p c2p 0
vm2n f2n c2n 0
xload out_p out_n latch_vdd 0 cml_latch
rlop lo_p 0 50
rlon lo_n 0 50}
    set body {* injection device held at its gate and its terminals
vgate xcore.inj_g 0 dc 0
vswing swing 0 dc 0
edrain xcore.inj_d 0 swing 0 0.5
esource xcore.inj_s 0 swing 0 -0.5
* input pair gates about vcmi, which the two gate resistors load equally and oppositely
vinput input 0 dc 0
bgate_p xinbuf.g_p 0 v = v(vcmi) + v(input) / 2
bgate_n xinbuf.g_n 0 v = v(vcmi) - v(input) / 2}
    set control {dc vsweep -1.0 1.0 0.02
let pair_a = (i(vm1p) - i(vm1n)) / 2
let pair_b = (i(vm2p) - i(vm2n)) / 2
wrdata model_pairs.txt pair_a pair_b
}
    set steps [expr {int(round($gate_span / $sweep_step))}]
    set gates [list -1.0]
    for {set step -$steps} {$step <= $steps} {incr step} {
        lappend gates [format %.4f [expr {$vinj + $step * $sweep_step}]]
    }
    foreach gate $gates index [lsearch -all $gates *] {
        append control "alter vgate dc = $gate\ndc vswing -$swing_span $swing_span $sweep_step\n"
        append control "let channel = (i(esource) - i(edrain)) / 2\nwrdata model_channel_$index.txt channel\n"
    }
    append control {dc vinput -1.0 1.0 0.02
let stage = v(inj_p)
wrdata model_stage.txt stage}
    ::khor::bench::ngspice model_sweeps [leaf_deck "pair and injection device sweeps" $code $coils $body $control]
    set folder [::khor::bench::setting SIGNOFF_DIR]
    set channel {}
    foreach gate $gates index [lsearch -all $gates *] {
        lappend channel $gate [columns [file join $folder model_channel_$index.txt] 1]
    }
    return [dict create pairs [columns [file join $folder model_pairs.txt] 2] channel $channel \
        stage [columns [file join $folder model_stage.txt] 1]]
}

# i = -isat tanh(g0 v / isat): g0 from the slope within 40 mV of zero, then isat by
# golden section on the squared error over the sweep, between LOW and HIGH
proc ::khor::model::fit_pair {points {low 1e-5} {high 0.05}} {
    set num 0.0
    set den 0.0
    foreach {v i} $points {
        if {abs($v) <= 0.041} {
            set num [expr {$num + $v * $i}]
            set den [expr {$den + $v * $v}]
        }
    }
    if {$den == 0.0 || $num >= 0.0} {
        error "khor model: the sweep shows no falling slope at zero"
    }
    set g0 [expr {-$num / $den}]
    set error_of {{g0 points isat} {
        set sum 0.0
        foreach {v i} $points {
            set sum [expr {$sum + ($i + $isat * tanh($g0 * $v / $isat)) ** 2}]
        }
        return $sum
    }}
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set step 0} {$step < 80} {incr step} {
        set one [expr {$high - $ratio * ($high - $low)}]
        set two [expr {$low + $ratio * ($high - $low)}]
        if {[apply $error_of $g0 $points $one] < [apply $error_of $g0 $points $two]} {
            set high $two
        } else {
            set low $one
        }
    }
    return [list $g0 [expr {($low + $high) / 2.0}]]
}

# Nelder and Mead's simplex from START with first steps STEPS, a fixed number of
# iterations. COST is a command prefix that takes a point and returns its cost.
proc ::khor::model::simplex {cost start steps {iterations 300}} {
    set size [llength $start]
    set points [list $start]
    for {set axis 0} {$axis < $size} {incr axis} {
        set point $start
        lset point $axis [expr {[lindex $point $axis] + [lindex $steps $axis]}]
        lappend points $point
    }
    set costs [lmap point $points {{*}$cost $point}]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $costs]
        set points [lmap index $order {lindex $points $index}]
        set costs [lmap index $order {lindex $costs $index}]

        # centre of all but the worst
        set centre {}
        for {set axis 0} {$axis < $size} {incr axis} {
            set sum 0.0
            foreach point [lrange $points 0 end-1] {
                set sum [expr {$sum + [lindex $point $axis]}]
            }
            lappend centre [expr {$sum / $size}]
        }
        set worst [lindex $points end]
        set reflected [lmap middle $centre far $worst {expr {2.0 * $middle - $far}}]
        set reflected_cost [{*}$cost $reflected]
        if {$reflected_cost < [lindex $costs 0]} {
            set expanded [lmap middle $centre far $worst {expr {3.0 * $middle - 2.0 * $far}}]
            set expanded_cost [{*}$cost $expanded]
            if {$expanded_cost < $reflected_cost} {
                lset points end $expanded
                lset costs end $expanded_cost
            } else {
                lset points end $reflected
                lset costs end $reflected_cost
            }
        } elseif {$reflected_cost < [lindex $costs end-1]} {
            lset points end $reflected
            lset costs end $reflected_cost
        } else {
            set contracted [lmap middle $centre far $worst {expr {0.5 * ($middle + $far)}}]
            set contracted_cost [{*}$cost $contracted]
            if {$contracted_cost < [lindex $costs end]} {
                lset points end $contracted
                lset costs end $contracted_cost
            } else {
                # shrink toward the best
                set best [lindex $points 0]
                for {set index 1} {$index <= $size} {incr index} {
                    set point [lmap near $best far [lindex $points $index] {expr {0.5 * ($near + $far)}}]
                    lset points $index $point
                    lset costs $index [{*}$cost $point]
                }
            }
        }
    }
    set order [lsort -real -indices $costs]
    return [lindex $points [lindex $order 0]]
}

# One direction of the model's channel current with gmax = 1: od^2 / (vk + od), with
# the overdrive od = s ln(1 + exp((u - vt) / s)) at U, the gate less n times the terminal
proc ::khor::model::forward {u vt slope vk} {
    set x [expr {($u - $vt) / $slope}]
    set overdrive [expr {$x > 40.0 ? $slope * $x : $slope * log(1.0 + exp($x))}]
    return [expr {$overdrive * $overdrive / ($vk + $overdrive)}]
}

# Squared relative error of the channel at VT, SLOPE, N and VK over POINTS (gate,
# voltage across, current), with gmax in closed form. Returns the error and gmax.
proc ::khor::model::channel_error {points floor shape} {
    lassign $shape vt slope n vk
    if {$slope < 0.005 || $n < 0.8 || $n > 3.0 || $vk < 0.001} {
        return [list 1e99 0.0]
    }
    set num 0.0
    set den 0.0
    set terms {}
    foreach {gate across current} $points {
        set model [expr {[forward [expr {$gate + $n * $across / 2.0}] $vt $slope $vk] \
            - [forward [expr {$gate - $n * $across / 2.0}] $vt $slope $vk]}]
        set weight [expr {1.0 / (abs($current) + $floor) ** 2}]
        lappend terms $current $model $weight
        set num [expr {$num + $weight * $model * $current}]
        set den [expr {$den + $weight * $model * $model}]
    }
    set gmax [expr {$den > 0.0 ? $num / $den : 0.0}]
    set sum 0.0
    foreach {current model weight} $terms {
        set sum [expr {$sum + $weight * ($current - $gmax * $model) ** 2}]
    }
    return [list $sum $gmax]
}

# The channel's current against gate and terminal voltages: POINTS holds the gate
# voltage, the voltage across the device (its terminals at +v/2 and -v/2) and the
# channel current, in threes. Returns gmax, vk, vt, slope and n, fitted by the
# relative error over every point, FLOOR the current from which it is counted.
# Two simplex runs, the second from the first's result, start from a channel
# that conducts from VINJ - 0.1 V.
proc ::khor::model::fit_channel {points vinj floor} {
    if {[llength $points] < 30 || [llength $points] % 3} {
        error "khor model: the channel sweep holds [llength $points] numbers, not ten or more points of three"
    }
    foreach value $points {
        if {![string is double -strict $value]} {
            error "khor model: the channel sweep holds '$value'"
        }
    }
    set cost [list apply {{points floor shape} {
        lindex [::khor::model::channel_error $points $floor $shape] 0
    }} $points $floor]
    set shape [simplex $cost [list [expr {$vinj - 0.1}] 0.06 1.3 0.2] {0.05 0.01 0.1 0.1}]
    set shape [simplex $cost $shape {0.02 0.005 0.05 0.05}]
    lassign $shape vt slope n vk
    set gmax [lindex [channel_error $points $floor $shape] 1]
    if {$gmax <= 0.0} {
        error "khor model: the channel carries no current from the higher terminal to the lower"
    }
    return [list $gmax $vk $vt $slope $n]
}

# |A|^2 = A0^2 / (1 + (f / fp)^2), linear in f^2 for 1 / |A|^2
proc ::khor::model::fit_input {rows} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    set ratios 0.0
    set shares 0.0
    foreach row $rows {
        lassign $row f gain ratio stage
        set shares [expr {$shares + $gain / $stage}]
        set x [expr {($f / 1e9) ** 2}]
        set y [expr {1.0 / ($gain * $gain)}]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
        set ratios [expr {$ratios + $ratio}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    if {$offset <= 0.0} {
        error "khor model: the input stage gain fits no pole"
    }
    set gain [expr {1.0 / sqrt($offset)}]
    # a gain that does not fall over the band takes a pole far above it
    set fpole [expr {$slope > 0.0 ? 1e9 * sqrt($offset / $slope) : 1e12}]
    set ratio [expr {$ratios / $n}]
    set gterm [expr {(1.0 - $ratio) / (100.0 * $ratio)}]
    return [list $gain $fpole $gterm [expr {$shares / $n}]]
}

# Phasor of VALUES at F over whole periods ending at the end of the record and
# lasting at least WINDOW seconds, as real and imaginary parts, with sin(2 pi f t) as 1
proc ::khor::model::phasor {time values f window} {
    set period [expr {1.0 / $f}]
    set stop [lindex $time end]
    set periods [expr {int(ceil($window / $period - 1e-9))}]
    set start [expr {$stop - $periods * $period}]
    if {$start < [lindex $time 0]} {
        error "khor model: the record is shorter than [format %.3g $window] s"
    }
    set real 0.0
    set imaginary 0.0
    set last_time {}
    set last_value {}
    foreach now $time value $values {
        if {$now >= $start && $last_time ne "" && $last_time >= $start} {
            set middle [expr {2.0 * acos(-1) * $f * 0.5 * ($now + $last_time)}]
            set step [expr {0.5 * ($value + $last_value) * ($now - $last_time)}]
            set real [expr {$real + $step * sin($middle)}]
            set imaginary [expr {$imaginary + $step * cos($middle)}]
        }
        set last_time $now
        set last_value $value
    }
    set span [expr {$stop - $start}]
    return [list [expr {2.0 * $real / $span}] [expr {2.0 * $imaginary / $span}]]
}

# The coils' swing free-running at band CODE with the LO off, from the trim's settled
# start: coil 1's and coil 2's amplitude at their own frequency, and coil 2's lead in degrees
proc ::khor::model::swing {code} {
    variable free_ns
    variable free_window_ns
    set control "set num_threads=1\nsave xdut.c1p xdut.c1n xdut.c2p xdut.c2n\ntran 2p ${free_ns}n 0 5p
wrdata model_swing.txt v(xdut.c1p)-v(xdut.c1n) v(xdut.c2p)-v(xdut.c2n)"
    ::khor::bench::ngspice model_swing [::khor::bench::analog_deck "coils free-running" 4.75 -200 \
        [expr {$code & 1}] [expr {$code >> 1}] $control [::khor::bench::settled]]
    set record [khor::lock::read_wave [file join [::khor::bench::setting SIGNOFF_DIR] model_swing.txt] {one two}]
    set time [dict get $record time]
    set edges [::khor::bench::late_edges $time [dict get $record two] $free_ns $free_window_ns]
    if {[llength $edges] < 5} {
        error "khor model: the core does not oscillate free at code $code"
    }
    set f [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    set window [expr {$free_window_ns * 1e-9}]
    lassign [phasor $time [dict get $record one] $f $window] one_re one_im
    lassign [phasor $time [dict get $record two] $f $window] two_re two_im
    set lead [expr {(atan2($two_im, $two_re) - atan2($one_im, $one_re)) * 180.0 / acos(-1)}]
    set lead [expr {fmod($lead + 540.0, 360.0) - 180.0}]
    return [list [expr {hypot($one_re, $one_im)}] [expr {hypot($two_re, $two_im)}] $lead]
}

# The capacitance that each coil loses at full swing. Both coils are forced at F0 with
# the tail left to itself, as the pair sweep holds them, coil 2 leading by LEAD degrees,
# the injection gate held off and the transformer's own capacitance on its 1 H copy.
# The run at SWING1 and SWING2 is set against one at a fiftieth of them.
proc ::khor::model::large_signal {code f0 swing1 swing2 lead} {
    variable forced_ns
    variable forced_window_ns
    set w [expr {2.0 * acos(-1) * $f0}]
    set delay [expr {$lead / 360.0 / $f0}]
    set folder [::khor::bench::setting SIGNOFF_DIR]
    set result {}
    foreach size {small full} share {0.02 1.0} {
        set one [expr {$swing1 * $share}]
        set two [expr {$swing2 * $share}]
        # coil 1 starts late rather than coil 2 early, so every source starts from 0 V
        set coils [string map [list @one $one @two $two @f $f0 @delay $delay] {vone one 0 sin(0 @one @f @delay 0 0)
vtwo two 0 sin(0 @two @f 0 0 0)
e1p f1p ct one 0 0.5
e1n ct f1n one 0 0.5
e2p f2p ct two 0 0.5
e2n ct f2n two 0 0.5
vm1p f1p c1p 0
vm1n f1n c1n 0
vm2p f2p c2p 0
vm2n f2n c2n 0
xxfmr c1p c1n ct c2p c2n ct 0 khor_xfmr lcoil=1 q=1e12
xload out_p out_n latch_vdd 0 cml_latch
rlop lo_p 0 50
rlon lo_n 0 50}]
        set control "set num_threads=1\ntran 1p ${forced_ns}n 0 2p
let coil1 = (i(vm1p) - i(vm1n)) / 2\nlet coil2 = (i(vm2p) - i(vm2n)) / 2\nwrdata model_forced_$size.txt coil1 coil2"
        ::khor::bench::ngspice model_forced_$size [leaf_deck "coils forced at their swing" $code $coils \
            "vgate xcore.inj_g 0 dc 0" $control]
        set record [khor::lock::read_wave [file join $folder model_forced_$size.txt] {coil1 coil2}]
        set window [expr {$forced_window_ns * 1e-9}]
        lassign [phasor [dict get $record time] [dict get $record coil1] $f0 $window] one_re one_im
        lassign [phasor [dict get $record time] [dict get $record coil2] $f0 $window] two_re two_im
        # coil 1 lags coil 2, so its current is turned back by the lead before it is divided
        set angle [expr {$lead * acos(-1) / 180.0}]
        set turned [expr {$one_re * sin($angle) + $one_im * cos($angle)}]
        dict set result $size [list [expr {$turned / $one / $w}] [expr {$two_im / $two / $w}]]
    }
    lassign [dict get $result small] small1 small2
    lassign [dict get $result full] full1 full2
    return [list [expr {$full1 - $small1}] [expr {$full2 - $small2}]]
}

# Every parameter at band CODE, whose free-running 2 f0 from the trim is TWICE_GHZ
proc ::khor::model::fit {code twice_ghz} {
    variable channel_floor
    set f0 [expr {$twice_ghz * 1e9 / 2.0}]
    set w [expr {2.0 * acos(-1) * $f0}]

    set coils [coils $f0]
    set tank [tank $code $f0]
    set vinj [dict get $tank vinj]
    set sweeps [sweeps $code $vinj]

    set pair_a {}
    set pair_b {}
    foreach row [dict get $sweeps pairs] {
        lappend pair_a [lindex $row 0] [lindex $row 1]
        lappend pair_b [lindex $row 0] [lindex $row 2]
    }
    lassign [fit_pair $pair_a] g0a isata
    lassign [fit_pair $pair_b] g0b isatb

    # the channel at each gate voltage less its current with the gate off, which is the
    # return resistors alone
    set channel {}
    set off [lindex [dict get $sweeps channel] 1]
    foreach {gate rows} [lrange [dict get $sweeps channel] 2 end] {
        foreach row $rows base $off {
            if {[lindex $row 0] != [lindex $base 0]} {
                error "khor model: the channel sweeps at $gate V and with the gate off do not line up"
            }
            if {abs([lindex $row 0]) > 1e-6} {
                lappend channel $gate [lindex $row 0] [expr {[lindex $row 1] - [lindex $base 1]}]
            }
        }
    }
    lassign [fit_channel $channel $vinj $channel_floor] gmax vk vt slope n

    # injection branch: the coupling capacitance in series with the channel
    set y_re [dict get $tank yinj_re]
    set y_im [dict get $tank yinj_im]
    set magnitude [expr {$y_re * $y_re + $y_im * $y_im}]
    set z_re [expr {$y_re / $magnitude}]
    set z_im [expr {-$y_im / $magnitude}]
    if {$z_im >= 0.0} {
        error "khor model: the injection branch shows no series capacitance"
    }
    set cc [expr {-1.0 / ($w * $z_im)}]

    # Each coil's capacitance and loss in the wanted mode, with the pair's own conductance
    # and the injection branch taken out, since the model adds them back. The branch is
    # taken out as measured (gate on less gate off). The model's channel is fitted under
    # the swing, where its small-signal conductance at vinj need not match.
    set c1 [expr {([dict get $tank y1_im] - $y_im) / $w}]
    set g1 [expr {[dict get $tank y1_re] + $g0a - $y_re}]
    set c2 [expr {[dict get $tank y2_im] / $w}]
    set g2 [expr {[dict get $tank y2_re] + $g0b}]

    # the capacitance between like ends of the coils, which only the odd mode charges
    set cx [expr {([dict get $tank odd_im] - [dict get $tank y1_im]) / $w}]
    if {$cx < 0.0} {
        error "khor model: coil 1 shows less capacitance in the odd mode than in the wanted mode"
    }

    # The input pair's output, inj_p, limits as its tail switches over. Its DC limit is
    # carried to the gate by the share of inj_p that reaches the gate at 4.0 to 5.6 GHz.
    lassign [fit_input [dict get $tank input]] gain fpole gterm share
    set rows [dict get $sweeps stage]
    set middle [lindex $rows [expr {[llength $rows] / 2}] 1]
    set stage {}
    foreach row $rows {
        lappend stage [lindex $row 0] [expr {[lindex $row 1] - $middle}]
    }
    lassign [fit_pair $stage 0.01 5.0] - limit
    set vlim [expr {$limit * $share}]

    set parameters [dict create l1 [dict get $coils l1] l2 [dict get $coils l2] k [dict get $coils k] \
        r1 [dict get $coils r1] r2 [dict get $coils r2] c1 $c1 c2 $c2 g1 $g1 g2 $g2 cx $cx \
        g0a $g0a isata $isata g0b $g0b isatb $isatb cc $cc gmax $gmax vk $vk vt $vt slope $slope n $n vinj $vinj \
        gterm $gterm gain $gain fpole $fpole vlim $vlim]

    # The pairs' capacitance falls as they switch, so each coil takes the capacitance
    # that it loses when forced at the core's free-running swing. The model's own
    # free-running 2 f0 is then a check against the trim's, not a fit.
    lassign [swing $code] swing1 swing2 lead
    lassign [large_signal $code $f0 $swing1 $swing2 $lead] large_dc1 large_dc2
    dict set parameters c1 [expr {$c1 + $large_dc1}]
    dict set parameters c2 [expr {$c2 + $large_dc2}]
    dict set parameters swing1 $swing1
    dict set parameters swing2 $swing2
    dict set parameters lead $lead
    dict set parameters large_dc1 $large_dc1
    dict set parameters large_dc2 $large_dc2
    dict set parameters free_twice [free $parameters]
    return $parameters
}

# the model card for the parameters, without the figures kept only for the report
proc ::khor::model::card {parameters} {
    variable report_only
    set words {}
    dict for {name value} $parameters {
        if {$name ni $report_only} {
            lappend words "$name=[format %.6g $value]"
        }
    }
    return ".model ilfd khor_ilfd [join $words { }]"
}

proc ::khor::model::deck {parameters title source control} {
    variable root
    variable osdi
    if {![file isfile $osdi]} {
        error "khor model: $osdi is not built; run make model"
    }
    return [string map [list @title $title @root $root @card [card $parameters] @source $source @osdi $osdi \
        @control $control] {* @title
.include "@root/benches/parts.spice"
@card
@source
nmodel lo_p lo_n c1p 0 c2p 0 ilfd
ikick 0 c1p pulse(0 1m 0.2n 20p 20p 200p 1)
.control
pre_osdi @osdi
set num_threads=1
@control
.endc
.end}]
}

# the model's free-running 2 f0 in GHz, LO off
proc ::khor::model::free {parameters} {
    variable free_ns
    variable free_window_ns
    set control "tran 2p ${free_ns}n 0 5p\nwrdata model_free.txt v(c2p)"
    ::khor::bench::ngspice model_free [deck $parameters "model free-running" {rlop lo_p 0 50
rlon lo_n 0 50} $control]
    set record [khor::lock::read_wave [file join [::khor::bench::setting SIGNOFF_DIR] model_free.txt] {out}]
    set edges [::khor::bench::late_edges [dict get $record time] [dict get $record out] $free_ns $free_window_ns]
    if {[llength $edges] < 5} {
        error "khor model: the model does not oscillate free"
    }
    return [expr {2e-9 * ([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Locked or not, the model with the LO at LO_GHZ and LO_DBM
proc ::khor::model::locks {parameters lo_dbm lo_ghz} {
    variable probe_ns
    set name [format "model_%.5f_%.3f" $lo_ghz $lo_dbm]
    set control "tran 2p ${probe_ns}n 0 5p\nwrdata $name.txt v(lo_p)-v(lo_n) v(c2p)"
    ::khor::bench::ngspice $name [deck $parameters "model lock probe" \
        "xlo lo_p lo_n lo_source lo_ghz=$lo_ghz lo_dbm=$lo_dbm" $control]
    set path [file join [::khor::bench::setting SIGNOFF_DIR] $name.txt]
    set record [::khor::bench::whole_record [khor::lock::read_wave $path {lo out}] $probe_ns $name]
    file delete $path
    set result [khor::lock::judge [dict get $record time] [dict get $record lo] [dict get $record out]]
    return [dict get $result locked]
}

# Both 0 dBm edges of the model, each bisected to RESOLUTION (a share of frequency)
# from CENTRE out to the ends of edge_span
proc ::khor::model::edges {parameters centre {resolution 0.001}} {
    variable edge_span
    if {![locks $parameters 0 $centre]} {
        error "khor model: the model does not lock at $centre GHz, 0 dBm"
    }
    set result {}
    foreach bound $edge_span {
        set outer $bound
        set inside $centre
        while {abs($outer - $inside) > $resolution * $inside} {
            set middle [expr {($inside + $outer) / 2.0}]
            if {[locks $parameters 0 $middle]} {
                set inside $middle
            } else {
                set outer $middle
            }
        }
        if {$outer == $bound} {
            error "khor model: the model's edge lies at or beyond the search bound $outer GHz"
        }
        lappend result [expr {($inside + $outer) / 2.0}]
    }
    return $result
}

# Least LO power in dBm that locks the model at LO_GHZ, bisected to 0.25 dB
# between -40 and +5 dBm
proc ::khor::model::sensitivity {parameters lo_ghz {low -40.0} {high 5.0} {resolution 0.25}} {
    if {![locks $parameters $high $lo_ghz]} {
        return {}
    }
    if {[locks $parameters $low $lo_ghz]} {
        return $low
    }
    while {$high - $low > $resolution} {
        set middle [expr {($low + $high) / 2.0}]
        if {[locks $parameters $middle $lo_ghz]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# Band trim, then the model fitted at the trimmed code. Prints both and returns the code and the parameters.
proc ::khor::model::trimmed {} {
    lassign [::khor::bench::trim] code found
    set twice [dict get $found $code]
    puts "trim_code = $code"
    puts [format "trim_twice_ghz = %.4f" $twice]
    set parameters [fit $code $twice]
    report $parameters
    return [list $code $parameters]
}

# each parameter as a figure, in the units a designer reads it in
proc ::khor::model::report {parameters} {
    set units {l1 {nh 1e9} l2 {nh 1e9} k {"" 1} r1 {ohm 1} r2 {ohm 1} c1 {ff 1e15} c2 {ff 1e15} cx {ff 1e15}
        g1 {ms 1e3} g2 {ms 1e3} g0a {ms 1e3} isata {ma 1e3} g0b {ms 1e3} isatb {ma 1e3} cc {ff 1e15} gmax {ms 1e3} vk {mv 1e3} n {"" 1}
        vt {v 1} slope {mv 1e3} vinj {v 1} gterm {ms 1e3} gain {"" 1} fpole {ghz 1e-9} vlim {v 1}
        swing1 {v 1} swing2 {v 1} lead {deg 1} large_dc1 {ff 1e15} large_dc2 {ff 1e15} free_twice {ghz 1}}
    dict for {name value} $parameters {
        lassign [dict get $units $name] unit factor
        set label [expr {$unit eq "" ? "fit_$name" : "fit_${name}_$unit"}]
        puts [format "%s = %.5g" $label [expr {$value * $factor}]]
    }
}
