# Pribal gain-step measurement

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval gainstep {
    variable band 5e-3
    variable z0 50.0

    # The pin must follow each gain_low event within this, the bridge edge being 0.1 ns
    variable edge_slack 2e-9

    # Share of the supply within which the pin counts as a rail
    variable rail_share 0.05

    # Judged quantities, as named in the records
    variable quantities {xcm vbp diff gate}
}

proc gainstep::progress {message} {
    puts stderr "gainstep: $message"
}

# Read event rows from an eprint listing
proc gainstep::read_events {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Find the node names
    set start [lsearch -exact [lmap line $lines {string trim $line}] "Time or Step"]
    if {$start < 0} {
        error "$path: no 'Time or Step' header"
    }
    set names {}
    set index [expr {$start + 1}]
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] eq ""} {
        incr index
    }
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] ne ""} {
        lappend names [string trim [lindex $lines $index]]
        incr index
    }
    if {![llength $names]} {
        error "$path: header names no node"
    }

    # Read the rows up to the messages
    set rows {}
    set previous -1.0
    for {} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {$line eq ""} {
            continue
        }
        if {[string first "****" $line] == 0} {
            break
        }
        set tokens [regexp -all -inline {\S+} $line]
        set where "$path line [expr {$index + 1}]"
        if {[llength $tokens] != [llength $names] + 1} {
            error "$where: [llength $tokens] fields where the header names [expr {[llength $names] + 1}]"
        }
        set time [lindex $tokens 0]
        if {![measure::number $time]} {
            error "$where: unparsable time '$time'"
        }
        if {$time < $previous} {
            error "$where: time goes back"
        }
        set previous $time
        set states [dict create]
        foreach name $names token [lrange $tokens 1 end] {
            if {![regexp {^[01Uu][srzu]$} $token]} {
                error "$where: unreadable state '$token' on $name"
            }
            dict set states $name $token
        }
        lappend rows [list [expr {double($time)}] $states]
    }
    if {![llength $rows]} {
        error "$path: no event rows"
    }
    dict create path $path names $names rows $rows
}

# List the level changes of one node as {time level}
proc gainstep::edges {events node} {
    set path [dict get $events path]
    if {$node ni [dict get $events names]} {
        error "$path: node $node not listed"
    }
    set result {}
    set level ""
    foreach row [dict get $events rows] {
        lassign $row time states
        set token [dict get $states $node]
        if {![regexp {^([01])s$} $token -> now]} {
            error [format "%s: %s is %s at %g s, not a strong 0 or 1" $path $node $token $time]
        }
        if {$level eq ""} {
            if {$now ne "0"} {
                error "$path: $node starts at $now, not in high gain"
            }
        } elseif {$now ne $level} {
            lappend result [list $time $now]
        }
        set level $now
    }
    return $result
}

# Find the extremes of a record between two times
proc gainstep::extremes {times values start stop} {
    lassign [measure::segment $times $values $start $stop] cut_times cut_values
    list [tcl::mathfunc::min {*}$cut_values] [tcl::mathfunc::max {*}$cut_values]
}

# Find when a record last leaves a band around its final value
# The record must end inside the band, so a change still moving at the next one fails.
proc gainstep::settle {times values final band what} {
    set count [llength $values]
    set last [lindex $values end]
    if {abs($last - $final) > $band} {
        error [format "%s ends %.3g mV from its final value at %g s, outside the %.3g mV band" \
            $what [expr {1000.0*($last - $final)}] [lindex $times end] [expr {1000.0*$band}]]
    }
    set index [expr {$count - 1}]
    while {$index >= 0 && abs([lindex $values $index] - $final) <= $band} {
        incr index -1
    }
    if {$index < 0} {
        return [lindex $times 0]
    }
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    expr {$t0 + ($edge - $v0)*($t1 - $t0)/($v1 - $v0)}
}

# Measure both changes and the step
proc gainstep::figures {dir} {
    variable band
    variable z0
    variable edge_slack
    variable rail_share
    variable quantities

    # Read the records
    progress "reading records in $dir"
    set record [measure::read_data [file join $dir gainstep.dat]]
    set path [dict get $record path]
    set times [measure::scale $record time]
    measure::require_increasing $times $path
    foreach name [concat $quantities pin] {
        set values($name) [measure::vector $record $name real]
    }
    set finish [lindex $times end]

    set levels [measure::read_data [file join $dir gainstep_levels.txt]]
    set states [measure::scale $levels state]
    if {$states ne {0.0 1.0}} {
        error "[dict get $levels path]: states are $states, expected 0 and 1"
    }
    foreach name [concat $quantities pin supply] {
        set final($name) [measure::vector $levels $name real]
    }

    set events [read_events [file join $dir gainstep_events.txt]]
    set changes [edges $events gain_low]

    # Check the control acted
    if {[llength $changes] != 2 || [lindex $changes 0 1] ne "1" || [lindex $changes 1 1] ne "0"} {
        error "[dict get $events path]: gain_low changes [llength $changes] times\
            ([join [lmap change $changes {format "to %s at %g s" {*}[lreverse $change]}] ", "]),\
            expected one change to low gain and one back"
    }
    set low_edge [lindex $changes 0 0]
    set high_edge [lindex $changes 1 0]
    if {$high_edge >= $finish} {
        error [format "%s: the return to high gain at %g s is not inside the record ending at %g s" \
            $path $high_edge $finish]
    }
    progress [format "gain_low rises at %.4f us and falls at %.4f us" \
        [expr {1e6*$low_edge}] [expr {1e6*$high_edge}]]

    # Check the pin follows gain_low
    lassign $final(supply) supply_high supply_low
    set supply [expr {min($supply_high, $supply_low)}]
    set rail [expr {$rail_share*$supply}]
    if {[lindex $final(pin) 0] > $rail || [lindex $final(pin) 1] < $supply - $rail} {
        error [format "%s: GAINLOW sits at %g V and %g V in the two AC runs, not at the rails" \
            [dict get $levels path] {*}$final(pin)]
    }
    set spans [list \
        [list 0 [lindex $times 0] [expr {$low_edge - $edge_slack}]] \
        [list 1 [expr {$low_edge + $edge_slack}] [expr {$high_edge - $edge_slack}]] \
        [list 0 [expr {$high_edge + $edge_slack}] $finish]]
    foreach span $spans {
        lassign $span level start stop
        lassign [extremes $times $values(pin) $start $stop] lowest highest
        if {($level && $lowest < $supply - $rail) || (!$level && $highest > $rail)} {
            error [format "%s: GAINLOW leaves its %s rail between %g s and %g s (%g V to %g V)" \
                $path [expr {$level ? "upper" : "lower"}] $start $stop $lowest $highest]
        }
    }

    # Check the run starts settled in high gain
    foreach name $quantities {
        lassign [extremes $times $values($name) [lindex $times 0] $low_edge] lowest highest
        set reference [lindex $final($name) 0]
        if {max(abs($lowest - $reference), abs($highest - $reference)) > $band} {
            error [format "%s: %s runs from %.5g V to %.5g V before the first change, not within %g V of %.5g V" \
                $path $name $lowest $highest $band $reference]
        }
    }

    # Judge each change up to the next one
    set settles {}
    set glitches {}
    foreach {label edge stop state} [list low $low_edge $high_edge 1 high $high_edge $finish 0] {
        set worst 0.0
        set slowest ""
        foreach name $quantities {
            lassign [measure::segment $times $values($name) $edge $stop] cut_times cut_values
            set target [lindex $final($name) $state]
            set what [format "%s after the change to %s gain at %g s" $name $label $edge]
            set time [expr {[settle $cut_times $cut_values $target $band $what] - $edge}]
            if {$slowest eq "" || $time > $worst} {
                set worst $time
                set slowest $name
            }
            if {$name eq "diff"} {
                set glitch [expr {[tcl::mathfunc::max {*}$cut_values] - [tcl::mathfunc::min {*}$cut_values]}]
            }
        }
        progress [format "change to %s gain settles in %.2f us (%s last), glitch %.3f mV peak-to-peak" \
            $label [expr {1e6*$worst}] $slowest [expr {1000.0*$glitch}]]
        dict set settles $label $worst
        dict set glitches $label $glitch
    }

    # Take the step from the AC runs
    progress "reading AC runs"
    set high [measure::ac_figures [file join $dir gainstep_ac_high.dat] $z0]
    set low [measure::ac_figures [file join $dir gainstep_ac_low.dat] $z0]
    set high_db [dict get $high gain_900m_db]
    set low_db [dict get $low gain_900m_db]

    list \
        step_db [expr {$high_db - $low_db}] \
        settle_us [expr {1e6*max([dict get $settles low], [dict get $settles high])}] \
        glitch_pp_mv [expr {1000.0*max([dict get $glitches low], [dict get $glitches high])}] \
        gain_high_900m_db $high_db \
        gain_low_900m_db $low_db \
        gain_low_rise_us [expr {1e6*$low_edge}] \
        gain_low_fall_us [expr {1e6*$high_edge}] \
        settle_low_us [expr {1e6*[dict get $settles low]}] \
        settle_high_us [expr {1e6*[dict get $settles high]}] \
        glitch_low_pp_mv [expr {1000.0*[dict get $glitches low]}] \
        glitch_high_pp_mv [expr {1000.0*[dict get $glitches high]}]
}

# Measure a run folder and print its figures
proc gainstep::main {arguments} {
    set dir ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    }
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-dir"} {
        set dir [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        error "usage: gainstep.tcl ?-dir DIR?"
    }
    if {$dir eq ""} {
        error "no data folder: give -dir DIR or set SIGNOFF_DIR"
    }
    if {![file isdirectory $dir]} {
        error "data folder $dir does not exist"
    }

    # Measure everything before printing anything
    set lines {}
    foreach {name value} [figures $dir] {
        if {![measure::finite $value]} {
            error "$name came out as $value"
        }
        lappend lines "$name = [format %.6g $value]"
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {gainstep::main $::argv} message]} {
        puts stderr "gainstep: $message"
        exit 1
    }
    exit 0
}
