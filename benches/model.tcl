# model: fit the Verilog-A model after band trim, then its 0 dBm lock edges against the transistors'

source [file join [file dirname [file normalize [info script]]] khor_model.tcl]

# One transistor probe, run as a child process: tclsh model.tcl probe CODE GHZ. The model
# starts from its operating point with a kick across coil 1, so the transistors start
# settled too, with the trim's kick, and both run as long.
if {[lindex $argv 0] eq "probe"} {
    lassign $argv - code lo_ghz
    puts "locked = [khor::bench::locks $code 0 $khor::model::probe_ns $lo_ghz settled]"
    exit 0
}

# The transistor search starts this far inside and outside each model edge, and stops
# when its bracket is at most a quarter of a per cent wide. Both are shares of the model
# edge. The error is taken against the bracket's far end, so it can read high by up to
# the resolution, never low.
set bracket 0.01
set resolution 0.0025
set jobs 3

lassign [khor::model::trimmed] code parameters

lassign [khor::model::edges $parameters 4.75] model_lower model_upper
puts [format "lower_ghz = %.4f" $model_lower]
puts [format "upper_ghz = %.4f" $model_upper]
set sensitivity [khor::model::sensitivity $parameters 4.8]
if {$sensitivity eq ""} {
    error "model: no lock at 4.8 GHz even at +5 dBm"
}
puts [format "sens_4g8_dbm = %.2f" $sensitivity]

# Each edge keeps a bracket, inside (locked) and outside (not locked). A bracket that
# does not hold a transition moves inward or outward by the starting share, so a model
# edge that is off by a little more than the bracket costs one probe more.
proc start_edge {model sign} {
    global bracket
    return [dict create model $model sign $sign \
        inside [expr {$model * (1.0 - $sign * $bracket)}] outside [expr {$model * (1.0 + $sign * $bracket)}] \
        known [dict create]]
}

# frequencies this edge still needs, or {} when its bracket is narrow enough
proc wanted {edge} {
    global resolution
    set known [dict get $edge known]
    set needed {}
    foreach side {inside outside} {
        set ghz [format %.4f [dict get $edge $side]]
        if {![dict exists $known $ghz]} {
            lappend needed $ghz
        }
    }
    if {[llength $needed]} {
        return $needed
    }
    set inside [dict get $edge inside]
    set outside [dict get $edge outside]
    if {abs($outside - $inside) <= $resolution * [dict get $edge model] * 1.001} {
        return {}
    }
    return [list [format %.4f [expr {($inside + $outside) / 2.0}]]]
}

proc settle {edge ghz locked} {
    global bracket
    dict set edge known $ghz $locked
    set inside [dict get $edge inside]
    set outside [dict get $edge outside]
    set width [expr {$bracket * [dict get $edge model]}]
    set sign [dict get $edge sign]
    if {$ghz == [format %.4f $inside] && !$locked} {
        # not locked even inside: the edge lies further in
        dict set edge outside $inside
        dict set edge inside [expr {$inside - $sign * $width}]
    } elseif {$ghz == [format %.4f $outside] && $locked} {
        dict set edge inside $outside
        dict set edge outside [expr {$outside + $sign * $width}]
    } elseif {($ghz - $inside) * ($ghz - $outside) < 0.0} {
        dict set edge [expr {$locked ? "inside" : "outside"}] $ghz
    }
    return $edge
}

set edges [dict create lower [start_edge $model_lower -1] upper [start_edge $model_upper 1]]
set running [dict create]
set probes 0

# Free cores go to the first wanted frequency of each edge, then to the second, and so on
proc launch {} {
    global edges running jobs code probes
    set queue {}
    for {set rank 0} {$rank < 2} {incr rank} {
        dict for {side edge} $edges {
            set ghz [lindex [wanted $edge] $rank]
            if {$ghz ne ""} {
                lappend queue $side $ghz
            }
        }
    }
    foreach {side ghz} $queue {
        if {[dict size $running] >= $jobs} {
            return
        }
        set busy 0
        dict for {channel job} $running {
            if {[lindex $job 0] eq $side && [lindex $job 1] == $ghz} {
                set busy 1
            }
        }
        if {$busy} {
            continue
        }
        set channel [open [list | [info nameofexecutable] [file normalize [info script]] probe $code $ghz 2>@1] r]
        fconfigure $channel -blocking 0
        dict set running $channel [list $side $ghz ""]
        fileevent $channel readable [list collect $channel]
        incr probes
    }
}

proc collect {channel} {
    global edges running failure
    set job [dict get $running $channel]
    append text [lindex $job 2] [read $channel]
    if {![eof $channel]} {
        dict set running $channel [lreplace $job 2 2 $text]
        return
    }
    fconfigure $channel -blocking 1
    dict unset running $channel
    lassign $job side ghz
    puts -nonewline [regsub -all -line {^locked = .*\n} $text ""]
    if {[catch {close $channel} message] || ![regexp -line {^locked = ([01])$} $text -> locked]} {
        set failure "model: the transistor probe at $ghz GHz failed: $message"
        set ::done 1
        return
    }
    dict set edges $side [settle [dict get $edges $side] $ghz $locked]
    foreach end {inside outside} {
        set bound [dict get $edges $side $end]
        lassign $khor::model::edge_span low high
        if {$bound < $low || $bound > $high} {
            set failure "model: the transistors' $side edge lies beyond the $low to $high GHz search span"
            set ::done 1
            return
        }
    }
    launch
    if {![dict size $running]} {
        set ::done 1
    }
}

set failure ""
launch
vwait done
if {$failure ne ""} {
    error $failure
}

set errors {}
dict for {side edge} $edges {
    set found [expr {([dict get $edge inside] + [dict get $edge outside]) / 2.0}]
    puts [format "tran_%s_ghz = %.4f" $side $found]
    puts [format "model: transistor %s edge between %.4f and %.4f GHz" $side [dict get $edge inside] [dict get $edge outside]]
    set model [dict get $edge model]
    foreach end {inside outside} {
        set bound [dict get $edge $end]
        lappend errors [expr {abs($model - $bound) / $bound * 100.0}]
    }
}
puts "transistor probes: $probes"
puts [format "edge_error_pct = %.3f" [tcl::mathfunc::max {*}$errors]]
