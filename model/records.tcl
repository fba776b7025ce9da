# Pribal long records on the model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
set measure::echo 0

set fit_dir [file join $root build signoff pribal spec model typ]
set work_dir [file join $root build records]
set output [file join $root doc model_records.rst]
if {[llength $argv] >= 1} {
    set fit_dir [file normalize [lindex $argv 0]]
}
if {[llength $argv] >= 2} {
    set output [file normalize [lindex $argv 1]]
}

set freqs {400e6 650e6 900e6 1150e6 1400e6}
set powers {-40 -30 -25 -20 -15 -10 -5 0}
set centers {500e6 900e6 1300e6}
set spacing 2e6
set tone_powers {-35 -25}
set two_tone_settle 0.25e-6
set two_tone_record 0.5e-6

set failures {}

proc say {message} {
    puts $message
    flush stdout
}

# Take a cell's value, or record why it failed
proc attempt {label script {digits %.2f}} {
    global failures
    if {[catch {uplevel 1 $script} value]} {
        lappend failures "$label: $value"
        say "  $label failed: $value"
        return "failed"
    }
    if {[string is double -strict $value]} {
        return [format $digits $value]
    }
    return $value
}

proc table {header rows} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    lappend lines [string trimright [join [lmap cell $header width $widths {format %-*s $width $cell}] "  "]]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
    }
    lappend lines $rule
    join $lines \n
}

# Fit the model at typ when no bench run has left its parameters
set fit_path [file join $fit_dir pribal_fit.svh]
if {![file isfile $fit_path]} {
    set fit_dir [file join $work_dir fit spec model typ]
    set fit_path [file join $fit_dir pribal_fit.svh]
    say "no fitted parameters, so running the model bench at typ"
    file delete -force [file join $work_dir fit]
    if {[catch {exec signoff sim [file join $root signoff pribal.toml] model --corner typ \
            --out [file join $work_dir fit] -j 1 >@ stdout 2>@ stderr} message]} {
        puts stderr "records: the model bench failed: $message"
        exit 1
    }
}
if {[catch {model::read_fit $fit_path} params]} {
    puts stderr "records: $params"
    exit 1
}
set corner [lindex [split [model::read_file $fit_path] \n] 0]
regexp {at (\S+)$} $corner -> corner

file delete -force $work_dir/model
file mkdir $work_dir/model
file copy $fit_path [file join $work_dir model pribal_fit.svh]
if {[catch {model::compile [file join $work_dir model]} message]} {
    puts stderr "records: $message"
    exit 1
}
set dir [file join $work_dir model]

# Sweep gain against available power at each band point, in both states
set sweep_tables {}
foreach state {0 1} name {high low} {
    set rows {}
    foreach freq $freqs {
        say [format "gain against power, %s gain, %.0f MHz" $name [expr {$freq/1e6}]]
        set row [list [format %.0f [expr {$freq/1e6}]]]
        set gains {}
        set levels {}
        foreach dbm $powers {
            set gain [attempt "$name gain at [expr {$freq/1e6}] MHz, $dbm dBm" {
                model::model_gain $dir $params $freq $dbm $state record
            }]
            lappend row $gain
            if {$gain ne "failed"} {
                lappend levels $dbm
                lappend gains $gain
            }
        }
        lappend row [attempt "$name P1dB at [expr {$freq/1e6}] MHz" {model::p1db $levels $gains} %.1f]
        lappend rows $row
    }
    dict set sweep_tables $name $rows
}

# Send two tones at each centre and two levels, in both states
set two_tone_rows {}
foreach state {0 1} name {high low} {
    foreach center $centers {
        set low [expr {$center - $spacing/2.0}]
        set high [expr {$center + $spacing/2.0}]
        foreach dbm $tone_powers {
            say [format "two tones, %s gain, %.0f MHz, %d dBm each" $name [expr {$center/1e6}] $dbm]
            set label "$name two tones at [expr {$center/1e6}] MHz, $dbm dBm"
            set result [attempt $label {
                set amplitude [model::pad_peak $params $dbm]
                set record [model::run $dir quiet.vvp two_tone freq1 $low amplitude1 $amplitude \
                    freq2 $high amplitude2 $amplitude gainlow $state \
                    settle $two_tone_settle record $two_tone_record]
                set products [model::two_tone $record $low $high]
                set worst [expr {max([dict get $products lower], [dict get $products upper])}]
                list [model::iip3 $dbm [dict get $products tone] $worst] \
                    [expr {20.0*log10($worst/[dict get $products tone])}]
            }]
            if {$result eq "failed"} {
                lappend two_tone_rows [list $name [format %.0f [expr {$center/1e6}]] $dbm failed failed]
            } else {
                lassign $result iip3 im3
                lappend two_tone_rows [list $name [format %.0f [expr {$center/1e6}]] $dbm \
                    [format %.1f $iip3] [format %.1f $im3]]
            }
        }
    }
}

# Write the generated page
set text ""
append text ".. Generated by model/records.tcl from the model fitted at $corner. Do not edit.\n\n"
append text "Gain against input power\n"
append text "------------------------\n\n"
append text "Differential gain from IN in dB of a tone at each available power (dBm), and the\n"
append text "input P1dB interpolated between the powers, on the model fitted at $corner.\n\n"
foreach name {high low} {
    append text "[string totitle $name] gain:\n\n"
    append text [table [concat MHz $powers P1dB] [dict get $sweep_tables $name]]\n\n
}
append text "Two-tone intermodulation\n"
append text "------------------------\n\n"
append text "Two tones [format %.0f [expr {$spacing/1e6}]] MHz apart around each centre, each at the power given.\n"
append text "IM3 is the larger third-order product against a tone, and IIP3 is extrapolated from that level.\n\n"
append text [table {Gain MHz "dBm each" "IIP3 dBm" "IM3 dBc"} $two_tone_rows]\n
if {[llength $failures]} {
    append text "\nFailures\n--------\n\n"
    foreach failure $failures {
        append text "- $failure\n"
    }
}
model::write_file $output $text
say "wrote $output"

if {[llength $failures]} {
    puts stderr "records: [llength $failures] failures, listed in $output"
    exit 1
}
