# khor_core extracted for simulation: capacitance only, parallel fingers merged
#
# Magic extracts every finger of a multi-finger device as its own transistor (190 devices in khor_core).
# Merging the identical parallel ones into m= leaves 36 devices and halves the CPU time of a lock run,
# with output edges within 0.1 ps of the unmerged netlist. Run from build/layout, where make layout
# leaves the cells.

crashbackups stop
drc off
load khor_core
select top cell
expand
flatten khor_core_flat
load khor_core_flat
select top cell

extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
file mkdir ../pex
ext2spice -o ../pex/khor_core_flat.spice

# The flattened cell keeps the layout's port order, which is the schematic's. A merged device gets m= for
# ngspice and mult= for the kit's mismatch, which scales as 1/sqrt(l w mult). The kit's resistors ignore
# both, so a merged resistor would be wrong.
set stream [open ../pex/khor_core_flat.spice r]
set text [read $stream]
close $stream
if {![regsub {\.subckt khor_core_flat } $text {.subckt khor_core } text] ||
    ![regsub {\.ends} $text {.ends khor_core} text]} {
    error "extract: no khor_core_flat subcircuit in the netlist"
}
foreach line [split $text \n] {
    if {[string match {* M=*} $line] && ![string match {*fet_01v8*} $line]} {
        error "extract: a merged device that is no transistor: $line"
    }
}
regsub -all { M=([0-9.]+)} $text { m=\1 mult=\1} text
set stream [open ../pex/khor_core.spice w]
puts -nonewline $stream "* khor_core, extracted by layout/extract.tcl (Magic, capacitance only, parallel devices merged)\n$text"
close $stream
quit -noprompt
