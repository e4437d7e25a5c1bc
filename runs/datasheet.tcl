# make datasheet: the characteristics table of the datasheet from a sign-off run's spec/values.csv

package require Tcl 8.6
package require csv
source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval ::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # benches whose figures come from something other than the circuit
    variable views {model model modelfit model logic "RTL (Icarus)" flow "gate level (OpenROAD)"}
    variable units {ghz GHz mhz MHz dbm dBm ns ns mv mV v V}
}

proc ::datasheet::fail {message} {
    return -code error -errorcode DATASHEET "datasheet: $message"
}

proc ::datasheet::read_text {path} {
    return [record::read_text $path datasheet]
}

# TOML subset of the sign-off configuration

proc ::datasheet::skip_space {text index} {
    while {$index < [string length $text] && [string is space [string index $text $index]]} {
        incr index
    }
    return $index
}

# One value at INDEX: a basic string, number, boolean, array or inline table.
# Returns the value as Tcl data and the index after it.
proc ::datasheet::value {text index where} {
    set index [skip_space $text $index]
    set rest [string range $text $index end]
    if {[regexp {^"((?:[^"\\]|\\.)*)"} $rest whole inner]} {
        return [list [subst -nocommands -novariables $inner] [expr {$index + [string length $whole]}]]
    }
    if {[regexp {^(true|false)\M} $rest whole]} {
        return [list [expr {$whole eq "true"}] [expr {$index + [string length $whole]}]]
    }
    if {[regexp {^[-+]?(?:\d[\d_]*)(?:\.\d+)?(?:[eE][-+]?\d+)?} $rest whole] && $whole ne ""} {
        return [list [string map {_ ""} $whole] [expr {$index + [string length $whole]}]]
    }
    if {[string index $rest 0] eq "\["} {
        set items {}
        set index [skip_space $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\]"} {
            lassign [value $text $index $where] item index
            lappend items $item
            set index [skip_space $text $index]
            if {[string index $text $index] eq ","} {
                set index [skip_space $text [expr {$index + 1}]]
            } elseif {[string index $text $index] ne "\]"} {
                fail "$where: an array is not closed"
            }
        }
        return [list $items [expr {$index + 1}]]
    }
    if {[string index $rest 0] eq "\{"} {
        set table [dict create]
        set index [skip_space $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\}"} {
            if {![regexp -start $index {\A(\w+)\s*=} $text whole key]} {
                fail "$where: an inline table holds no key at '[string range $text $index $index+20]'"
            }
            lassign [value $text [expr {$index + [string length $whole]}] $where] item index
            dict set table $key $item
            set index [skip_space $text $index]
            if {[string index $text $index] eq ","} {
                set index [skip_space $text [expr {$index + 1}]]
            } elseif {[string index $text $index] ne "\}"} {
                fail "$where: an inline table is not closed"
            }
        }
        return [list $table [expr {$index + 1}]]
    }
    fail "$where: no value at '[string range $rest 0 20]'"
}

# A configuration and its includes as a dict: every [[NAME]] as a list of dicts
# under NAME, every [NAME] as a dict, and every other key as it is. An included
# file's entries come first. A line of any other form fails.
proc ::datasheet::read_config {path {seen {}}} {
    variable root
    if {$path in $seen} {
        fail "$path includes itself"
    }
    set config [dict create]
    set arrays {}
    set current {}
    set number 0
    set pending ""
    foreach line [split [read_text [file join $root $path]] \n] {
        incr number
        set line [string trim "$pending $line"]
        set pending ""
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path line $number"
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            dict lappend config $name [dict create]
            if {$name ni $arrays} {
                lappend arrays $name
            }
            set current [list array $name]
            continue
        }
        if {[regexp {^\[(\w+)\]$} $line -> name]} {
            dict set config $name [dict create]
            set current [list table $name]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
            fail "$where: not read: $line"
        }

        # an array or inline table that goes on to the next line
        regsub -all {"(?:[^"\\]|\\.)*"} $text "" bare
        regsub {#.*$} $bare "" bare
        if {[regexp -all {[\[\{]} $bare] > [regexp -all {[\]\}]} $bare]} {
            set pending $line
            continue
        }

        lassign [value $text 0 $where] item end
        set tail [string trim [string range $text $end end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            fail "$where: not read after the value: $tail"
        }
        lassign $current kind name
        if {$kind eq ""} {
            dict set config $key $item
        } elseif {$kind eq "table"} {
            dict set config $name $key $item
        } else {
            set entries [dict get $config $name]
            set last [lindex $entries end]
            dict set last $key $item
            dict set config $name [lreplace $entries end end $last]
        }
    }
    if {$pending ne ""} {
        fail "$path: an array or table is not closed at the end"
    }
    if {[dict exists $config include]} {
        lassign [read_config [dict get $config include] [linsert $seen end $path]] included more
        foreach key [dict keys $included] {
            if {$key in $more || $key in $arrays} {
                dict set config $key [concat [entries $included $key] [entries $config $key]]
            } elseif {![dict exists $config $key]} {
                dict set config $key [dict get $included $key]
            }
        }
        set arrays [lsort -unique [concat $arrays $more]]
    }
    if {[llength $seen]} {
        return [list $config $arrays]
    }
    return $config
}

proc ::datasheet::entries {config name} {
    return [expr {[dict exists $config $name] ? [dict get $config $name] : {}}]
}

# values.csv

# Parse "CORNER name=value ... [sample N][, STATISTIC of N samples]" into a dict.
proc ::datasheet::parse_where {where corners context} {
    set text $where
    set statistic ""
    if {[regexp {^(.*), (\S+) of (\d+) samples$} $text -> text statistic count]} {
        set statistic "$statistic of $count samples"
    }
    set words [split $text " "]
    set corner [lindex $words 0]
    if {$corner ni $corners} {
        fail "$context: '$corner' is no corner of the configuration ($corners)"
    }
    set changes [dict create]
    set sample ""
    for {set index 1} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {$word eq "sample" && [string is integer -strict [lindex $words $index+1]]} {
            set sample [lindex $words [incr index]]
        } elseif {[regexp {^(\w+)=(\S+)$} $word -> name value]} {
            dict set changes $name $value
        } else {
            fail "$context: '$word' not read in '$where'"
        }
    }
    return [dict create corner $corner changes $changes sample $sample statistic $statistic]
}

# Every line of every file as a dict, checked against the rows of the configuration
proc ::datasheet::read_values {paths rows corners} {
    set values {}
    set seen [dict create]
    foreach path $paths {
        set lines [split [string trimright [read_text $path] \n] \n]
        if {[string map {\r ""} [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
            fail "$path: the first line is not row,where,value,unit,netlist"
        }
        if {[llength $lines] < 2} {
            fail "$path holds no value"
        }
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set context "$path line $number"
            set line [string map {\r ""} $line]
            if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
                fail "$context: not five fields: $line"
            }
            lassign $fields row where value unit netlist
            if {![dict exists $rows $row]} {
                fail "$context: $row is no row of the configuration"
            }
            if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf +inf}} {
                fail "$context: the value '$value' of $row is not a number"
            }
            set expected [expr {[dict exists $rows $row unit] ? [dict get $rows $row unit] : ""}]
            if {$unit ne $expected} {
                fail "$context: $row is in '$unit', the configuration says '$expected'"
            }
            if {$netlist ni {schematic configured layout}} {
                fail "$context: netlist '$netlist' not read"
            }
            # one run may print several values for a case, but two files must not hold the same case
            set key [list $row $where]
            if {[dict exists $seen $key] && [dict get $seen $key] ne $path} {
                fail "$context: $row at $where is also in [dict get $seen $key]"
            }
            dict set seen $key $path
            set point [parse_where $where $corners $context]
            lappend values [dict merge $point [dict create row $row where $where value $value netlist $netlist]]
        }
    }
    return $values
}

# table

proc ::datasheet::number {value} {
    set text [format %.4g $value]
    # keep exponents short (3e-11, not 3e-011) and drop a lone plus sign
    regsub {e([-+])0*(\d)} $text {e\1\2} text
    return [string map {e+ e} $text]
}

proc ::datasheet::span {values unit} {
    set values [lsort -real -unique $values]
    if {[llength $values] == 1} {
        return "[number [lindex $values 0]] $unit"
    }
    return "[number [lindex $values 0]] to [number [lindex $values end]] $unit"
}

# a condition such as lo_ghz=4.5 as a label and its value in words (LO, 4.5 GHz)
proc ::datasheet::words {name values} {
    variable units
    set unit ""
    set label $name
    if {[regexp {^(.*)_([a-z]+)$} $name -> stem suffix] && [dict exists $units $suffix]} {
        set unit [dict get $units $suffix]
        set label [expr {[string length $stem] <= 3 ? [string toupper $stem] : $stem}]
    }
    set text [string trim [span $values $unit]]
    if {[llength [lsort -unique -real $values]] > 2} {
        append text " ([llength [lsort -unique -real $values]] cases)"
    }
    return [list $label $text]
}

# conditions in words, those of one signal joined (LO 4.8 GHz at 0 dBm)
proc ::datasheet::joined {pairs} {
    set parts {}
    set last ""
    foreach {label text} $pairs {
        if {$label eq $last} {
            lset parts end "[lindex $parts end] at $text"
        } else {
            lappend parts "$label $text"
        }
        set last $label
    }
    return $parts
}

proc ::datasheet::case_words {row case} {
    set changes [dict get $case changes]
    set names [expr {[dict exists $row at] ? [dict keys [dict get $row at]] : {}}]
    set pairs {}
    foreach name [concat $names [dict keys $changes]] {
        if {[dict exists $changes $name]} {
            lappend pairs {*}[words $name [list [dict get $changes $name]]]
            dict unset changes $name
        }
    }
    set parts [list [dict get $case corner] {*}[joined $pairs]]
    if {[dict get $case sample] ne ""} {
        lappend parts "sample [dict get $case sample]"
    }
    return [join $parts ", "]
}

# corners, conditions and samples of a row's cases, in words
proc ::datasheet::condition {row cases corners} {
    set present {}
    foreach corner $corners {
        if {$corner in [lmap case $cases {dict get $case corner}]} {
            lappend present $corner
        }
    }
    set parts [list [join $present ", "]]
    set names [expr {[dict exists $row at] ? [dict keys [dict get $row at]] : {}}]
    foreach case $cases {
        foreach name [dict keys [dict get $case changes]] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set pairs {}
    foreach name $names {
        set values [lmap case $cases {
            expr {[dict exists $case changes $name] ? [dict get $case changes $name] : [continue]}
        }]
        if {[llength $values]} {
            lappend pairs {*}[words $name $values]
        }
    }
    lappend parts {*}[joined $pairs]
    set samples [lsort -unique [lmap case $cases {expr {[dict get $case sample] eq "" ? [continue] : [dict get $case sample]}}]]
    if {[llength $samples]} {
        lappend parts "[llength $samples] mismatch samples"
    }
    return [join $parts ", "]
}

# The typical figure: the tt case, at 4.8 GHz and 0 dBm where the row has LO
# cases, or else the median of its tt cases.
proc ::datasheet::typical {cases} {
    set tt [lmap case $cases {expr {[dict get $case corner] eq "tt" ? $case : [continue]}}]
    if {![llength $tt]} {
        return ""
    }
    set nominal [lmap case $tt {
        set changes [dict get $case changes]
        expr {[dict exists $changes lo_ghz] && [dict get $changes lo_ghz] == 4.8
              && (![dict exists $changes lo_dbm] || [dict get $changes lo_dbm] == 0) ? $case : [continue]}
    }]
    if {[llength $nominal] == 1} {
        return [dict get [lindex $nominal 0] value]
    }
    set numbers [lsort -real [lmap case $tt {dict get $case value}]]
    set middle [expr {[llength $numbers] / 2}]
    if {[llength $numbers] % 2} {
        return [lindex $numbers $middle]
    }
    return [expr {([lindex $numbers $middle-1] + [lindex $numbers $middle]) / 2.0}]
}

proc ::datasheet::limit {row} {
    set low [dict exists $row min]
    set high [dict exists $row max]
    if {$low && $high} {
        set text "[number [dict get $row min]] to [number [dict get $row max]]"
    } elseif {$low} {
        set text "at least [number [dict get $row min]]"
    } elseif {$high} {
        set text "at most [number [dict get $row max]]"
    } else {
        fail "row [dict get $row name] has no min or max"
    }
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

# The case nearest its limit, as a fraction of the limit's scale
proc ::datasheet::worst {row cases} {
    set worst ""
    set least Inf
    foreach case $cases {
        set value [dict get $case value]
        foreach {key sign} {min 1 max -1} {
            if {[dict exists $row $key]} {
                set bound [dict get $row $key]
                set margin [expr {$sign * ($value - $bound) / max(abs($bound), 1e-30)}]
                if {$margin < $least} {
                    set least $margin
                    set worst [case_words $row $case]
                }
            }
        }
    }
    return $worst
}

proc ::datasheet::view {bench config netlists} {
    variable views
    if {[dict exists $views $bench]} {
        return [dict get $views $bench]
    }
    if {"configured" in $netlists && [llength $netlists] == 1} {
        fail "bench $bench ran no analog cell from a netlist; give it a view in runs/datasheet.tcl"
    }
    # every analog bench holds khor_analog, so the core is extracted wherever it has a layout
    foreach cell [entries $config cell] {
        if {[dict get $cell name] eq "khor_core" && [dict exists $cell layout] && [dict get $cell layout] ne ""} {
            return "extracted core"
        }
    }
    return "schematic"
}

proc ::datasheet::generate {options} {
    variable root
    set config [read_config [dict get $options config]]
    set corners [lmap corner [entries $config corner] {dict get $corner name}]
    if {![llength $corners]} {
        fail "[dict get $options config] has no corner"
    }
    set benches [lmap bench [entries $config bench] {dict get $bench name}]

    # rows of the configuration, or those of the benches asked for
    set rows [dict create]
    foreach row [entries $config spec] {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                fail "a row of [dict get $options config] has no $key"
            }
        }
        dict set rows [dict get $row name] $row
    }
    set wanted [dict get $options benches]
    foreach bench $wanted {
        if {$bench ni $benches} {
            fail "$bench is no bench of [dict get $options config]"
        }
    }

    set values [read_values [dict get $options values] $rows $corners]

    set lines {}
    foreach name [dict keys $rows] {
        set row [dict get $rows $name]
        set bench [lindex [split [dict get $row figure] .] 0]
        if {[llength $wanted] && $bench ni $wanted} {
            continue
        }
        set cases [lmap case $values {expr {[dict get $case row] eq $name ? $case : [continue]}}]
        if {![llength $cases]} {
            fail "row $name has no value in [join [dict get $options values] {, }]"
        }
        set numbers [lmap case $cases {dict get $case value}]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
        set typical [typical $cases]
        lappend lines [list "$name: $about" [condition $row $cases $corners] \
            [number [tcl::mathfunc::min {*}$numbers]] \
            [expr {$typical eq "" ? "" : [number $typical]}] \
            [number [tcl::mathfunc::max {*}$numbers]] \
            $unit [limit $row] [worst $row $cases] \
            [view $bench $config [lsort -unique [lmap case $cases {dict get $case netlist}]]] $bench]
    }
    if {![llength $lines]} {
        fail "no row to tabulate"
    }

    set sources [join [dict get $options values] ", "]
    set text ".. Generated by runs/datasheet.tcl (make datasheet) from $sources, do not edit.\n\n"
    append text "From ``[dict get $options run]``. Typical is tt at 4.8 GHz and 0 dBm where a row has LO cases,\n"
    append text "min and max are over every corner and case, and the worst case is the one nearest the limit.\n\n"
    append text [string trimright [::record::table {Parameter Conditions Min Typ Max Unit Limit "Worst case" View Bench} $lines] \n]\n
    return $text
}

proc ::datasheet::options {arguments} {
    set options [dict create values {} run "" config signoff/khor.toml benches {} output doc/datasheet_table.rst]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option value]
        if {$value eq ""} {
            fail "$option needs a value"
        }
        switch -- $option {
            --values { dict lappend options values {*}$value }
            --run { dict set options run $value }
            --config { dict set options config $value }
            --benches { dict set options benches [split $value ,] }
            --output { dict set options output $value }
            default { fail "unknown option $option (allowed: --values --run --config --benches --output)" }
        }
    }
    if {![llength [dict get $options values]]} {
        fail "--values names no values.csv"
    }
    if {[dict get $options run] eq ""} {
        fail "--run must give the run and its commit, for example \"signoff run signoff/khor.toml on 0998c23\""
    }
    return $options
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set options [datasheet::options $argv]
        set text [datasheet::generate $options]
        set output [dict get $options output]
        file mkdir [file dirname $output]
        set stream [open $output w]
        puts -nonewline $stream $text
        close $stream
        puts "datasheet: wrote $output"
    } message]} {
        puts stderr $message
        exit 1
    }
}
