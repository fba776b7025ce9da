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

# Split an instance line into its name, nets, model and parameters
proc instance {words} {
    set count [llength $words]
    for {set i 1} {$i < $count} {incr i} {
        if {[string first = [lindex $words $i]] >= 0} break
    }
    if {$i < 3} { fail "cannot read the instance '[join $words]'" }
    list [lindex $words 0] [lrange $words 1 $i-2] [lindex $words $i-1] [parameters [lrange $words $i end]]
}

# Passives are known by their model, their nets and their size. The first two terminals
# of a resistor or capacitor may come in either order; a third (a resistor's bulk) may not.
proc size {values what} {
    foreach quantity {w l} {
        if {![dict exists $values $quantity]} { fail "$what has no $quantity" }
        lappend size [format %.4g [number [dict get $values $quantity]]]
    }
    return $size
}

proc passive_key {model nets size} {
    set nets [string tolower $nets]
    set ends [lsort [lrange $nets 0 1]]
    string tolower "$model {$ends} {[lrange $nets 2 end]} {$size}"
}

lassign $argv schematic extracted output
if {$output eq ""} { fail "usage: tclsh layout/restore_rfmode.tcl SCHEMATIC EXTRACTED OUTPUT" }

# Group the schematic's MOS units by their nets, and its passives by nets and size
set inside 0
set passives [dict create]
set schematic_nets [dict create]
foreach line [read_lines $schematic] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "pribal_core"} {
        foreach net [lrange $words 2 end] { dict set schematic_nets [string tolower $net] 1 }
        set inside 1
        continue
    }
    if {$first eq ".ends"} { set inside 0 }
    if {!$inside || ![string match x* $first]} continue
    set model [lindex $words 5]
    if {![string match sg13_lv_?mos $model]} {
        lassign [instance $words] name nets model values
        if {[dict exists $values m] && [dict get $values m] != 1} { fail "$name has m=[dict get $values m]; repeat the unit instead" }
        foreach net $nets { dict set schematic_nets [string tolower $net] 1 }
        dict lappend passives [passive_key $model $nets [size $values $name]] $name
        continue
    }
    foreach net [lrange $words 1 4] { dict set schematic_nets [string tolower $net] 1 }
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
set extracted_passives {}
set touches [dict create]
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    switch -glob -- $first {
        "" - "\\**" - .subckt - .ends - c* - r* { lappend kept $line; continue }
        x* {}
        default { fail "cannot read the line '$line'" }
    }
    set model [lindex $words 5]
    if {![string match sg13_lv_?mos $model]} {
        # Keep the passive where it stands, so that mismatch draws keep their order, and
        # name it below
        lassign [instance $words] name nets model values
        foreach net $nets { dict incr touches [string tolower $net] }
        lappend extracted_passives [list [llength $kept] $name $nets $model $values]
        lappend kept $line
        continue
    }
    foreach net [lrange $words 1 4] { dict incr touches [string tolower $net] }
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

# Gate resistance of the RF NMOS devices
# A gate finger is salicided poly fed from one end, so it counts a third of its
# end-to-end resistance, and the fingers act in parallel. The kit's model adds 40 ohm
# to every rfmode=1 NMOS instance whatever its fingers, and divides it by m, so each unit
# becomes m copies of one finger and a series resistor makes up the rest of the estimate.
# The copies share one mismatch draw, which the kit scales to their whole area, as for the
# schematic's unit. One instance per finger gives the same response but made the
# transients about four times slower.
set gate_sheet 7.0
set kit_gate 40.0

proc gate_estimate {fingers} {
    global gate_sheet
    set conductance 0.0
    foreach finger $fingers {
        set values [lindex $finger 2]
        set conductance [expr {$conductance + 3.0 * [number [dict get $values l]] / ($gate_sheet * [number [dict get $values w]])}]
    }
    expr {1.0 / $conductance}
}

# Write the series gate resistor of an RF NMOS device and name the node behind it
proc gate_resistor {group members fingers} {
    global kit_gate spelling
    lassign [lindex $members 0] name drain gate
    set device [regsub {\[[0-9]+\]$} $name ""]
    set label [string range $device 1 end]
    set estimate [gate_estimate $fingers]
    set series [expr {$estimate - $kit_gate / [llength $fingers]}]
    if {$series < 0.0} {
        fail [format "%s: the kit's %.3g ohm over %d fingers exceeds the estimate of %.3g ohm" \
            $device $kit_gate [llength $fingers] $estimate]
    }
    set inner [string tolower "${gate}_$label"]
    puts [format "restore_rfmode: %-28s gate %.3g ohm with %.3g ohm in series" $group $estimate $series]
    list [format "RG%s %s %s %.4g" $label [dict get $spelling [string tolower $gate]] $inner $series] $inner
}

# Replace the fingers by the schematic's units, so that benches find them under the
# schematic's names. Junction areas and perimeters are shared out by width.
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
    lassign [lindex $members 0] - - - - - model - rf
    set copies [expr {$rf && $model eq "sg13_lv_nmos"}]
    if {$copies} {
        set fingers [dict get $found $group]
        set finger_w [dict get [lindex $fingers 0 2] w]
        foreach finger $fingers {
            if {[number [dict get [lindex $finger 2] w]] != [number $finger_w]} { fail "$group: fingers of unequal width" }
        }
        set count 0
        foreach member $members { incr count [dict get [lindex $member 6] ng] }
        if {$count != [llength $fingers]} { fail "$group: [llength $fingers] fingers drawn, $count in the schematic" }
        lassign [gate_resistor $group $members $fingers] line inner
        lappend restored $line
    }
    foreach member $members {
        lassign $member name drain gate source bulk model values rf
        set share [expr {[number [dict get $values w]] / $width}]
        set nets [lmap net [list $drain $gate $source $bulk] { dict get $spelling [string tolower $net] }]
        set size "w=[dict get $values w] l=[dict get $values l] ng=[dict get $values ng]"
        set each 1
        if {$copies} {
            lset nets 1 $inner
            set each [dict get $values ng]
            set size "w=$finger_w l=[dict get $values l] ng=1 m=$each"
        }
        set line "$name [join $nets] $model"
        foreach {quantity net kind} [list ad $drain a pd $drain p as $source a ps $source p] {
            set net [string tolower $net]
            set value [expr {[dict exists $sum $net,$kind] ? [dict get $sum $net,$kind] * $share / $each : 0.0}]
            append line [format " %s=%.6g" $quantity $value]
        }
        append line " $size pre_layout=0"
        if {$rf} { append line " rfmode=1" }
        lappend restored $line
    }
    puts [format "restore_rfmode: %-28s %3d fingers into %2d units" $group \
        [llength [dict get $found $group]] [llength $members]]
}

# Give each extracted resistor and capacitor its schematic name, so that benches and the
# noise budget find R3, R4, RF3 and the others under the same names in both views. A
# passive is known by its model, nets and size; equal ones take the schematic's names in
# order. A resistor drawn as a series chain, joined by nets that the schematic lacks and
# nothing else touches, takes its device's name with _s1, _s2 ... A resistor with both
# ends on one net is a dummy and is named XDUMMY1, XDUMMY2 ...
set renamed [dict create]
set leftover {}
set shorted 0
foreach passive $extracted_passives {
    lassign $passive index name nets model values
    if {[string equal -nocase [lindex $nets 0] [lindex $nets 1]]} {
        dict set renamed $index XDUMMY[incr shorted]
        continue
    }
    set key [passive_key $model $nets [size $values $name]]
    if {[dict exists $passives $key] && [llength [dict get $passives $key]]} {
        set names [dict get $passives $key]
        dict set renamed $index [lindex $names 0]
        dict set passives $key [lrange $names 1 end]
    } else {
        lappend leftover $passive
    }
}

# Join the leftover resistors into chains through nets of their own
set joints [dict create]
foreach passive $leftover {
    lassign $passive index name nets
    if {[llength $nets] != 3} continue
    foreach net [lrange $nets 0 1] {
        set net [string tolower $net]
        if {![dict exists $schematic_nets $net]} { dict lappend joints $net $index }
    }
}
set chained 0
foreach passive $leftover {
    lassign $passive index name nets model values
    if {[dict exists $renamed $index] || [llength $nets] != 3} continue
    # Walk to one end of the chain, then along it to the other
    set by_index [dict create]
    foreach other $leftover { dict set by_index [lindex $other 0] $other }
    set chain [list $index]
    set ends {}
    foreach direction {0 1} {
        set at $index
        set net [string tolower [lindex $nets $direction]]
        while {[dict exists $joints $net] && [llength [dict get $joints $net]] == 2 && [dict get $touches $net] == 2} {
            set next [lsearch -inline -not -exact [dict get $joints $net] $at]
            if {$next eq "" || $next in $chain} break
            if {$direction} { lappend chain $next } else { set chain [linsert $chain 0 $next] }
            set next_nets [string tolower [lindex [dict get $by_index $next] 2]]
            set net [lindex [lsearch -inline -all -not -exact [lrange $next_nets 0 1] $net] 0]
            set at $next
        }
        lappend ends $net
    }
    if {[llength $chain] < 2} continue
    set length 0.0
    set first [dict get $by_index [lindex $chain 0]]
    set width [number [dict get [lindex $first 4] w]]
    set bulk [string tolower [lindex $first 2 2]]
    set alike 1
    foreach member $chain {
        lassign [dict get $by_index $member] - member_name member_nets member_model member_values
        if {$member_model ne $model || [string tolower [lindex $member_nets 2]] ne $bulk
                || abs([number [dict get $member_values w]] - $width) > 1e-3 * $width} { set alike 0 }
        set length [expr {$length + [number [dict get $member_values l]]}]
    }
    if {!$alike} continue
    set key [passive_key $model [list {*}$ends $bulk] [list [format %.4g $width] [format %.4g $length]]]
    if {![dict exists $passives $key] || ![llength [dict get $passives $key]]} continue
    set names [dict get $passives $key]
    set segment 0
    foreach member $chain { dict set renamed $member "[lindex $names 0]_s[incr segment]" }
    dict set passives $key [lrange $names 1 end]
    incr chained
}

# Every passive must have found its schematic device, and every device its passive
set strays {}
foreach passive $leftover {
    lassign $passive index name nets model values
    if {![dict exists $renamed $index]} {
        lappend strays "$name [join $nets] $model w=[dict get $values w] l=[dict get $values l]"
    }
}
if {[llength $strays]} { fail "no schematic device for the extracted [join $strays {; }]" }
set missing {}
dict for {key names} $passives {
    foreach name $names { lappend missing "$name ($key)" }
}
if {[llength $missing]} { fail "no extracted device for [join $missing {; }]" }
dict for {index name} $renamed {
    lset kept $index [regsub {^\S+} [lindex $kept $index] $name]
}
puts [format "restore_rfmode: named %d resistors and capacitors after the schematic, %d series chains, %d shorted dummies" \
    [expr {[dict size $renamed] - $shorted}] $chained $shorted]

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
