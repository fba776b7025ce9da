# Restore MOS units in the extracted core

proc fail {message} {
    puts stderr "restore_rfmode: $message"
    exit 1
}

proc read_lines {path} {
    if {![file isfile $path]} { fail "no file $path" }
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

proc parameters {words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} { fail "cannot read '$word'" }
        dict set values [string tolower $key] $value
    }
    return $values
}

proc number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> mantissa suffix]} {
        return [expr {$mantissa * ($suffix eq "" ? 1 : [dict get $scale $suffix])}]
    }
    fail "cannot read the number '$text'"
}

proc key {model gate bulk a b} {
    set ends [lsort [list [string tolower $a] [string tolower $b]]]
    string tolower "$model $gate $bulk $ends"
}

lassign $argv schematic extracted output
if {$output eq ""} { fail "usage: tclsh layout/restore_rfmode.tcl SCHEMATIC EXTRACTED OUTPUT" }

# Group the schematic's MOS units by their nets
set inside 0
foreach line [read_lines $schematic] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "pribal_core"} { set inside 1; continue }
    if {$first eq ".ends"} { set inside 0 }
    if {!$inside || ![string match x* $first]} continue
    set model [lindex $words 5]
    if {![string match sg13_lv_?mos $model]} continue
    set values [parameters [lrange $words 6 end]]
    set rf [expr {[dict exists $values rfmode] && [dict get $values rfmode] == 1}]
    if {[dict exists $values m] && [dict get $values m] != 1} { fail "[lindex $words 0] has m=[dict get $values m]; repeat the unit instead" }
    if {![dict exists $values ng]} { dict set values ng 1 }
    lassign [lrange $words 1 4] drain gate source bulk
    set group [key $model $gate $bulk $drain $source]
    dict lappend units $group [list [lindex $words 0] $drain $gate $source $bulk $model $values $rf]
    if {$rf} { set any_rf 1 }
}
if {![info exists any_rf]} { fail "$schematic has no rfmode=1 device in pribal_core" }

# Collect the extracted fingers of those devices and keep every other line. Once the config
# names its own netlist, signoff extract copies that one, so insist on Magic's.
set lines [read_lines $extracted]
if {![string match -nocase "*extracted by Magic*" [lindex $lines 0]]} {
    fail "$extracted is not Magic's netlist; run signoff extract with -D rf_netlist="
}
set kept {}
set found [dict create]
set dummies 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    switch -glob -- $first {
        "" - "\\**" - .subckt - .ends - c* - r* { lappend kept $line; continue }
        x* {}
        default { fail "cannot read the line '$line'" }
    }
    set model [lindex $words 5]
    if {![string match sg13_lv_?mos $model]} { lappend kept $line; continue }
    lassign [lrange $words 1 4] drain gate source bulk
    # A dummy at a row's end has all four terminals on one net: it carries no current and
    # loads no node, and the match ignores it. Left in, the core's 68 dummies took about a
    # quarter of a transient's time (typ, two compression levels) for the same level gains.
    if {[llength [lsort -unique [string tolower [list $drain $gate $source $bulk]]]] == 1} {
        incr dummies
        continue
    }
    set group [key $model $gate $bulk $drain $source]
    if {![dict exists $units $group]} { lappend kept $line; continue }
    foreach net [lrange $words 1 4] { dict set spelling [string tolower $net] $net }
    dict lappend found $group [list [string tolower $drain] [string tolower $source] \
        [parameters [lrange $words 6 end]]]
}

# Replace the fingers by the schematic's units. Magic extracts each finger as a device of
# its own, but the kit gives every rfmode=1 instance one fixed gate resistance, so the
# schematic's unit instances carry its gate-resistance estimate. Every other MOS unit gets
# its schematic name back too, so benches find it. Junction areas and perimeters are
# shared out by width.
set restored {}
dict for {group members} $units {
    set sum [dict create]
    if {![dict exists $found $group]} { fail "no extracted device for $group" }
    set width 0.0
    foreach finger [dict get $found $group] {
        lassign $finger drain source values
        set width [expr {$width + [number [dict get $values w]]}]
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            foreach quantity [list $area $perimeter] kind {a p} {
                set value [expr {[dict exists $values $quantity] ? [number [dict get $values $quantity]] : 0.0}]
                dict set sum $net,$kind [expr {([dict exists $sum $net,$kind] ? [dict get $sum $net,$kind] : 0.0) + $value}]
            }
        }
    }
    set expected 0.0
    foreach member $members {
        set expected [expr {$expected + [number [dict get [lindex $member 6] w]]}]
    }
    if {abs($width - $expected) > 0.01 * $expected} {
        fail [format "%s: %.3g um of fingers, %.3g um in the schematic" $group [expr {$width * 1e6}] [expr {$expected * 1e6}]]
    }
    foreach member $members {
        lassign $member name drain gate source bulk model values rf
        set share [expr {[number [dict get $values w]] / $width}]
        set nets [lmap net [list $drain $gate $source $bulk] { dict get $spelling [string tolower $net] }]
        set line "$name [join $nets] $model"
        foreach {quantity net kind} [list ad $drain a pd $drain p as $source a ps $source p] {
            set net [string tolower $net]
            set value [expr {[dict exists $sum $net,$kind] ? [dict get $sum $net,$kind] * $share : 0.0}]
            append line [format " %s=%.6g" $quantity $value]
        }
        append line " w=[dict get $values w] l=[dict get $values l] ng=[dict get $values ng] pre_layout=0"
        if {$rf} { append line " rfmode=1" }
        lappend restored $line
    }
    puts [format "restore_rfmode: %-28s %3d fingers into %2d units" $group \
        [llength [dict get $found $group]] [llength $members]]
}

# Write the units where the subcircuit ends
set handle [open $output w]
foreach line $kept {
    if {[string match -nocase .ends* $line]} {
        puts $handle "* MOS units restored from the schematic"
        foreach unit $restored { puts $handle $unit }
    }
    puts $handle $line
}
close $handle
puts "restore_rfmode: left out $dummies dummies with all terminals on one net"
puts "restore_rfmode: wrote $output"
