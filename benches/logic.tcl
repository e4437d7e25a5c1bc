# khor_seq in Icarus: the self-checking bench with the analog model, then the reset test

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    set out [file join $root build logic]
}
file mkdir $out

set rtl [file join $root rtl khor_seq.sv]
set tests [file join $root tests logic]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Returns the figure that the bench printed. iverilog -Wall warnings go to the log and stop nothing, but any
# nonzero exit does, and so does a bench that ends without its figure line.
proc bench {out name top figure sources} {
    set image [file join $out $name.vvp]
    set log [file join $out $name.log]
    file delete $image $log
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources >& $log} message]} {
        fail "iverilog failed on $top ($message), see $log"
    }
    if {[catch {exec vvp -n $image >>& $log} message]} {
        fail "vvp failed on $top ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split [string trimright $text] \n] {
        if {![string match "$figure = *" $line]} {
            puts $line
        }
    }
    if {![regexp -line "^$figure = (\\d+)\$" $text -> value]} {
        fail "$top printed no $figure line, see $log"
    }
    return $value
}

set failures [bench $out khor_seq_tb khor_seq_tb failures \
    [list $rtl [file join $tests khor_analog_model.sv] [file join $tests khor_seq_tb.sv]]]
set unknowns [bench $out khor_seq_reset_tb khor_seq_reset_tb reset_unknowns \
    [list $rtl [file join $tests khor_seq_reset_tb.sv]]]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
