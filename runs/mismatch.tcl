# make mismatch: lock at 4.8 GHz and -10 dBm over fixed-seed mismatch samples at tt

source [file join [file dirname [file normalize [info script]]] record.tcl]

set options [record::options $argv {samples}]
set samples [dict get $options samples]
if {$samples eq ""} {
    set samples 20
}
set run [record::simulate [list runs/mismatch.toml lock --corner tt --samples $samples \
    --at lo_ghz=4.8 --at lo_dbm=-10 -j [dict get $options jobs]]]

# Each sample's own figures are in its run folder, as the bench printed them.
# signoff's summary line gives only their spread.
set folders [lsort -dictionary [glob -nocomplain -type d \
    [file join $record::root [dict get $run folder] lock tt_*_sample_*]]]
if {[llength $folders] != $samples} {
    error "mismatch: [llength $folders] sample folders under [dict get $run folder], not $samples"
}
set lines {}
foreach folder $folders {
    regexp {_sample_(\d+)$} $folder -> sample
    set stream [open [file join $folder header.spice] r]
    set header [read $stream]
    close $stream
    if {![regexp -line {^\.option seed=(\d+)} $header -> seed]} {
        error "mismatch: no seed in $folder/header.spice"
    }
    set stream [open [file join $folder command.log] r]
    set log [read $stream]
    close $stream
    set line [list $sample $seed]
    foreach name {locked lock_ns swing_mv} {
        if {[regexp -line "^$name = (\\S+)$" $log -> value]} {
            lappend line $value
        } elseif {$name eq "locked"} {
            error "mismatch: sample $sample printed no locked flag; see $folder/command.log"
        } else {
            lappend line none
        }
    }
    lappend lines $line
}

set about "The lock bench runs at tt with the LO at 4.8 GHz and -10 dBm, the case of lock_sens, once without\
mismatch and once for each mismatch sample. Each sample is trimmed on its own, as a part would be.\
The rows lock_sens_mismatch and wake_lock_mismatch of runs/mismatch.toml judge every sample. Because --at\
sets the LO case of every row, signoff also judges the lock bench's rows of signoff/khor.toml on this one case."
set body "Figures\n-------\n\n"
append body [record::paragraph "signoff's summary gives the nominal run and the spread over the samples,\
as lowest..highest with the standard deviation."]
append body [record::figure_tables [list $run]]
append body "Each sample, from its run folder (lock_ns is none where the sample did not lock):\n\n"
append body [record::table {Sample Seed locked lock_ns swing_mv} $lines]
exit [expr {[record::write mismatch "Lock under mismatch" $about [list $run] $body] ? 0 : 1}]
