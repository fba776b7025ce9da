# Pribal measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set measure_script [file join $root benches measure.tcl]
set cases_dir [file join $root tests cases]
set build_dir [file join $root build tests]
set tclsh [info nameofexecutable]

source $measure_script
set measure::echo 0

# Read the known misses
set known_misses {}
set misses_path [file join $root tests known_misses]
if {[file isfile $misses_path]} {
    set channel [open $misses_path r]
    foreach line [split [read $channel] \n] {
        set name [string trim [lindex [split $line #] 0]]
        if {$name ne ""} {
            lappend known_misses $name
        }
    }
    close $channel
}

set passed 0
set failed 0
set unlisted 0
set case_names {}

# Report one case

proc show {value} {
    if {[string is double -strict $value]} {
        return [format %.6g $value]
    }
    return $value
}

proc record {name ok measured expected tolerance {detail ""}} {
    global passed failed unlisted known_misses case_names
    if {$name in $case_names} {
        error "case $name defined twice"
    }
    lappend case_names $name
    if {$ok} {
        incr passed
        set status pass
    } elseif {$name in $known_misses} {
        incr failed
        set status miss
    } else {
        incr failed
        incr unlisted
        set status FAIL
    }
    set line [format "%-4s  %-36s measured %-12s expected %-12s tolerance %s" \
        $status $name [show $measured] [show $expected] [show $tolerance]]
    if {$detail ne ""} {
        append line "  ($detail)"
    }
    puts $line
    flush stdout
}

proc brief {message} {
    set message [string map [list \n " " $::build_dir/ ""] $message]
    if {[string length $message] > 90} {
        set message "[string range $message 0 86]..."
    }
    return $message
}

# Compare a case with its answer

proc near {name tolerance expected body} {
    if {[catch {uplevel #0 [list expr $expected]} expected]} {
        record $name 0 - error $tolerance [brief $expected]
        return
    }
    if {[catch {uplevel #0 $body} measured]} {
        record $name 0 error $expected $tolerance [brief $measured]
        return
    }
    record $name [expr {abs($measured - $expected) <= $tolerance}] $measured $expected $tolerance
}

proc below {name limit body} {
    if {[catch {uplevel #0 $body} measured]} {
        record $name 0 error "< $limit" - [brief $measured]
        return
    }
    record $name [expr {$measured < $limit}] $measured "< $limit" -
}

proc fails {name body} {
    if {[catch {uplevel #0 $body} message]} {
        record $name 1 error error - [brief $message]
    } else {
        record $name 0 [show $message] error -
    }
}

# Expect an error whose message matches a pattern
proc fails_with {name pattern body} {
    if {[catch {uplevel #0 $body} message]} {
        record $name [string match $pattern $message] error "error $pattern" - [brief $message]
    } else {
        record $name 0 [show $message] "error $pattern" -
    }
}

# Run each deck once in its own folder

array set simulated {}

proc simulate {deck {kit 0}} {
    global cases_dir build_dir simulated env
    set dir [file join $build_dir $deck]
    if {[info exists simulated($deck)]} {
        if {$simulated($deck) ne ""} {
            error $simulated($deck)
        }
        return $dir
    }
    file delete -force $dir
    file mkdir $dir

    # Load the kit models from the run folder
    if {$kit} {
        if {![info exists env(PDK_ROOT)]} {
            set simulated($deck) "PDK_ROOT is not set"
            error $simulated($deck)
        }
        file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
        set env(PDK) ihp-sg13g2
    }

    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b [file join $cases_dir $deck.cir] >& ngspice.log} message]
    cd $here
    if {$status} {
        set simulated($deck) "ngspice failed on $deck.cir, see [file join $dir ngspice.log]"
        error $simulated($deck)
    }
    set simulated($deck) ""
    return $dir
}

# Copy a data case into its own folder under the name measure.tcl reads
proc data_case {case target} {
    global cases_dir build_dir
    set dir [file join $build_dir $case]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $cases_dir $case.txt] [file join $dir $target]
    return $dir
}

# Copy a noise budget case, listed at 900 MHz in DECK.txt and at 1.4 GHz in DECK_1g4.txt,
# into one folder under the names that the noise bench prints
proc budget_case {deck} {
    global cases_dir build_dir
    set dir [file join $build_dir $deck]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $cases_dir $deck.txt] [file join $dir contributions_900m.txt]
    file copy [file join $cases_dir ${deck}_1g4.txt] [file join $dir contributions_1g4.txt]
    return $dir
}

# Measure each kind once per folder

array set measured {}

proc figures {kind deck args} {
    global measured
    set key [list $kind $deck {*}$args]
    if {![info exists measured($key)]} {
        if {$kind eq "budget"} {
            set dir [budget_case $deck]
        } else {
            set dir [simulate $deck]
        }
        set measured($key) [measure::$kind $dir {*}$args]
    }
    return $measured($key)
}

proc figure {kind deck name args} {
    dict get [figures $kind $deck {*}$args] $name
}

# Run measure.tcl as a command

proc cli {args} {
    global tclsh measure_script build_dir
    file mkdir $build_dir
    set out [file join $build_dir cli.out]
    set err [file join $build_dir cli.err]
    set code 0
    if {[catch {exec $tclsh $measure_script {*}$args >$out 2>$err} message options]} {
        set code -1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        }
    }
    set channel [open $out r]
    set stdout [read $channel]
    close $channel
    set channel [open $err r]
    set stderr [read $channel]
    close $channel
    dict create code $code stdout $stdout stderr $stderr
}

# Expect a failure with nothing on stdout
proc cli_fails {name arguments} {
    if {[catch {uplevel #0 [list subst $arguments]} arguments]} {
        record $name 0 error "exit 1" - [brief $arguments]
        return
    }
    set result [cli {*}$arguments]
    set lines [llength [regexp -all -inline -line {^.*\S.*$} [dict get $result stdout]]]
    set ok [expr {[dict get $result code] != 0 && $lines == 0}]
    record $name $ok "exit [dict get $result code]" "exit 1" - \
        [brief "[string trim [dict get $result stderr]][expr {$lines ? ", $lines lines on stdout" : ""}]"]
}

# Expect the library figures, printed as name = number
proc cli_prints {name expected arguments} {
    if {[catch {
        set expected [uplevel #0 $expected]
        set arguments [uplevel #0 [list subst $arguments]]
    } message]} {
        record $name 0 error figures - [brief $message]
        return
    }
    set result [cli {*}$arguments]
    set lines [split [string trimright [dict get $result stdout] \n] \n]
    set good 0
    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit [dict get $result code]: [string trim [dict get $result stderr]]"
    }
    foreach line $lines {figure value} $expected {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> printed number] || ![measure::number $number]} {
            lappend problems "bad line '$line'"
        } elseif {$printed ne $figure} {
            lappend problems "$printed where $figure expected"
        } elseif {abs($number - $value) > 1e-5*max(abs($value), 1e-3)} {
            lappend problems "$figure = $number, library gives $value"
        } else {
            incr good
        }
    }
    set count [expr {[llength $expected]/2}]
    record $name [expr {$good == $count && ![llength $problems]}] \
        "$good lines" "$count lines" 1e-5 [brief [join $problems "; "]]
}

# Break copies of good data

proc variant {name deck} {
    global build_dir
    set source [simulate $deck]
    set dir [file join $build_dir $name]
    file delete -force $dir
    file mkdir $dir
    foreach path [glob -nocomplain -directory $source *] {
        if {[file tail $path] ni {ngspice.log .spiceinit}} {
            file copy $path $dir
        }
    }
    return $dir
}

proc read_rows {path} {
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne ""} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $channel
    return $rows
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel " [join $row {  }]"
    }
    close $channel
}

proc rename_vector {path old new} {
    set rows [read_rows $path]
    set header [lmap name [lindex $rows 0] {expr {$name eq $old ? $new : $name}}]
    write_rows $path [lreplace $rows 0 0 $header]
}

proc drop_vector {path name} {
    set rows [read_rows $path]
    set keep [lsearch -all -not -exact [lindex $rows 0] $name]
    write_rows $path [lmap row $rows {lmap i $keep {lindex $row $i}}]
}

# Replace one digit of the third data row with a letter
proc garble {path} {
    set rows [read_rows $path]
    set token [lindex $rows 3 1]
    lset rows 3 1 [string replace $token 3 3 O]
    write_rows $path $rows
}

proc drop_column {path column} {
    write_rows $path [lmap row [read_rows $path] {lreplace $row $column $column}]
}

proc drop_row {path row} {
    write_rows $path [lreplace [read_rows $path] $row $row]
}

proc zero_vector {path name} {
    set rows [read_rows $path]
    set column [lsearch -exact [lindex $rows 0] $name]
    set zeroed [list [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        lappend zeroed [lreplace $row $column $column 0]
    }
    write_rows $path $zeroed
}

proc fill_vector {path name value} {
    set rows [read_rows $path]
    set column [lsearch -exact [lindex $rows 0] $name]
    set filled [list [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        lappend filled [lreplace $row $column $column $value]
    }
    write_rows $path $filled
}

# Turn a complex vector by an angle in the rows whose scale value x meets a condition
proc turn_vector {path name degrees condition} {
    set rows [read_rows $path]
    set column [lsearch -exact [lindex $rows 0] $name]
    set cosine [expr {cos($degrees*$::pi/180.0)}]
    set sine [expr {sin($degrees*$::pi/180.0)}]
    set turned [list [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        set x [lindex $row 0]
        if $condition {
            set re [lindex $row $column]
            set im [lindex $row $column+1]
            lset row $column [expr {$re*$cosine - $im*$sine}]
            lset row $column+1 [expr {$re*$sine + $im*$cosine}]
        }
        lappend turned $row
    }
    write_rows $path $turned
}

proc drop_last_field {path} {
    set rows [read_rows $path]
    lset rows end [lrange [lindex $rows end] 0 end-1]
    write_rows $path $rows
}

proc keep_rows {path condition} {
    set rows [read_rows $path]
    set kept [list [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        set x [lindex $row 0]
        if $condition {
            lappend kept $row
        }
    }
    write_rows $path $kept
}

# Replace one field of the data row nearest a scale value
proc replace_near {path x column value} {
    set rows [read_rows $path]
    set best 1
    for {set row 1} {$row < [llength $rows]} {incr row} {
        if {abs([lindex $rows $row 0] - $x) < abs([lindex $rows $best 0] - $x)} {
            set best $row
        }
    }
    lset rows $best $column $value
    write_rows $path $rows
}

proc replace_field {path row column value} {
    set rows [read_rows $path]
    lset rows $row $column $value
    write_rows $path $rows
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Labels of a compression run, as power and record, sorted by power
proc index_entries {dir} {
    lsort -real -index 0 [lmap row [read_rows [file join $dir labels.txt]] {lreverse $row}]
}

proc write_index {dir entries} {
    write_text [file join $dir compression.idx] [join [lmap entry $entries {lindex $entry 1}] \n]\n
}

# Measured and labelled powers, worst difference
proc power_error {deck} {
    set dir [simulate $deck]
    set labels {}
    foreach entry [index_entries $dir] {
        dict set labels [file join $dir [lindex $entry 1]] [lindex $entry 0]
    }
    set worst 0.0
    foreach level [measure::compression_sweep $dir 900e6 50.0 0.05] {
        lassign $level power gain common record
        set worst [expr {max($worst, abs($power - [dict get $labels $record]))}]
    }
    return $worst
}

# Name = value lines of a printed noise plot
proc read_print {path} {
    set channel [open $path r]
    set lines [lsearch -all -inline -not -exact [split [read $channel] \n] ""]
    close $channel
    return $lines
}

proc write_print {path lines} {
    write_text $path [join $lines \n]\n
}

proc edit_print {path script} {
    set lines {}
    foreach line [read_print $path] {
        regexp {^(.*\S)\s+=\s+(\S+)$} $line -> name value
        set keep 1
        eval $script
        if {$keep} {
            lappend lines "$name = $value"
        }
    }
    write_print $path $lines
}

# Zero one part of a device and give the device the total of the rest
proc zero_part {path device part} {
    set sum 0.0
    set parsed {}
    foreach line [read_print $path] {
        regexp {^(.*\S)\s+=\s+(\S+)$} $line -> name value
        if {$name eq "${device}_$part"} {
            set value 0.0
        }
        if {[string range $name 0 [string length $device]] eq "${device}_"} {
            set sum [expr {$sum + $value*$value}]
        }
        lappend parsed [list $name $value]
    }
    set lines {}
    foreach pair $parsed {
        lassign $pair name value
        if {$name eq $device} {
            set value [expr {sqrt($sum)}]
        }
        lappend lines "$name = $value"
    }
    write_print $path $lines
}

# Edit a copy of the budget case: path names its 900 MHz list, path_1g4 its 1.4 GHz list
proc budget_variant {name edits} {
    set dir [file join $::build_dir $name]
    file delete -force $dir
    file mkdir $dir
    foreach file [glob -directory [budget_case budget_terms] *] {
        file copy $file $dir
    }
    set path [file join $dir contributions_900m.txt]
    set path_1g4 [file join $dir contributions_1g4.txt]
    eval $edits
    return $dir
}

# Work out the answers

set pi [expr {acos(-1.0)}]
set k_boltzmann 1.380649e-23

proc db20 {x} {
    expr {20.0*log10($x)}
}

# Divide and measure {re im} pairs apart from the code under test
proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$norm}] [expr {($ai*$br - $ar*$bi)/$norm}]
}

proc magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Differential gain 10 behind a 1k 0.2p lowpass or highpass
proc lowpass_db {f} {
    set x [expr {$f*2.0*$::pi*1e3*0.2e-12}]
    expr {20.0 - 10.0*log10(1.0 + $x*$x)}
}

proc highpass_db {f} {
    set x [expr {$f*2.0*$::pi*1e3*0.2e-12}]
    expr {20.0 + 10.0*log10($x*$x/(1.0 + $x*$x))}
}

# Phase of the 30 ps allpass, and gain of 4 times it against -2
proc allpass_degrees {f} {
    expr {2.0*atan(2.0*$::pi*$f*30e-12)*180.0/$::pi}
}

proc allpass_gain_db {f} {
    set theta [expr {[allpass_degrees $f]*$::pi/180.0}]
    expr {10.0*log10(20.0 + 16.0*cos($theta))}
}

# Available power to peak input swing across the matched 50 ohm
proc swing_squared {dbm} {
    expr {2.0*50.0*1e-3*pow(10.0, $dbm/10.0)}
}

proc watts {dbm} {
    expr {1e-3*pow(10.0, $dbm/10.0)}
}

# Power where the cubic gain a1 - 3/4 a3 X^2 falls 1 dB below its value at reference
proc cubic_p1db {a1 a3 reference} {
    set start [expr {$a1 - 0.75*$a3*[swing_squared $reference]}]
    set squared [expr {($a1 - pow(10.0, -0.05)*$start)/(0.75*$a3)}]
    expr {10.0*log10($squared/(2.0*50.0*1e-3))}
}

# Gain of a1 x + b3 x^3 - b5 x^5 at the fundamental, relative to a1
proc quintic_gain {dbm} {
    set squared [swing_squared $dbm]
    expr {1.0 + 0.75*1000.0/10.0*$squared - 0.625*3.8e5/10.0*$squared*$squared}
}

proc quintic_expansion {powers} {
    set reference [quintic_gain [tcl::mathfunc::min {*}$powers]]
    set most 0.0
    foreach power $powers {
        set most [expr {max($most, [db20 [expr {[quintic_gain $power]/$reference}]])}]
    }
    return $most
}

proc quintic_p1db {powers} {
    set target [expr {[quintic_gain [tcl::mathfunc::min {*}$powers]]*pow(10.0, -0.05)}]
    set low -18.0
    set high 0.0
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {0.5*($low + $high)}]
        if {[quintic_gain $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc index_powers {deck} {
    lmap entry [index_entries [simulate $deck]] {lindex $entry 0}
}

# Return ratio of a transconductor into a 1 kohm tank of Q 1 tuned to peak
proc tank_loop {f gain peak} {
    set x [expr {$f/$peak - $peak/$f}]
    divide [list [expr {$gain*1e-3}] 0.0] [list 1e-3 [expr {1e-3*$x}]]
}

# Largest peak-to-peak over windows with an edge on a sample, by brute force
proc brute_swing {times values span} {
    set best 0.0
    set count [llength $times]
    set first [lindex $times 0]
    set last [lindex $times end]
    foreach anchor $times {
        foreach edges [list [list $anchor [expr {$anchor + $span}]] [list [expr {$anchor - $span}] $anchor]] {
            lassign $edges low high
            if {$low < $first || $high > $last} {
                continue
            }
            set inside [list [measure::interpolate $times $values $low] [measure::interpolate $times $values $high]]
            foreach t $times value $values {
                if {$t >= $low && $t <= $high} {
                    lappend inside $value
                }
            }
            set best [expr {max($best, [tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside])}]
        }
    }
    return $best
}

# A random walk on an uneven grid, seeded
proc random_walk {count seed} {
    expr {srand($seed)}
    set times {}
    set values {}
    set t 0.0
    set value 0.0
    for {set i 0} {$i < $count} {incr i} {
        lappend times $t
        lappend values $value
        set t [expr {$t + 1e-9*(0.2 + rand())}]
        set value [expr {$value + rand() - 0.5}]
    }
    list $times $values
}

proc window_swing_error {count seed span} {
    lassign [random_walk $count $seed] times values
    set start [lindex $times 7]
    set tail [measure::tail $times $values $start]
    set expected [brute_swing {*}$tail $span]
    expr {abs([measure::window_swing $times $values $start $span walk] - $expected)}
}

# Real part of a parallel R C and of a series R with a parallel R L
proc shunt_rc_resistance {f} {
    set x [expr {2.0*$::pi*$f*100.0*1e-12}]
    expr {100.0/(1.0 + $x*$x)}
}

proc series_rl_resistance {f} {
    set x [expr {2.0*$::pi*$f*10e-9}]
    expr {20.0 + 80.0*$x*$x/(6400.0 + $x*$x)}
}

proc core_lowpass_db {f} {
    expr {[db20 6.0] + [lowpass_db $f] - 20.0}
}

proc core_highpass_db {f} {
    expr {[db20 6.0] + [highpass_db $f] - 20.0}
}

# Return ratio of one transconductor into 100 || 1p and 300 || 2p
proc single_loop {f sign} {
    set omega [expr {2.0*$::pi*$f}]
    divide [list [expr {$sign*10e-3}] 0.0] [list [expr {1.0/100 + 1.0/300}] [expr {$omega*3e-12}]]
}

# Return ratio A/((1 + s/p1)(1 + s/p2)...)
proc poles_loop {f gain poles} {
    set ratio [list $gain 0.0]
    foreach pole $poles {
        set ratio [divide $ratio [list 1.0 [expr {$f/$pole}]]]
    }
    return $ratio
}

# |T| at 900 MHz, linear between the points 10^(4 + k/50) of a dec 50 sweep from 10 kHz
proc dec_grid_900m {gain poles} {
    set below [expr {pow(10.0, 4.0 + 247/50.0)}]
    set above [expr {pow(10.0, 4.0 + 248/50.0)}]
    set low [magnitude [poles_loop $below $gain $poles]]
    set high [magnitude [poles_loop $above $gain $poles]]
    expr {$low + ($high - $low)*(9e8 - $below)/($above - $below)}
}

# Phase margin and unity frequency of A/((1 + s/p1)...), by bisection
proc poles_margin {gain poles sign} {
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low*$high)}]
        if {[magnitude [poles_loop $f $gain $poles]] > 1.0} {
            set low $f
        } else {
            set high $f
        }
    }
    set phase [expr {$sign > 0 ? 0.0 : -180.0}]
    foreach pole $poles {
        set phase [expr {$phase - atan($f/$pole)*180.0/$::pi}]
    }
    list [expr {180.0 + $phase}] [expr {$f/1e6}]
}

# Worst relative error of the measured return ratio against the analytic one
proc ratio_error {deck analytic} {
    lassign [measure::loop_ratio [simulate $deck]] freqs ratios
    set worst 0.0
    foreach f $freqs ratio $ratios {
        set expected [{*}$analytic $f]
        lassign $ratio re im
        lassign $expected expected_re expected_im
        set difference [list [expr {$re - $expected_re}] [expr {$im - $expected_im}]]
        set error [expr {[magnitude $difference]/[magnitude $expected]}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# Real part of the return ratio at the lowest frequency
proc low_ratio {deck} {
    lassign [measure::loop_ratio [simulate $deck]] freqs ratios
    lindex $ratios 0 0
}

# Corner of a high-pass C into R, in MHz
proc highpass_corner_mhz {r c} {
    expr {1e-6/(2.0*$::pi*$r*$c)}
}

# Output noise of the rppd over 4kTR, worst point of the sweep
proc rppd_ratio {} {
    set dir [simulate rppd_noise 1]
    set sweep [measure::read_data [file join $dir dc.dat]]
    set currents [dict get $sweep scale]
    set volts [measure::vector $sweep va real]
    set resistance [expr {([lindex $volts 1] - [lindex $volts 0])/([lindex $currents 1] - [lindex $currents 0])}]
    set thermal [expr {4.0*$::k_boltzmann*(85.0 + 273.15)*$resistance}]
    set noise [measure::read_data [file join $dir noise.dat]]
    set worst 1.0
    foreach density [measure::vector $noise onoise_spectrum real] {
        set ratio [expr {$density*$density/$thermal}]
        if {abs($ratio - 1.0) > abs($worst - 1.0)} {
            set worst $ratio
        }
    }
    return $worst
}

# Real part of S11 at the lowest frequency
proc s11_real {deck} {
    lassign [measure::s11_curve [simulate $deck]] freqs reflections
    lindex $reflections 0 0
}

file mkdir $build_dir
puts "measurement tests, runs in $build_dir"

# Noise figure

foreach deck {nf_term_25c nf_term_85c} {
    near $deck.nf_max_db 0.002 {10.0*log10(2.0)} [list figure noise $deck nf_max_db]
    near $deck.nf_900m_db 0.002 {10.0*log10(2.0)} [list figure noise $deck nf_900m_db]
}
foreach deck {nf_pad_25c nf_pad_85c} {
    near $deck.nf_max_db 0.002 {10.0*log10(4.0)} [list figure noise $deck nf_max_db]
    near $deck.nf_900m_db 0.002 {10.0*log10(4.0)} [list figure noise $deck nf_900m_db]
}
near nf_term_25c.rs_100 0.002 {10.0*log10(1.5)} {figure noise nf_term_25c nf_max_db -rs 100}
near rppd_noise.thermal 0.01 1.0 {rppd_ratio}

# Noise budget on a printed noise plot with known shares, F - 1 = 1.53 at 900 MHz
# xm2 comes as two bus units and xm7 as two suffixed units, xr4 and xr5 are
# absent, and xm2 leaves 0.003 in parts of no xm2 row to other.
# The 1.4 GHz list is the same circuit with each device's power scaled by its term's
# ratio of shares (loads, sink, CG and followers), F - 1 = 1.76 there.
foreach {term share share_1g4} {
    load_m3 0.40 0.42  load_m4 0.20 0.22  cs_channel 0.18 0.18  cs_gate 0.05 0.05
    cs_substrate 0.08 0.08  sink 0.37 0.30  cg_residue 0.08 0.12  cascode 0.04 0.04
    followers 0.08 0.30  other 0.05 0.05
} {
    near budget_terms.${term}_900m 1e-5 $share "figure budget budget_terms excess_${term}_900m"
    near budget_terms.${term}_1g4 1e-5 $share_1g4 "figure budget budget_terms excess_${term}_1g4"
}
near budget_terms.figure_count 0 20 {llength [dict keys [figures budget budget_terms]]}
near budget_no_xr3.load_m3 1e-5 0.30 {
    dict get [measure::budget [budget_variant budget_no_xr3 {
        edit_print $path {set name [string map {xcore.xr3 xcore.xq3} $name]}
    }]] excess_load_m3_900m
}
near budget_no_xr3.other 1e-5 0.15 {dict get [measure::budget [file join $build_dir budget_no_xr3]] excess_other_900m}
near budget_no_xr3.load_m3_1g4 1e-5 0.42 {dict get [measure::budget [file join $build_dir budget_no_xr3]] excess_load_m3_1g4}
near budget_upper_case.load_m4 1e-5 0.20 {
    dict get [measure::budget [budget_variant budget_upper_case {
        edit_print $path {set name [string map {xcore.xm4 XCORE.XM4} $name]}
    }]] excess_load_m4_900m
}
near budget_output_high.sink 1e-5 {0.37/1.003**2} {
    dict get [measure::budget [budget_variant budget_output_high {
        edit_print $path {if {$name eq "onoise_spectrum"} {set value [expr {$value*1.003}]}}
    }]] excess_sink_900m
}
near budget_output_high_1g4.sink 1e-5 {0.30/1.003**2} {
    dict get [measure::budget [budget_variant budget_output_high_1g4 {
        edit_print $path_1g4 {if {$name eq "onoise_spectrum"} {set value [expr {$value*1.003}]}}
    }]] excess_sink_1g4
}
near budget_output_high_1g4.sink_900m 1e-5 0.37 {
    dict get [measure::budget [file join $build_dir budget_output_high_1g4]] excess_sink_900m
}

# The two lists swapped: each is refused by its frequency
fails_with budget_swapped.frequency "*listed at 1.4e+09 Hz, expected 9e+08 Hz*" {
    measure::budget [budget_variant budget_swapped {
        file rename $path $path.900m
        file rename $path_1g4 $path
        file rename $path.900m $path_1g4
    }]
}

# A core device under Magic's name would put its noise under other
fails_with budget_magic_name.refused "*xcore.x92.nr1*Magic's instance name*" {
    measure::budget [budget_variant budget_magic_name {
        edit_print $path {set name [string map {xcore.xr3 xcore.x92} $name]}
    }]
}
fails_with budget_magic_name_1g4.refused "*contributions_1g4.txt*xcore.x13*Magic's instance name*" {
    measure::budget [budget_variant budget_magic_name_1g4 {
        edit_print $path_1g4 {set name [string map {xcore.xr6 xcore.x13} $name]}
    }]
}
fails_with budget_output_higher.sum "*terms add up to*" {
    measure::budget [budget_variant budget_output_higher {
        edit_print $path {if {$name eq "onoise_spectrum"} {set value [expr {$value*1.007}]}}
    }]
}
fails_with budget_no_rgate.rfmode "*xm7_2*no rgate noise*rfmode*" {
    measure::budget [budget_variant budget_no_rgate {
        zero_part $path onoise_n.xdut.xcore.xm7_2.nsg13_lv_nmos rgate
    }]
}
fails_with budget_no_rbulk.rfmode "*xm1.*no rbulk noise*rfmode*" {
    measure::budget [budget_variant budget_no_rbulk {
        zero_part $path onoise_n.xdut.xcore.xm1.nsg13_lv_nmos rbulk
    }]
}
fails_with budget_no_xm6.pattern "*no device matches xcore.xm6*" {
    measure::budget [budget_variant budget_no_xm6 {
        edit_print $path {set name [string map {xcore.xm6 xcore.xq6} $name]}
    }]
}
fails_with budget_no_followers.pattern "*no device matches xfollower.*" {
    measure::budget [budget_variant budget_no_followers {
        edit_print $path {set name [string map {xfollower. xfollow.} $name]}
    }]
}
fails_with budget_part_changed.parts "*parts of*add up*" {
    measure::budget [budget_variant budget_part_changed {
        edit_print $path {if {$name eq "onoise_n.xdut.xcore.xm6.nsg13_lv_nmos_idid"} {set value [expr {$value*1.01}]}}
    }]
}

# Gain, match, balance

near ac_ideal.gain_min_db 1e-4 {[db20 6.0]} {figure ac ac_ideal gain_min_db}
near ac_ideal.gain_900m_db 1e-4 {[db20 6.0]} {figure ac ac_ideal gain_900m_db}
near ac_ideal.s11_max_db 1e-4 {[db20 [expr {1.0/3.0}]]} {figure ac ac_ideal s11_max_db}
near ac_ideal.s11_real 1e-6 {1.0/3.0} {s11_real ac_ideal}
near ac_ideal.imbalance_max_db 1e-4 {[db20 2.0]} {figure ac ac_ideal imbalance_max_db}
near ac_ideal.phase_error_max_deg 1e-6 0.0 {figure ac ac_ideal phase_error_max_deg}
below ac_ideal.z0_100 -100.0 {figure ac ac_ideal s11_max_db -z0 100}
near ac_swap.gain_min_db 1e-4 {[db20 6.0]} {figure ac ac_swap gain_min_db}
near ac_swap.s11_max_db 1e-4 {[db20 [expr {1.0/3.0}]]} {figure ac ac_swap s11_max_db}
near ac_swap.s11_real 1e-6 {-1.0/3.0} {s11_real ac_swap}
near ac_swap.z0_100 1e-4 {[db20 0.6]} {figure ac ac_swap s11_max_db -z0 100}
near ac_swap.imbalance_max_db 1e-4 {[db20 2.0]} {figure ac ac_swap imbalance_max_db}
below ac_matched.s11_max_db -40.0 {figure ac ac_matched s11_max_db}
near ac_ideal.core_gain_400m_db 1e-4 {[db20 4.5]} {figure ac ac_ideal core_gain_400m_db}
near ac_ideal.core_gain_1g4_db 1e-4 {[db20 4.5]} {figure ac ac_ideal core_gain_1g4_db}
near ac_ideal.rin_min_ohm 1e-4 100.0 {figure ac ac_ideal rin_min_ohm}
near ac_ideal.rin_max_ohm 1e-4 100.0 {figure ac ac_ideal rin_max_ohm}
near ac_swap.rin_min_ohm 1e-4 25.0 {figure ac ac_swap rin_min_ohm}
near ac_matched.rin_max_ohm 1e-4 50.0 {figure ac ac_matched rin_max_ohm}

# Gain step from two states

near ac_step.step_db 1e-4 {[db20 4.0]} {figure step ac_step step_db}
near ac_step.low_gain_900m_db 1e-4 {[db20 1.5]} {figure ac ac_step gain_900m_db}
near ac_step.low_imbalance_max_db 1e-4 {[db20 2.0]} {figure ac ac_step imbalance_max_db}
near ac_step.swapped {1e-4} {-[db20 4.0]} {
    set dir [variant ac_step_swapped ac_step]
    file rename $dir/ac.dat $dir/low.dat
    file rename $dir/ac_high.dat $dir/ac.dat
    file rename $dir/low.dat $dir/ac_high.dat
    dict get [measure::step $dir] step_db
}
cli_fails step.missing_high {step -dir [set dir [variant ac_step_no_high ac_step]; file delete $dir/ac_high.dat; set dir]}
cli_fails step.missing_low {step -dir [set dir [variant ac_step_no_low ac_step]; file delete $dir/ac.dat; set dir]}
cli_fails step.garbled_number {step -dir [set dir [variant ac_step_garbled ac_step]; garble $dir/ac_high.dat; set dir]}
cli_fails step.missing_vector {step -dir [set dir [variant ac_step_no_vector ac_step]; drop_vector $dir/ac_high.dat outn; set dir]}

# Worst of band

near lowpass_on.gain_min_db 1e-3 {[lowpass_db 1.4e9]} {figure ac lowpass_on gain_min_db}
near lowpass_off.gain_min_db 1e-3 {0.5*([lowpass_db 1.3e9] + [lowpass_db 1.5e9])} {figure ac lowpass_off gain_min_db}
near lowpass_on.gain_900m_db 1e-3 {[lowpass_db 0.9e9]} {figure ac lowpass_on gain_900m_db}
near lowpass_off.gain_900m_db 1e-3 {[lowpass_db 0.9e9]} {figure ac lowpass_off gain_900m_db}
near highpass_on.gain_min_db 1e-3 {[highpass_db 0.4e9]} {figure ac highpass_on gain_min_db}
near highpass_off.gain_min_db 1e-3 {0.5*([highpass_db 0.3e9] + [highpass_db 0.5e9])} {figure ac highpass_off gain_min_db}
near phase_lag.phase_error_max_deg 1e-3 {[allpass_degrees 1.4e9]} {figure ac phase_lag phase_error_max_deg}
near phase_lag.gain_min_db 1e-3 {[allpass_gain_db 1.4e9]} {figure ac phase_lag gain_min_db}
near phase_lag.imbalance_max_db 1e-4 {[db20 2.0]} {figure ac phase_lag imbalance_max_db}
near phase_lead.phase_error_max_deg 1e-3 {0.5*([allpass_degrees 1.3e9] + [allpass_degrees 1.5e9])} {figure ac phase_lead phase_error_max_deg}
near phase_lead.gain_min_db 1e-3 {0.5*([allpass_gain_db 1.3e9] + [allpass_gain_db 1.5e9])} {figure ac phase_lead gain_min_db}

# Core gain at the band edges, input resistance falling and rising across the band
near lowpass_on.core_gain_400m_db 1e-3 {[core_lowpass_db 0.4e9]} {figure ac lowpass_on core_gain_400m_db}
near lowpass_on.core_gain_1g4_db 1e-3 {[core_lowpass_db 1.4e9]} {figure ac lowpass_on core_gain_1g4_db}
near lowpass_off.core_gain_400m_db 1e-3 {0.5*([core_lowpass_db 0.3e9] + [core_lowpass_db 0.5e9])} {figure ac lowpass_off core_gain_400m_db}
near lowpass_off.core_gain_1g4_db 1e-3 {0.5*([core_lowpass_db 1.3e9] + [core_lowpass_db 1.5e9])} {figure ac lowpass_off core_gain_1g4_db}
near highpass_on.core_gain_400m_db 1e-3 {[core_highpass_db 0.4e9]} {figure ac highpass_on core_gain_400m_db}
near highpass_on.core_gain_1g4_db 1e-3 {[core_highpass_db 1.4e9]} {figure ac highpass_on core_gain_1g4_db}
near phase_lag.core_gain_1g4_db 1e-4 {[db20 4.0]} {figure ac phase_lag core_gain_1g4_db}
near lowpass_on.rin_min_ohm 1e-4 {[shunt_rc_resistance 1.4e9]} {figure ac lowpass_on rin_min_ohm}
near lowpass_on.rin_max_ohm 1e-4 {[shunt_rc_resistance 0.4e9]} {figure ac lowpass_on rin_max_ohm}
near lowpass_off.rin_min_ohm 1e-4 {0.5*([shunt_rc_resistance 1.3e9] + [shunt_rc_resistance 1.5e9])} {figure ac lowpass_off rin_min_ohm}
near lowpass_off.rin_max_ohm 1e-4 {0.5*([shunt_rc_resistance 0.3e9] + [shunt_rc_resistance 0.5e9])} {figure ac lowpass_off rin_max_ohm}
near highpass_on.rin_min_ohm 1e-4 {[series_rl_resistance 0.4e9]} {figure ac highpass_on rin_min_ohm}
near highpass_on.rin_max_ohm 1e-4 {[series_rl_resistance 1.4e9]} {figure ac highpass_on rin_max_ohm}
near highpass_off.rin_min_ohm 1e-4 {0.5*([series_rl_resistance 0.3e9] + [series_rl_resistance 0.5e9])} {figure ac highpass_off rin_min_ohm}
near highpass_off.rin_max_ohm 1e-4 {0.5*([series_rl_resistance 1.3e9] + [series_rl_resistance 1.5e9])} {figure ac highpass_off rin_max_ohm}

# Tone gain

near tone_ideal.gain_db 0.002 {[db20 6.0]} {figure tone tone_ideal gain_db}
near tone_two.gain_db 0.002 {[db20 6.0]} {figure tone tone_two gain_db}
near tone_two.gain_db_450m 0.002 {[db20 2.0]} {figure tone tone_two gain_db -freq 450e6}

# Bias before the tone: the time since VBP and XCM last entered 5 mV of their values
# VBP enters at 0.72 us and XCM at 0.45 us of a record that ends at 2 us.
near tone_ideal.bias_settled_us 0.011 1.28 {figure tone tone_ideal bias_settled_us}
near tone_ideal.vbp_4mv_late 0.011 1.28 {
    set dir [variant tone_vbp_4mv tone_ideal]
    replace_near $dir/bias.dat 1.5e-6 1 0.154
    dict get [measure::tone $dir] bias_settled_us
}
near tone_ideal.vbp_6mv_late 0.012 0.5 {
    set dir [variant tone_vbp_6mv tone_ideal]
    replace_near $dir/bias.dat 1.5e-6 1 0.156
    dict get [measure::tone $dir] bias_settled_us
}
near tone_ideal.vbp_6mv_late_gain 0.002 {[db20 6.0]} {
    dict get [measure::tone [file join $build_dir tone_vbp_6mv]] gain_db
}
near tone_ideal.xcm_6mv_late 0.012 0.5 {
    set dir [variant tone_xcm_6mv tone_ideal]
    replace_near $dir/bias.dat 1.5e-6 2 0.894
    dict get [measure::tone $dir] bias_settled_us
}
near tone_ideal.bump_before_hold 0.012 1.1 {
    set dir [variant tone_bump_early tone_ideal]
    replace_near $dir/bias.dat 0.9e-6 1 0.2
    dict get [measure::tone $dir] bias_settled_us
}
near tone_ideal.bump_inside_hold 0.012 0.9 {
    set dir [variant tone_bump_late tone_ideal]
    replace_near $dir/bias.dat 1.1e-6 1 0.2
    dict get [measure::tone $dir] bias_settled_us
}

# Bias recorded from the end of the ramp, as the tone bench writes it: VBP enters 5 mV of
# its value 0.688 us and XCM 4.525 us before the onset, in a record of 5 us; a 10 mV
# sample of XCM at 5.6 us makes XCM the later one, 0.395 us before the onset
near tone_late.bias_settled_us 0.011 0.688 {figure tone tone_late bias_settled_us}
near tone_late.gain_db 0.002 {[db20 4.0]} {figure tone tone_late gain_db}
near tone_late.vbp_settled 0.011 4.525 {
    set dir [variant tone_late_vbp_flat tone_late]
    fill_vector $dir/bias.dat vbp 0.15
    dict get [measure::tone $dir] bias_settled_us
}
near tone_late.xcm_later 0.011 0.395 {
    set dir [variant tone_late_xcm_bump tone_late]
    replace_near $dir/bias.dat 5.6e-6 2 0.91
    dict get [measure::tone $dir] bias_settled_us
}
near tone_late.both_flat 1e-6 5.0 {
    set dir [variant tone_late_flat tone_late]
    fill_vector $dir/bias.dat vbp 0.15
    fill_vector $dir/bias.dat xcm 0.9
    dict get [measure::tone $dir] bias_settled_us
}

# Compression

near comp_cubic.p1db_dbm 0.02 {[cubic_p1db 10.0 400.0 -40.0]} {figure compression comp_cubic p1db_dbm}
near comp_cubic.expansion_max_db 1e-4 0.0 {figure compression comp_cubic expansion_max_db}
near comp_cubic.xcm_shift_mv 0.005 {1e6*([watts -25.0] - [watts -40.0])} {figure compression comp_cubic xcm_shift_mv}
near comp_expand.expansion_max_db 0.002 {[quintic_expansion [index_powers comp_expand]]} {figure compression comp_expand expansion_max_db}
near comp_expand.p1db_dbm 0.01 {[quintic_p1db [index_powers comp_expand]]} {figure compression comp_expand p1db_dbm}
near comp_expand.xcm_shift_mv 0.005 {-1e6*([watts -24.7] - [watts -40.0])} {figure compression comp_expand xcm_shift_mv}
# The same sweep cut before its gain falls 1 dB gives no figure, however close it came;
# cut at the first level past P1dB, it reads the same point as the whole sweep.
fails_with comp_cubic_low.never_compressed "*never falls 1 dB*last level, -21.00 dBm*" {
    set dir [variant comp_cubic_low comp_cubic]
    write_index $dir [lmap entry [index_entries $dir] {
        if {[lindex $entry 0] > -20.0} continue
        set entry
    }]
    measure::compression $dir
}
near comp_cubic_cut.p1db_dbm 0.02 {[cubic_p1db 10.0 400.0 -40.0]} {
    set dir [variant comp_cubic_cut comp_cubic]
    set entries [index_entries $dir]
    set p1db [cubic_p1db 10.0 400.0 -40.0]
    set cut {}
    foreach entry $entries {
        lappend cut $entry
        if {[lindex $entry 0] > $p1db} break
    }
    if {[lindex $cut end 0] <= $p1db} {
        error "comp_cubic has no level past P1dB"
    }
    write_index $dir $cut
    dict get [measure::compression $dir] p1db_dbm
}
below comp_cubic.power_from_emf 2e-3 {power_error comp_cubic}
below comp_expand.power_from_emf 2e-3 {power_error comp_expand}

# Settling between the last two windows of a level
# The amplifier is linear, so the sweep is read level by level, and the later window counts
near comp_settling.levels 0 3 {llength [measure::compression_sweep [simulate comp_settling] 900e6 50.0 0.05]}
near comp_settling.settle_0_045 0 3 {llength [measure::compression_sweep [simulate comp_settling] 900e6 50.0 0.045]}
near comp_settling.later_window 1e-4 {[db20 5.0] + 0.04} {lindex [measure::compression_sweep [simulate comp_settling] 900e6 50.0 0.05] 0 1}
fails_with comp_settling.never_compressed "*never falls 1 dB*0.00 dB down at the last level, -25.00 dBm*" {figures compression comp_settling}
fails_with comp_settling.settle_0_035 "*not settled*" {figures compression comp_settling -settle 0.035}
fails_with comp_rising.not_settled "*not settled*" {figures compression comp_rising}
fails_with comp_falling.not_settled "*not settled*" {figures compression comp_falling}

# Loop gain

near loop_neg.loop_gain_max 1e-4 {[magnitude [single_loop 1e6 1]]} {figure loopgain loop_neg loop_gain_max -fmin 1e6}
near loop_neg.loop_gain_900m 1e-4 {[magnitude [single_loop 9e8 1]]} {figure loopgain loop_neg loop_gain_900m -fmin 1e6}
near loop_neg.low_real 1e-4 0.75 {low_ratio loop_neg}
near loop_neg.return_ratio 1e-4 0.0 {ratio_error loop_neg {apply {f {single_loop $f 1}}}}
near loop_pos.loop_gain_max 1e-4 {[magnitude [single_loop 1e6 -1]]} {figure loopgain loop_pos loop_gain_max -fmin 1e6}
near loop_pos.low_real 1e-4 -0.75 {low_ratio loop_pos}
near loop_pos.return_ratio 1e-4 0.0 {ratio_error loop_pos {apply {f {single_loop $f -1}}}}
fails loop_neg.cmloop_below_unity {figures cmloop loop_neg}

near loop_2pole.phase_margin_deg 0.05 {[lindex [poles_margin 100.0 {1e6 1e8} 1] 0]} {figure cmloop loop_2pole phase_margin_deg}
near loop_2pole.unity_mhz 0.08 {[lindex [poles_margin 100.0 {1e6 1e8} 1] 1]} {figure cmloop loop_2pole unity_mhz}
near loop_2pole.loop_gain_dc_db 1e-3 {[db20 [magnitude [poles_loop 1e4 100.0 {1e6 1e8}]]]} {figure cmloop loop_2pole loop_gain_dc_db}
near loop_2pole.loop_gain_900m 2e-6 {[dec_grid_900m 100.0 {1e6 1e8}]} {figure loopgain loop_2pole loop_gain_900m -fmin 1e6}
near loop_2pole.loop_gain_max 1e-3 {[magnitude [poles_loop 1e6 100.0 {1e6 1e8}]]} {figure loopgain loop_2pole loop_gain_max -fmin 1e6}
near loop_2pole.return_ratio 1e-4 0.0 {ratio_error loop_2pole {apply {f {poles_loop $f 100.0 {1e6 1e8}}}}}
near loop_2pole_pos.phase_margin_deg 0.05 {[lindex [poles_margin 100.0 {1e6 1e8} -1] 0]} {figure cmloop loop_2pole_pos phase_margin_deg}
near loop_2pole_pos.return_ratio 1e-4 0.0 {ratio_error loop_2pole_pos {apply {f {poles_loop $f -100.0 {1e6 1e8}}}}}
near loop_3pole.phase_margin_deg 0.05 {[lindex [poles_margin 1000.0 {1e6 1e8 3e7} 1] 0]} {figure cmloop loop_3pole phase_margin_deg}
near loop_3pole.unity_mhz 0.15 {[lindex [poles_margin 1000.0 {1e6 1e8 3e7} 1] 1]} {figure cmloop loop_3pole unity_mhz}

# Loop gain from 1 kHz, and the DF guard of the common-mode margin
fails loopgain.default_band_from_1k {figures loopgain loop_neg}
near loop_low_peak.loop_gain_max 1e-4 1.05 {
    set dir [variant loop_low_peak cm_df]
    file rename -force $dir/df_low_v.dat $dir/loop_v.dat
    file rename -force $dir/df_low_i.dat $dir/loop_i.dat
    dict get [measure::loopgain $dir] loop_gain_max
}
near loop_low_peak.from_1meg 1e-6 {[magnitude [tank_loop 1e6 1.05 5011.872336272722]]} {
    dict get [measure::loopgain [file join $build_dir loop_low_peak] -fmin 1e6] loop_gain_max
}
near loop_2pole.df_loop_gain_max 1e-4 0.5 {figure cmloop loop_2pole df_loop_gain_max}
near loop_2pole.df_return_ratio 1e-4 0.0 {
    lassign [measure::loop_ratio [simulate loop_2pole] df_v.dat df_i.dat] freqs ratios
    set worst 0.0
    foreach f $freqs ratio $ratios {
        set expected [tank_loop $f 0.5 1e8]
        set difference [list [expr {[lindex $ratio 0] - [lindex $expected 0]}] [expr {[lindex $ratio 1] - [lindex $expected 1]}]]
        set worst [expr {max($worst, [magnitude $difference]/[magnitude $expected])}]
    }
    set worst
}
near cm_df.phase_margin_deg 0.05 {[lindex [poles_margin 100.0 {1e6 1e8} 1] 0]} {figure cmloop cm_df phase_margin_deg}
near cm_df.df_loop_gain_max 1e-4 0.95 {figure cmloop cm_df df_loop_gain_max}
fails_with cm_df.df_high "*DF loop gain reaches 1.05*" {
    set dir [variant cm_df_high cm_df]
    file rename -force $dir/df_high_v.dat $dir/df_v.dat
    file rename -force $dir/df_high_i.dat $dir/df_i.dat
    measure::cmloop $dir
}
fails_with cm_df.df_low "*DF loop gain reaches 1.05*" {
    set dir [variant cm_df_low cm_df]
    file rename -force $dir/df_low_v.dat $dir/df_v.dat
    file rename -force $dir/df_low_i.dat $dir/df_i.dat
    measure::cmloop $dir
}

# High-pass corners of the load gates
# The decks read each corner to 1.3 ppm of 1/(2 pi R C). A tolerance of 1e-4 of each corner
# still catches interpolation in linear frequency, which reads 4e-4 high at dec 40.
near coupling_apart.corner_m3_mhz 0.005 {[highpass_corner_mhz 1e3 3.1e-12]} {figure coupling coupling_apart corner_m3_mhz}
near coupling_apart.corner_m4_mhz 0.03 {[highpass_corner_mhz 1e3 0.52e-12]} {figure coupling coupling_apart corner_m4_mhz}
near coupling_swapped.corner_m3_mhz 0.03 {[highpass_corner_mhz 1e3 0.52e-12]} {figure coupling coupling_swapped corner_m3_mhz}
near coupling_swapped.corner_m4_mhz 0.005 {[highpass_corner_mhz 1e3 3.1e-12]} {figure coupling coupling_swapped corner_m4_mhz}

# A low-frequency detour and a lag past 0 above 10 GHz leave the corners alone
near coupling_detour.corner_m3_mhz 0.005 {[highpass_corner_mhz 1e3 3.1e-12]} {
    set dir [variant coupling_detour coupling_apart]
    turn_vector $dir/coupling.dat g3 -100.0 {$x > 1e10}
    turn_vector $dir/coupling.dat g4 -130.0 {$x < 1e7}
    dict get [measure::coupling $dir] corner_m3_mhz
}
near coupling_detour.corner_m4_mhz 0.03 {[highpass_corner_mhz 1e3 0.52e-12]} {
    dict get [measure::coupling [file join $build_dir coupling_detour]] corner_m4_mhz
}

# A second fall through 45 degrees above the band leaves the corners alone
near coupling_high_fall.corner_m4_mhz 0.03 {[highpass_corner_mhz 1e3 0.52e-12]} {
    set dir [variant coupling_high_fall coupling_apart]
    turn_vector $dir/coupling.dat g4 80.0 {$x > 1e10 && $x < 2e10}
    dict get [measure::coupling $dir] corner_m4_mhz
}

# A lower fmax moves no corner beneath it
near coupling_apart.corner_m4_mhz_fmax 0.03 {[highpass_corner_mhz 1e3 0.52e-12]} {figure coupling coupling_apart corner_m4_mhz -fmax 5e8}

# Supply ramp

near startup_pwl.quiet_pp_mv 1e-4 6.0 {figure startup startup_pwl quiet_pp_mv}
near startup_pwl.power_mw 1e-4 {1.2*(1.2 + 5.0 + 0.1)} {figure startup startup_pwl power_mw}
near startup_pwl.window_pp_mv 1e-4 {1000.0*(0.01*(2.1 - 2.0463)/0.2 + 0.001)} {
    figure startup startup_pwl quiet_pp_mv -window 0.9537e-6
}
near startup_pwl.window_power_mw 1e-4 {1.2*(1.2 + 0.5*(3.0 + 2.0*(2.0463 - 1.5) + 6.0) + 0.1/0.9537)} {
    figure startup startup_pwl power_mw -window 0.9537e-6
}
near startup_pwl.xpxn_window_pp_mv 1e-6 25.0 {figure startup startup_pwl xpxn_window_pp_mv}
near startup_pwl.xpxn_span_100n 1e-6 50.0 {figure startup startup_pwl xpxn_window_pp_mv -span 100e-9}
near startup_pwl.xcm_window_pp_mv 1e-6 5.0 {figure startup startup_pwl xcm_window_pp_mv}
near startup_pwl.xcm_band_10mv 1e-6 20.0 {figure startup startup_pwl xcm_window_pp_mv -band 10e-3}
near startup_pwl.vbp_v 1e-9 0.15 {figure startup startup_pwl vbp_v}
near startup_pwl.vgcg_v 1e-9 0.78 {figure startup startup_pwl vgcg_v}
near startup_pwl.in_v 1e-9 0.3 {figure startup startup_pwl in_v}
near startup_pwl.xcm_v 1e-9 0.95 {figure startup startup_pwl xcm_v}
near startup_pwl.load3_ratio 1e-6 {0.25/(1.05 - 0.43)} {figure startup startup_pwl load3_ratio}
near startup_pwl.load4_ratio 1e-6 {0.2/(1.05 - 0.45)} {figure startup startup_pwl load4_ratio}
near startup_pwl.load3_share 1e-6 0.25 {figure startup startup_pwl load3_share}
near startup_pwl.load4_share 1e-6 0.4 {figure startup startup_pwl load4_share}
near startup_pmos_off.load3_share 1e-9 0.0 {
    set dir [variant startup_pmos_off startup_pwl]
    fill_vector $dir/startup.dat im3 0
    dict get [measure::startup $dir] load3_share
}
near startup_pmos_off.load4_share 1e-6 0.4 {dict get [measure::startup [file join $build_dir startup_pmos_off]] load4_share}
# A load cut off at the end of the ramp has no triode ratio; VBP and the other load still print.
# Until 2026-12-24 a cut-off load failed the whole run (case startup.load_off), which hid VBP
# from the start-up row with the common-mode inputs swapped.
near startup_load_off.vbp_v 1e-9 0.15 {
    set dir [variant startup_load_off startup_pwl]
    fill_vector $dir/startup.dat vt3 -1.2
    set figures [measure::startup $dir]
    if {[dict exists $figures load3_ratio]} {
        error "load3_ratio printed for a load cut off"
    }
    dict get $figures vbp_v
}
near startup_load_off.load4_ratio 1e-6 {0.2/(1.05 - 0.45)} {dict get [measure::startup [file join $build_dir startup_load_off]] load4_ratio}
fails_with startup_pwl.bias_settles_late "*VBP last enters*" {figures startup startup_pwl -window 1.5e-6}

# A later, larger burst and a later, smaller one beside the 25 mV ramp
near startup_late_burst.xpxn_window_pp_mv 1e-6 40.0 {
    set dir [variant startup_late_burst startup_pwl]
    replace_near $dir/startup.dat 2.6e-6 3 0.99
    dict get [measure::startup $dir] xpxn_window_pp_mv
}
near startup_late_blip.xpxn_window_pp_mv 1e-6 25.0 {
    set dir [variant startup_late_blip startup_pwl]
    replace_near $dir/startup.dat 2.6e-6 3 0.96
    dict get [measure::startup $dir] xpxn_window_pp_mv
}

# Window search against brute force on a random walk
near window_swing.walk_40 1e-12 0.0 {window_swing_error 400 7 40e-9}
near window_swing.walk_7 1e-12 0.0 {window_swing_error 400 11 7.3e-9}

# Command line output

cli_prints cli.ac {figures ac ac_ideal} {ac -dir [simulate ac_ideal]}
cli_prints cli.noise {figures noise nf_pad_85c} {noise -dir [simulate nf_pad_85c]}
cli_prints cli.budget {figures budget budget_terms} {budget -dir [budget_case budget_terms]}
cli_prints cli.noise_rs {figures noise nf_term_25c -rs 100} {noise -rs 100 -dir [simulate nf_term_25c]}
cli_prints cli.tone {figures tone tone_two -freq 450e6} {tone -dir [simulate tone_two] -freq 450e6}
cli_prints cli.compression {figures compression comp_expand} {compression -dir [simulate comp_expand]}
cli_prints cli.loopgain {figures loopgain loop_2pole -fmin 1e6} {loopgain -dir [simulate loop_2pole] -fmin 1e6}
cli_prints cli.loopgain_band {figures loopgain loop_2pole -fmin 2e6 -fmax 5e9} {loopgain -dir [simulate loop_2pole] -fmin 2e6 -fmax 5e9}
cli_prints cli.cmloop {figures cmloop loop_3pole} {cmloop -dir [simulate loop_3pole]}
cli_prints cli.coupling {figures coupling coupling_apart} {coupling -dir [simulate coupling_apart]}
cli_prints cli.startup {figures startup startup_pwl -window 0.9537e-6} {startup -window 0.9537e-6 -dir [simulate startup_pwl]}
set env(SIGNOFF_DIR) [file join $build_dir startup_pwl]
cli_prints cli.signoff_dir {figures startup startup_pwl} {startup}
unset env(SIGNOFF_DIR)

# Bad command lines
# The caller's SIGNOFF_DIR must not stand in for a missing -dir.
unset -nocomplain env(SIGNOFF_DIR)

cli_fails cli.no_kind {}
cli_fails cli.unknown_kind {gain -dir [simulate ac_ideal]}
cli_fails cli.no_dir {ac}
cli_fails cli.missing_dir {ac -dir [file join $build_dir nowhere]}
cli_fails cli.dir_without_value {ac -dir}
cli_fails cli.foreign_option {ac -dir [simulate ac_ideal] -freq 900e6}
cli_fails cli.option_without_value {ac -dir [simulate ac_ideal] -z0}
cli_fails cli.option_not_number {noise -dir [simulate nf_term_25c] -rs fifty}
cli_fails cli.option_negative {noise -dir [simulate nf_term_25c] -rs -50}

# Bad small-signal data

cli_fails ac.missing_file {ac -dir [file mkdir [file join $build_dir ac_empty]; file join $build_dir ac_empty]}
cli_fails ac.missing_vector {ac -dir [set dir [variant ac_missing_vector ac_ideal]; rename_vector $dir/ac.dat ipad current; set dir]}
cli_fails ac.real_vector {ac -dir [set dir [variant ac_real_vector ac_ideal]; drop_column $dir/ac.dat 2; set dir]}
cli_fails ac.garbled_number {ac -dir [set dir [variant ac_garbled ac_ideal]; garble $dir/ac.dat; set dir]}
cli_fails ac.short_row {ac -dir [set dir [variant ac_short_row ac_ideal]; drop_last_field $dir/ac.dat; set dir]}
cli_fails ac.header_only {ac -dir [set dir [variant ac_header_only ac_ideal]; keep_rows $dir/ac.dat {0}; set dir]}
cli_fails ac.one_row {ac -dir [set dir [variant ac_one_row ac_ideal]; keep_rows $dir/ac.dat {$x == 9e8}; set dir]}
cli_fails ac.band_not_covered {ac -dir [set dir [variant ac_narrow ac_ideal]; keep_rows $dir/ac.dat {$x <= 1.2e9}; set dir]}
cli_fails ac.band_start_missing {ac -dir [set dir [variant ac_late ac_ideal]; keep_rows $dir/ac.dat {$x >= 5e8}; set dir]}
cli_fails ac.out_of_range {ac -dir [set dir [variant ac_huge ac_ideal]; replace_field $dir/ac.dat 2 3 1e999; set dir]}
cli_fails ac.dead_input {ac -dir [set dir [variant ac_dead_input ac_ideal]; replace_field $dir/ac.dat 5 1 0; set dir]}
cli_fails ac.missing_core {ac -dir [set dir [variant ac_missing_core ac_ideal]; rename_vector $dir/ac.dat xn xneg; set dir]}
cli_fails ac.no_header {ac -dir [set dir [variant ac_no_header ac_ideal]; drop_row $dir/ac.dat 0; set dir]}

# Bad noise data

cli_fails noise.missing_file {noise -dir [file mkdir [file join $build_dir noise_empty]; file join $build_dir noise_empty]}
cli_fails noise.missing_vector {noise -dir [set dir [variant noise_missing_vector nf_term_25c]; rename_vector $dir/noise.dat inoise_spectrum onoise_spectrum; set dir]}
cli_fails noise.garbled_number {noise -dir [set dir [variant noise_garbled nf_term_25c]; garble $dir/noise.dat; set dir]}
cli_fails noise.band_not_covered {noise -dir [set dir [variant noise_narrow nf_term_25c]; keep_rows $dir/noise.dat {$x < 1.3e9}; set dir]}
cli_fails budget.missing_file {budget -dir [file mkdir [file join $build_dir budget_empty]; file join $build_dir budget_empty]}
cli_fails budget.garbled_number {budget -dir [budget_variant budget_garbled {edit_print $path {if {$name eq "onoise_n.xdut.xcore.xm1.nsg13_lv_nmos_idid"} {set value 1.0O0485e-09}}}]}
cli_fails budget.garbled_line {budget -dir [budget_variant budget_garbled_line {write_text $path "[read_text $path]onoise_rsupply 4.6e-11\n"}]}
cli_fails budget.missing_input {budget -dir [budget_variant budget_no_input {edit_print $path {if {$name eq "inoise_spectrum"} {set keep 0}}}]}
cli_fails budget.wrong_frequency {budget -dir [budget_variant budget_800m {edit_print $path {if {$name eq "frequency"} {set value 8e8}}}]}
cli_fails budget.total_twice {budget -dir [budget_variant budget_total_twice {write_text $path "[read_text $path]onoise_rsupply = 1e-10\n"}]}
cli_fails budget.missing_1g4 {budget -dir [budget_variant budget_no_1g4 {file delete $path_1g4}]}
cli_fails budget.garbled_1g4 {budget -dir [budget_variant budget_garbled_1g4 {edit_print $path_1g4 {if {$name eq "onoise_n.xdut.xcore.xm3.nsg13_lv_pmos_idid"} {set value 2.2O7e-09}}}]}
cli_fails budget.wrong_frequency_1g4 {budget -dir [budget_variant budget_1g3 {edit_print $path_1g4 {if {$name eq "frequency"} {set value 1.3e9}}}]}
cli_fails budget.freq_option {budget -dir [budget_case budget_terms] -freq 900e6}
cli_fails noise.negative_density {noise -dir [set dir [variant noise_negative nf_term_25c]; replace_field $dir/noise.dat 4 1 -8.9e-10; set dir]}

# Bad tone data

cli_fails tone.missing_file {tone -dir [file mkdir [file join $build_dir tone_empty]; file join $build_dir tone_empty]}
cli_fails tone.missing_vector {tone -dir [set dir [variant tone_missing_vector tone_ideal]; drop_vector $dir/tone.dat in; set dir]}
cli_fails tone.garbled_number {tone -dir [set dir [variant tone_garbled tone_ideal]; garble $dir/tone.dat; set dir]}
cli_fails tone.short_row {tone -dir [set dir [variant tone_short_row tone_ideal]; drop_last_field $dir/tone.dat; set dir]}
cli_fails tone.three_periods {tone -dir [set dir [variant tone_three_periods tone_ideal]; keep_rows $dir/tone.dat {$x <= 3.9e-9}; set dir]}
cli_fails tone.uneven_grid {tone -dir [set dir [variant tone_uneven tone_ideal]; drop_row $dir/tone.dat 800; set dir]}
cli_fails tone.missing_bias {tone -dir [set dir [variant tone_missing_bias tone_ideal]; file delete $dir/bias.dat; set dir]}
cli_fails tone.bias_missing_vector {tone -dir [set dir [variant tone_bias_missing_vector tone_ideal]; drop_vector $dir/bias.dat xcm; set dir]}
cli_fails tone.bias_after_window {tone -dir [set dir [variant tone_bias_after tone_ideal]; replace_field $dir/bias.dat end 0 2.001e-6; set dir]}
cli_fails tone.bias_short {tone -dir [set dir [variant tone_bias_short tone_ideal]; keep_rows $dir/bias.dat {$x >= 1.5e-6}; set dir]}
cli_fails tone.late_bias_garbled {tone -dir [set dir [variant tone_late_garbled tone_late]; garble $dir/bias.dat; set dir]}
cli_fails tone.late_bias_missing {tone -dir [set dir [variant tone_late_no_bias tone_late]; file delete $dir/bias.dat; set dir]}
cli_fails tone.no_input_tone {tone -dir [set dir [variant tone_no_input tone_ideal]; zero_vector $dir/tone.dat in; set dir]}

# Bad compression data

cli_fails compression.missing_index {compression -dir [set dir [variant comp_no_index comp_cubic]; file delete $dir/compression.idx; set dir]}
cli_fails compression.missing_record {compression -dir [set dir [variant comp_no_record comp_cubic]; file delete $dir/power3; set dir]}
cli_fails compression.garbled_index {compression -dir [set dir [variant comp_bad_index comp_cubic]; write_text $dir/compression.idx "-40 dBm power0\n-30 power2\n"; set dir]}
cli_fails compression.same_power {compression -dir [set dir [variant comp_same_power comp_cubic]; file copy $dir/power4 $dir/power4b; write_index $dir [linsert [index_entries $dir] 0 {-25 power4b}]; set dir]}
cli_fails compression.short_record {compression -dir [set dir [variant comp_short_record comp_cubic]; keep_rows $dir/power5 {$x <= 7e-9}; set dir]}
cli_fails compression.duplicate_power {compression -dir [set dir [variant comp_duplicate comp_cubic]; write_index $dir [linsert [index_entries $dir] 0 {-25 power0}]; set dir]}
cli_fails compression.one_power {compression -dir [set dir [variant comp_one comp_cubic]; write_index $dir {{-25 power4}}; set dir]}
cli_fails compression.no_minus_25 {compression -dir [set dir [variant comp_no_25 comp_cubic]; write_index $dir [lsearch -all -inline -not -index 0 [index_entries $dir] -25]; set dir]}
cli_fails compression.missing_vector {compression -dir [set dir [variant comp_missing_vector comp_cubic]; drop_vector $dir/power7 xcm; set dir]}
cli_fails compression.garbled_number {compression -dir [set dir [variant comp_garbled comp_cubic]; garble $dir/power12; set dir]}
cli_fails compression.never_compressed {compression -dir [set dir [variant comp_cubic_below comp_cubic]; write_index $dir [lmap entry [index_entries $dir] {expr {[lindex $entry 0] > -20.0 ? [continue] : $entry}}]; set dir]}
cli_fails compression.three_periods {compression -dir [set dir [variant comp_three_periods comp_cubic]; keep_rows $dir/power0 {$x <= 3.9e-9}; set dir]}

# Bad loop data

cli_fails loopgain.missing_file {loopgain -dir [set dir [variant loop_no_current loop_2pole]; file delete $dir/loop_i.dat; set dir]}
cli_fails loopgain.missing_vector {loopgain -dir [set dir [variant loop_missing_vector loop_2pole]; rename_vector $dir/loop_v.dat vb vc; set dir]}
cli_fails loopgain.garbled_number {loopgain -dir [set dir [variant loop_garbled loop_2pole]; garble $dir/loop_i.dat; set dir]}
cli_fails loopgain.grids_differ {loopgain -dir [set dir [variant loop_grids loop_2pole]; drop_row $dir/loop_i.dat 10; set dir]}
cli_fails loopgain.band_not_covered {loopgain -dir [set dir [variant loop_narrow loop_2pole]; keep_rows $dir/loop_v.dat {$x < 5e9}; keep_rows $dir/loop_i.dat {$x < 5e9}; set dir]}
cli_fails cmloop.missing_file {cmloop -dir [set dir [variant cmloop_no_voltage loop_2pole]; file delete $dir/loop_v.dat; set dir]}
cli_fails cmloop.missing_vector {cmloop -dir [set dir [variant cmloop_missing_vector loop_2pole]; rename_vector $dir/loop_i.dat ia ix; set dir]}
cli_fails cmloop.garbled_number {cmloop -dir [set dir [variant cmloop_garbled loop_2pole]; garble $dir/loop_v.dat; set dir]}
cli_fails cmloop.below_unity {cmloop -dir [simulate loop_neg]}
cli_fails cmloop.df_missing {cmloop -dir [set dir [variant cmloop_no_df cm_df]; file delete $dir/df_i.dat; set dir]}
cli_fails cmloop.df_band_short {cmloop -dir [set dir [variant cmloop_df_short cm_df]; keep_rows $dir/df_v.dat {$x >= 1e4}; keep_rows $dir/df_i.dat {$x >= 1e4}; set dir]}
cli_fails cmloop.df_high {cmloop -dir [set dir [variant cmloop_df_high cm_df]; file rename -force $dir/df_high_v.dat $dir/df_v.dat; file rename -force $dir/df_high_i.dat $dir/df_i.dat; set dir]}

# Bad coupling data

cli_fails coupling.missing_file {coupling -dir [file mkdir [file join $build_dir coupling_empty]; file join $build_dir coupling_empty]}
cli_fails coupling.missing_vector {coupling -dir [set dir [variant coupling_missing_vector coupling_apart]; rename_vector $dir/coupling.dat g4 g5; set dir]}
cli_fails coupling.real_vector {coupling -dir [set dir [variant coupling_real_vector coupling_apart]; drop_column $dir/coupling.dat 6; set dir]}
cli_fails coupling.garbled_number {coupling -dir [set dir [variant coupling_garbled coupling_apart]; garble $dir/coupling.dat; set dir]}
cli_fails coupling.dead_drive {coupling -dir [set dir [variant coupling_dead_drive coupling_apart]; replace_field $dir/coupling.dat 5 3 0; replace_field $dir/coupling.dat 5 4 0; set dir]}
cli_fails coupling.corner_below_start {coupling -dir [set dir [variant coupling_late_start coupling_apart]; keep_rows $dir/coupling.dat {$x >= 1e8}; set dir]}
cli_fails coupling.corner_above_fmax {coupling -dir [simulate coupling_apart] -fmax 2e8}
cli_fails coupling.short_sweep {coupling -dir [set dir [variant coupling_early_end coupling_apart]; keep_rows $dir/coupling.dat {$x <= 1e9}; set dir]}
cli_fails coupling.foreign_option {coupling -dir [simulate coupling_apart] -z0 50}

# Bad startup data

cli_fails startup.missing_file {startup -dir [file mkdir [file join $build_dir startup_empty]; file join $build_dir startup_empty]}
cli_fails startup.missing_vector {startup -dir [set dir [variant startup_missing_vector startup_pwl]; drop_vector $dir/startup.dat ichip; set dir]}
cli_fails startup.missing_threshold {startup -dir [set dir [variant startup_missing_threshold startup_pwl]; drop_vector $dir/startup.dat vt4; set dir]}
cli_fails startup.dead_supply {startup -dir [set dir [variant startup_dead_supply startup_pwl]; zero_vector $dir/startup.dat vdd; set dir]}
cli_fails startup.missing_current {startup -dir [set dir [variant startup_missing_current startup_pwl]; drop_vector $dir/startup.dat ir4; set dir]}
cli_fails startup.reverse_current {startup -dir [set dir [variant startup_reverse_current startup_pwl]; fill_vector $dir/startup.dat im4 -1e-4; set dir]}
cli_fails startup.no_load_current {startup -dir [set dir [variant startup_no_load_current startup_pwl]; fill_vector $dir/startup.dat im3 0; fill_vector $dir/startup.dat ir3 0; set dir]}
cli_fails startup.span_too_long {startup -dir [simulate startup_pwl] -span 2.2e-6}
cli_fails startup.garbled_number {startup -dir [set dir [variant startup_garbled startup_pwl]; garble $dir/startup.dat; set dir]}
cli_fails startup.window_too_long {startup -dir [simulate startup_pwl] -window 5e-6}

puts "$passed passed, $failed failed"
exit [expr {$unlisted ? 1 : 0}]
