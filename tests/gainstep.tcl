# Gain-step measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches gainstep.tcl]
set deck [file join $root tests cases gainstep_ideal.cir]
set build_dir [file join $root build tests gainstep]
set tclsh [info nameofexecutable]

source $script
set measure::echo 0
rename gainstep::progress {}
proc gainstep::progress {message} {}

set passed 0
set failed 0

proc record {name ok measured expected {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        set status pass
    } else {
        incr failed
        set status FAIL
    }
    set line [format "%-4s  %-28s measured %-12s expected %s" $status $name $measured $expected]
    if {$detail ne ""} {
        append line "  ([string range [string map [list \n " "] $detail] 0 99])"
    }
    puts $line
    flush stdout
}

proc show {value} {
    if {[string is double -strict $value]} {
        return [format %.6g $value]
    }
    return $value
}

# Compare one figure with its answer
proc near {name dir figure expected tolerance} {
    if {[catch {dict get [gainstep::figures $dir] $figure} measured]} {
        record $name 0 error [show $expected] $measured
        return
    }
    record $name [expr {abs($measured - $expected) <= $tolerance}] [show $measured] \
        "[show $expected] +- $tolerance"
}

# Expect a folder to be refused
proc refused {name dir} {
    if {[catch {gainstep::figures $dir} message]} {
        record $name 1 error error $message
    } else {
        record $name 0 figures error
    }
}

# Copy a good folder and break one file
proc variant {name source file body} {
    global build_dir
    set dir [file join $build_dir $name]
    file delete -force $dir
    file copy $source $dir
    set path [file join $dir $file]
    if {$body eq "delete"} {
        file delete $path
        return $dir
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [apply [list text $body] $text]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $dir
}

# Run the measurement as a command
proc command {args} {
    global tclsh script build_dir
    set out [file join $build_dir command.out]
    set code [catch {exec $tclsh $script {*}$args >$out 2>@1}]
    set channel [open $out r]
    set text [read $channel]
    close $channel
    list $code $text
}

# Simulate the ideal records
puts "simulating [file tail $deck]"
flush stdout
file delete -force $build_dir
file mkdir $build_dir
set here [pwd]
cd $build_dir
set status [catch {exec ngspice -b $deck >& ngspice.log}]
cd $here
set first [file join $build_dir first]
set second [file join $build_dir second]
if {$status || ![file isdirectory $first] || ![file isdirectory $second]} {
    record simulation 0 error "two record folders" "see [file join $build_dir ngspice.log]"
    puts "$passed passed, $failed failed"
    exit 1
}

# Check known answers, low-gain change slower
puts "known answers"
set ln20 [expr {log(20.0)}]
set ln240 [expr {log(240.0)}]
near first_settle_us $first settle_us [expr {3.0*$ln240}] 0.02
near first_settle_low_us $first settle_low_us [expr {3.0*$ln240}] 0.02
near first_settle_high_us $first settle_high_us [expr {1.5*$ln240}] 0.02
near first_glitch_pp_mv $first glitch_pp_mv 3.0 0.01
near first_glitch_high_pp_mv $first glitch_high_pp_mv 1.2 0.01
near first_step_db $first step_db [expr {20.0*log10(4.0)}] 0.001
near first_rise_us $first gain_low_rise_us 60.0 0.001
near first_fall_us $first gain_low_fall_us 120.0 0.001

# Check known answers, return slower with XCM last
near second_settle_us $second settle_us [expr {6.0*$ln20}] 0.02
near second_settle_low_us $second settle_low_us [expr {1.5*$ln240}] 0.02
near second_settle_high_us $second settle_high_us [expr {6.0*$ln20}] 0.02
near second_glitch_pp_mv $second glitch_pp_mv 3.0 0.01
near second_glitch_low_pp_mv $second glitch_low_pp_mv 1.2 0.01

# Check broken inputs are refused
puts "broken inputs"
refused missing_record [variant missing_record $first gainstep.dat delete]
refused missing_events [variant missing_events $first gainstep_events.txt delete]
refused missing_levels [variant missing_levels $first gainstep_levels.txt delete]
refused missing_ac_low [variant missing_ac_low $first gainstep_ac_low.dat delete]
refused garbled_record [variant garbled_record $first gainstep.dat {
    set lines [split $text \n]
    lset lines 200 [regsub {^(\s*\S+\s+)\S+} [lindex $lines 200] {\11.2.3}]
    join $lines \n
}]
refused missing_vector [variant missing_vector $first gainstep.dat {
    regsub { gate } $text { gates }
}]
refused unknown_state [variant unknown_state $first gainstep_events.txt {
    regsub {(6\.0+e-05\s+1s\s+1s\s+)1s} $text {\1Us}
}]
refused one_change [variant one_change $first gainstep_events.txt {
    regsub -line {^1\.20+e-04\s.*$} $text {}
}]
refused starts_low [variant starts_low $first gainstep_events.txt {
    regsub {(0\.0+e\+00\s+0s\s+0s\s+)0s} $text {\11s}
}]
refused levels_swapped [variant levels_swapped $first gainstep_levels.txt {
    string map {"0 0 1.0 0.30 1.2 0 1.2" "0 0 1.1 0.27 0 1.2 1.2" "1 0 1.1 0.27 0 1.2 1.2" "1 0 1.0 0.30 1.2 0 1.2"} $text
}]
refused high_level_off [variant high_level_off $first gainstep_levels.txt {
    string map {"0 0 1.0 0.30 1.2 0 1.2" "0 0 1.01 0.30 1.2 0 1.2"} $text
}]
refused pin_off_rail [variant pin_off_rail $first gainstep_levels.txt {
    string map {"1 0 1.1 0.27 0 1.2 1.2" "1 0 1.1 0.27 0 0.6 1.2"} $text
}]
refused unsettled [variant unsettled $first gainstep.dat {
    set kept {}
    foreach line [split $text \n] {
        set time [lindex $line 0]
        if {[string is double -strict $time] && $time > 125e-6} {
            break
        }
        lappend kept $line
    }
    join $kept \n
}]

# Check the command line
puts "command line"
lassign [command -dir $first] code text
set lines [split [string trim $text] \n]
set figures [lsearch -all -inline -regexp $lines {^[a-z0-9_]+ = \S+$}]
set names [lmap line [lrange $figures 0 2] {lindex $line 0}]
record command_prints [expr {$code == 0 && $names eq {step_db settle_us glitch_pp_mv}}] \
    "exit $code, $names" "exit 0, step_db settle_us glitch_pp_mv"
lassign [command -dir [file join $build_dir missing_record]] code text
set printed [regexp -line {^[a-z0-9_]+ = } $text]
record command_refuses [expr {$code != 0 && !$printed}] "exit $code" "exit 1, no figures"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
