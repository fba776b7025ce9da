# Gain-step control benches

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build control bench]
}
file mkdir $work

set rtl [file join $root rtl pribal_gain_control.sv]
set dwells {4096 16}

proc stop {message} {
    puts stderr "control: $message"
    exit 1
}

# Run a tool and keep its output, failing on a non-zero exit
proc run {log args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        puts stderr $output
        stop "[file tail [lindex $args 0]] failed ([dict get $options -errorcode]), log in $log"
    }
    return $output
}

# Compile and run one bench at one dwell
proc simulate {bench dwell} {
    global root work rtl
    set name ${bench}_$dwell
    puts "control: compile $bench with a dwell of $dwell cycles"
    run [file join $work $name.compile.log] iverilog -g2012 -o [file join $work $name.vvp] \
        -P $bench.DWELL_CYCLES=$dwell $rtl [file join $root benches $bench.sv]
    puts "control: run $bench with a dwell of $dwell cycles"
    set output [run [file join $work $name.log] vvp -n [file join $work $name.vvp]]
    foreach line [split $output \n] {
        if {[string match "*FAIL*" $line] || [string match "*gain_low is*" $line]} {
            puts "  $line"
        }
    }
    return $output
}

# Main bench against its reference model
set failures 0
foreach dwell $dwells {
    set output [simulate control_tb $dwell]
    set pattern {control_tb: dwell (\d+), (\d+) checks, (\d+) changes, (\d+) failures}
    set found [regexp -all -inline -line $pattern $output]
    if {[llength $found] != 5 || [lindex $found 1] != $dwell} {
        stop "no single summary line from control_tb with a dwell of $dwell"
    }
    lassign $found -> -> checks changes count
    if {$checks < 100 || $changes < 10} {
        stop "control_tb with a dwell of $dwell made only $checks checks and $changes changes"
    }
    puts "control: control_tb, dwell $dwell: $checks checks, $changes changes, $count failed"
    incr failures $count
}

# Reset test
set unknowns 0
foreach dwell $dwells {
    set output [simulate control_reset_tb $dwell]
    set pattern {control_reset_tb: dwell (\d+), (\d+) samples, (\d+) unknowns}
    set found [regexp -all -inline -line $pattern $output]
    if {[llength $found] != 4 || [lindex $found 1] != $dwell} {
        stop "no single summary line from control_reset_tb with a dwell of $dwell"
    }
    lassign $found -> -> samples count
    if {$samples < 2 * $dwell} {
        stop "control_reset_tb with a dwell of $dwell took only $samples samples"
    }
    puts "control: control_reset_tb, dwell $dwell: $samples samples, $count unknown"
    incr unknowns $count
}

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
