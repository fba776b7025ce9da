# Pribal datasheet tables
#
# Writes the datasheet's table of results (doc/datasheet_results.rst) and the
# same table into the README between its two marker lines, from the values.csv
# that signoff leaves in a run's spec folder: one run on the extracted core and
# one on the schematics. Each row of signoff/pribal.limits.toml and
# signoff/pribal.toml is shown at each corner as its worst value there, which
# for a row with a lower limit is the lowest value and for an upper limit the
# highest.
#
# tclsh tools/datasheet_table.tcl EXTRACTED_SPEC SCHEMATIC_SPEC EXTRACTED_RUN SCHEMATIC_RUN
#   EXTRACTED_SPEC, SCHEMATIC_SPEC  spec folders holding values.csv
#   EXTRACTED_RUN, SCHEMATIC_RUN    words that name each run (command and date)

package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tools/datasheet_table.tcl EXTRACTED_SPEC SCHEMATIC_SPEC EXTRACTED_RUN SCHEMATIC_RUN"
    exit 2
}
lassign $argv extracted_dir schematic_dir extracted_run schematic_run
set configs [list [file join $root signoff pribal.limits.toml] [file join $root signoff pribal.toml]]
set corners {typ slow_hot slow_cold fast_cold}
# Rows of the control block, which no process corner bears on, go in a table of their own
set control_benches {control control_flow}

# Read the [[spec]] tables of a configuration: name, figure, min, max, unit, about, statistic, stretch
proc read_rows {path} {
    set channel [open $path r]
    set rows {}
    set current {}
    set section ""
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$section eq "spec" && [dict size $current]} {
                lappend rows $current
            }
            set current {}
            set section [expr {$line eq {[[spec]]} ? "spec" : "other"}]
            continue
        }
        if {$section ne "spec" || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path: cannot read the line '$line'"
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        dict set current $key $value
    }
    if {$section eq "spec" && [dict size $current]} {
        lappend rows $current
    }
    close $channel
    return $rows
}

# Read values.csv into a dict: row name -> corner -> list of values
proc read_values {dir} {
    set path [file join $dir values.csv]
    if {![file readable $path]} {
        error "no values.csv in $dir"
    }
    set channel [open $path r]
    set header [csv::split [gets $channel]]
    if {$header ne {row where value unit netlist}} {
        error "$path: unexpected header '$header'"
    }
    set values {}
    while {[gets $channel line] >= 0} {
        if {$line eq ""} {
            continue
        }
        lassign [csv::split $line] row where value
        if {![string is double -strict $value]} {
            error "$path: '$value' of $row at $where is not a number"
        }
        set corner [lindex [split $where " ,"] 0]
        dict lappend values $row $corner $value
    }
    close $channel
    return $values
}

# Worst of a list against the row's limits: the value with the least margin
proc worst {row numbers} {
    set best ""
    set best_margin ""
    foreach number $numbers {
        set margins {}
        if {[dict exists $row min]} {
            lappend margins [expr {$number - [dict get $row min]}]
        }
        if {[dict exists $row max]} {
            lappend margins [expr {[dict get $row max] - $number}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$best_margin eq "" || $margin < $best_margin} {
            set best $number
            set best_margin $margin
        }
    }
    return $best
}

proc number {value} {
    if {$value eq ""} {
        return ""
    }
    set size [expr {abs($value)}]
    if {$value == round($value) && $size < 1e6} {
        return [format %.0f $value]
    }
    if {$size >= 0.1 && $size < 1000} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    set text [join $parts ", "]
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

proc label {row} {
    set text [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
    if {[dict exists $row unit] && [dict get $row unit] ne ""} {
        append text " ([dict get $row unit])"
    }
    return $text
}

# One cell: extracted / schematic at a corner
proc cell {row corner} {
    global extracted schematic
    set name [dict get $row name]
    set shown {}
    foreach values [list $extracted $schematic] {
        if {[dict exists $values $name $corner]} {
            lappend shown [number [worst $row [dict get $values $name $corner]]]
        } else {
            lappend shown "-"
        }
    }
    if {$shown eq {- -}} {
        return ""
    }
    return [join $shown " / "]
}

# Worst extracted value of a row over every corner, or "" where it was not run
proc overall {row} {
    global extracted
    set name [dict get $row name]
    if {![dict exists $extracted $name]} {
        return ""
    }
    return [worst $row [concat {*}[dict values [dict get $extracted $name]]]]
}

# Status of a row from the extracted run alone: met, missed or not run
proc status {row} {
    set value [overall $row]
    if {$value eq ""} {
        return "not run"
    }
    if {([dict exists $row min] && $value < [dict get $row min]) || ([dict exists $row max] && $value > [dict get $row max])} {
        return "missed"
    }
    return "met"
}

set rows {}
foreach config $configs {
    lappend rows {*}[read_rows $config]
}
set extracted [read_values $extracted_dir]
set schematic [read_values $schematic_dir]

set analog {}
set digital {}
foreach row $rows {
    set bench [lindex [split [dict get $row figure] .] 0]
    if {$bench in $control_benches} {
        lappend digital $row
    } else {
        lappend analog $row
    }
}

# reStructuredText for the datasheet
set rst {}
lappend rst ".. This file is generated by tools/datasheet_table.tcl from the values.csv of two" \
    "   signoff runs; edit the generator, not this file." "" \
    "Each cell gives the worst value at that corner as extracted / schematic, where the" \
    "extracted view has the drawn core extracted with its MOS units restored beside the" \
    "other cells as schematics. Extracted: $extracted_run. Schematic: $schematic_run." \
    "A dash marks a view that the row was not run on; status is judged on the extracted run." "" \
    ".. list-table::" "   :header-rows: 1" "" "   * - Row" "     - Limit"
foreach corner $corners {
    lappend rst "     - $corner"
}
lappend rst "     - Status"
foreach row $analog {
    lappend rst "   * - [label $row]" "     - [limit_text $row]"
    foreach corner $corners {
        lappend rst "     - [cell $row $corner]"
    }
    lappend rst "     - [status $row]"
}
lappend rst "" "The control block's rows come from its RTL benches and its hardened flow, which" \
    "no process corner of the amplifier bears on (the flow times the slow and fast" \
    "standard-cell libraries itself)." "" ".. list-table::" "   :header-rows: 1" "" \
    "   * - Row" "     - Limit" "     - Value" "     - Status"
foreach row $digital {
    set value [number [overall $row]]
    lappend rst "   * - [label $row]" "     - [limit_text $row]" "     - $value" "     - [status $row]"
}
set path [file join $root doc datasheet_results.rst]
set channel [open $path w]
puts $channel [join $rst \n]
close $channel
puts "wrote $path"

# Markdown for the README, between its marker lines
set md {}
lappend md "<!-- generated by tools/datasheet_table.tcl; edit the generator, not this table -->" \
    "Extracted: $extracted_run. Schematic: $schematic_run. Each cell is extracted / schematic." "" \
    "| Row | Limit | [join $corners { | }] | Status |" "|---|---|[string repeat ---| [llength $corners]]---|"
foreach row [concat $analog $digital] {
    set cells {}
    foreach corner $corners {
        lappend cells [cell $row $corner]
    }
    if {$row in $digital} {
        set cells [list [number [overall $row]] "" "" ""]
    }
    lappend md "| [string map {| \\|} [label $row]] | [limit_text $row] | [join $cells { | }] | [status $row] |"
}
lappend md "<!-- end of the generated table -->"
set readme [file join $root README.md]
set channel [open $readme r]
set text [read $channel]
close $channel
set begin [string first "<!-- generated by tools/datasheet_table.tcl" $text]
set end [string first "<!-- end of the generated table -->" $text]
if {$begin < 0 || $end < $begin} {
    error "README.md has no marker lines for the generated table"
}
set end [expr {$end + [string length "<!-- end of the generated table -->"]}]
set text [string replace $text $begin [expr {$end - 1}] [join $md \n]]
set channel [open $readme w]
puts -nonewline $channel $text
close $channel
puts "wrote the table of $readme"
