# Pribal core layout

# Size unit transistors by generator, finger width, length, fingers and units
array set fet {
    M1 {sg13_lv_nmos 4 0.13 15 8}
    M2 {sg13_lv_nmos 4 0.13 8 16}
    M7 {sg13_lv_nmos 4 0.13 8 8}
    M3 {sg13_lv_pmos 2 0.13 8 2}
    M4 {sg13_lv_pmos 2 0.13 9 4}
    M6 {sg13_lv_nmos 4 1 9 4}
    M5 {sg13_lv_nmos 4 1 2 1}
}

# Size resistor bars by width, length and bars in parallel
array set bar {
    R3   {2 3.75 1}
    R4   {2 3 3}
    R6   {2 2.4 6}
    R5   {2 7.2 1}
    RG6  {0.5 40 1}
    RCS  {0.5 10 1}
    RF3  {0.5 16 1}
    RF4  {0.5 16 2}
    RCM1 {0.5 96 1}
    RCM2 {0.5 96 1}
}

# Size MIM capacitors by width, length and units
array set mim {
    CIN {30 30 6}
    CF3 {30 30 1}
    CF4 {30 30 2}
    CG  {30 30 1}
    C6  {30 30 1}
    CXN {14 14 1}
}
set cin_columns 3

proc snap {x} { format %.3f [expr {round($x * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a via with pads along the layer direction, odd metals vertical and even ones horizontal
proc via {level x y {lower ""} {upper ""}} {
    set cut [expr {$level == 5 ? 0.31 : 0.1}]
    rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    foreach metal [list $level [expr {$level + 1}]] dir [list $lower $upper] {
        if {$dir eq ""} { set dir [expr {$metal % 2 ? "v" : "h"}] }
        if {$level == 5} {
            set long [expr {$metal == 6 ? 0.82 : 0.41}]
            set short $long
        } elseif {$dir eq "s"} {
            set long 0.2
            set short 0.2
        } else {
            set long 0.2
            set short 0.15
        }
        if {$dir eq "h"} { set hx $long; set hy $short } else { set hx $short; set hy $long }
        rect m$metal [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

# Stack vias with square pads on the inner metals, which keeps their minimum area
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        set lower [expr {$level == $low ? "" : "s"}]
        set upper [expr {$level + 1 == $high ? "" : "s"}]
        via $level $x $y $lower $upper
    }
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hwire {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc pin {name layer x y} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
}

proc place {def x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $def child 0 0 parent [snap $x] [snap $y]
}

# Call each generator once per size and place its cell again for every unit
proc generate {generator args} {
    global generated
    set key "$generator $args"
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$generator prototype {*}$args
        set generated($key) [instance list celldef prototype]
        select cell prototype
        delete
    }
    return $generated($key)
}

# Magic writes rppd without its EXTBlock, so give the cell one as a mask hint over its pSD
proc resistor {w l} {
    set def [generate rppd w $w l $l bar 0 guard 0]
    set hx [expr {$w / 2.0 + 0.18}]
    set hy [expr {$l / 2.0 + 0.61}]
    cellname property $def MASKHINTS_EXTBLOCK "-${hx}um -${hy}um ${hx}um ${hy}um"
    return $def
}

# Spread a units of A evenly among b units of B, in an order that reads the same both ways.
# Two odd counts cannot, so the last B slot then holds a dummy of B.
proc symmetric {a A b B} {
    set pad [expr {$a % 2 && $b % 2}]
    set n [expr {$a + $b + $pad}]
    set order [lrepeat $n $B]
    for {set j 0} {2 * $j < $a - 1} {incr j} {
        set position [expr {int(floor(($j + 0.5) * $n / double($a)))}]
        lset order $position $A
        lset order [expr {$n - 1 - $position}] $A
    }
    if {$a % 2} { lset order [expr {($n - 1) / 2}] $A }
    if {$pad} { lset order [lindex [lsearch -all -exact $order $B] end] dummy:$B }
    return $order
}

# Draw a tap ring on its centre line, an n-well ring with its well
proc tap_ring {kind x1 y1 x2 y2} {
    if {$kind eq "ntap"} {
        set diffusion nsd
        set contact nsc
        rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    } else {
        set diffusion psd
        set contact psc
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diffusion [expr {$a1 - 0.18}] [expr {$b1 - 0.18}] [expr {$a2 + 0.18}] [expr {$b2 + 0.18}]
        rect m1 [expr {$a1 - 0.13}] [expr {$b1 - 0.13}] [expr {$a2 + 0.13}] [expr {$b2 + 0.13}]
    }
    rect $contact [expr {$x1 + 0.5}] [expr {$y1 - 0.08}] [expr {$x2 - 0.5}] [expr {$y1 + 0.08}]
    rect $contact [expr {$x1 + 0.5}] [expr {$y2 - 0.08}] [expr {$x2 - 0.5}] [expr {$y2 + 0.08}]
    rect $contact [expr {$x1 - 0.08}] [expr {$y1 + 0.5}] [expr {$x1 + 0.08}] [expr {$y2 - 0.5}]
    rect $contact [expr {$x2 - 0.08}] [expr {$y1 + 0.5}] [expr {$x2 + 0.08}] [expr {$y2 - 0.5}]
}

set pitch_gap 0.6

# The kit's generator spaces fingers by the gate length and 0.38 um of contact and spacing
proc finger_pitch {l} { expr {$l + 0.38} }

proc unit_half {kind} {
    global unit
    lassign $unit($kind) def w l nf
    expr {$nf * [finger_pitch $l] / 2.0 + 0.15}
}

# Draw a row of unit transistors in its ring. Source and drain strips meet Metal2 tracks
# inside the diffusion and gate straps meet tracks beyond them. Each unit drops its three
# nets on Metal3 to the Metal4 buses beside the row, and the dummies at the ends are tied
# to the ring. A track ends with its unit, so it never runs over the strips of another
# device and only the buses join the units. A unit of one or two fingers drops its nets
# just beyond its ends.
proc mos_row {yc pattern tracks ring buses} {
    global unit pitch_gap
    set first [lindex $pattern 0]
    regsub {^dummy:} $first {} first
    set w [lindex $unit($first) 1]

    set total [expr {-$pitch_gap}]
    foreach item $pattern {
        regsub {^dummy:} $item {} kind
        lassign $unit($kind) def width l nf
        if {$width != $w} { error "the units of a row need one finger width" }
        set total [expr {$total + 2 * [unit_half $kind] + $pitch_gap}]
    }
    set x [snap [expr {-$total / 2.0}]]
    set left $x

    # place the tracks inside the diffusion
    set n [llength $tracks]
    set step [expr {max(0.51, min(1.0, ($w - 0.5) / $n))}]
    for {set i 0} {$i < $n} {incr i} {
        set track_y([lindex $tracks $i]) [snap [expr {$yc + (($n - 1) / 2.0 - $i) * $step}]]
    }

    # make room for the gate tracks
    set top_level 0
    set bottom_level 0
    foreach item $pattern {
        if {[string match dummy:* $item]} continue
        set level [lindex $unit($item) 7]
        set top_level [expr {max($top_level, $level)}]
        set bottom_level [expr {max($bottom_level, -$level)}]
    }
    set ring_top [snap [expr {$yc + $w / 2.0 + 0.9 + 0.6 * $top_level}]]
    set ring_bottom [snap [expr {$yc - $w / 2.0 - 0.9 - 0.6 * $bottom_level}]]
    set ring_left [snap [expr {$left - 0.9}]]
    set ring_right [snap [expr {$left + $total + 0.9}]]

    set drops [dict create]
    set gaps {}
    set position 0
    foreach item $pattern {
        regsub {^dummy:} $item {} kind
        lassign $unit($kind) def w l nf source drain gate level
        set half [unit_half $kind]
        set xu [snap [expr {$x + $half}]]
        set p [finger_pitch $l]
        place $def $xu $yc
        set bar_y [expr {$yc + $w / 2.0 + 0.22}]

        if {[string match dummy:* $item]} {
            # tie every strip and the gate of a dummy to the ring
            set side [expr {$position == 0 ? $ring_left : $ring_right}]
            for {set k 0} {$k <= $nf} {incr k} {
                via 1 [expr {$xu + ($k - $nf / 2.0) * $p}] $yc
            }
            hwire m2 $yc [expr {$xu - $nf * $p / 2.0}] $side
            hwire m2 $yc [expr {$xu + $nf * $p / 2.0}] $side
            via 1 $side $yc
            rect m1 $side [expr {$bar_y - 0.08}] [expr {$xu + ($side < $xu ? -1 : 1) * ($nf * $p / 2.0)}] [expr {$bar_y + 0.08}]
        } else {
            # wire units right of the centre line as mirror images
            set spans [dict create]
            set mirror [expr {$xu > 0.01 ? -1 : 1}]
            for {set k 0} {$k <= $nf} {incr k} {
                set strip [expr {$mirror > 0 ? $k : $nf - $k}]
                set net [expr {$strip % 2 ? $drain : $source}]
                set xk [expr {$xu + ($k - $nf / 2.0) * $p}]
                via 1 $xk $track_y($net)
                dict lappend spans $net $xk
            }

            # lift the gate strap on Metal1 to an outer track
            set sign [expr {$level > 0 ? 1 : -1}]
            set strap_y [expr {$yc + $sign * ($w / 2.0 + 0.22)}]
            set gate_y [snap [expr {$yc + $sign * ($w / 2.0 + 0.30 + 0.6 * (abs($level) - 1))}]]
            if {abs($level) > 1} {
                vwire m1 $xu $strap_y [expr {$gate_y + $sign * 0.15}]
            }
            via 1 $xu $gate_y h h
            set track_y(gate:$gate) $gate_y
            dict lappend spans gate:$gate $xu

            # drop the nets to their buses
            foreach net [list $source $drain $gate] track [list $source $drain gate:$gate] dx {-1.5 1.5 0.5} {
                set xd [snap [expr {$xu + $mirror * $dx * $p}]]
                via 2 $xd $track_y($track)
                vwire m3 $xd $track_y($track) [dict get $buses $net]
                via 3 $xd [dict get $buses $net]
                dict lappend drops $net $xd
                dict lappend spans $track $xd
            }

            # run each track over its unit
            dict for {track xs} $spans {
                hwire m2 $track_y($track) [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            }
        }
        set x [expr {$x + 2 * $half + $pitch_gap}]
        if {$position < [llength $pattern] - 1} {
            lappend gaps [snap [expr {$x - $pitch_gap / 2.0}]]
        }
        incr position
    }

    tap_ring $ring $ring_left $ring_bottom $ring_right $ring_top
    return [dict create left $ring_left right $ring_right bottom $ring_bottom top $ring_top \
        drops $drops gaps $gaps]
}

# Draw a Metal4 bus with its label
proc bus {net y x1 x2 {width 1.0}} {
    hwire m4 $y $x1 $x2 $width
    pin $net m4 [expr {($x1 + $x2) / 2.0}] $y
}

# Find the place nearest to x, in 0.1 um steps, that keeps margin from every drop in xs
proc clear {x xs {margin 0.8}} {
    for {set step 0} {$step < 200} {incr step} {
        set candidate [snap [expr {$x + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.1}]]
        set near 0
        foreach other $xs {
            if {abs($other - $candidate) < $margin} { set near 1; break }
        }
        if {!$near} { return $candidate }
    }
    error "no clear place near $x"
}

proc extent {xs} {
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

proc drops {name net} {
    global row
    set all [dict get $row($name) drops]
    expr {[dict exists $all $net] ? [dict get $all $net] : {}}
}

# Stand each resistor bar on its own bus with stacked vias and drop its other end to the far
# bus, clear of the drops of the row beside it. A dummy bar has both ends on the far bus.
proc bar_band {order nets far direction avoid} {
    global bar cell bus_y reach
    set widest 0
    foreach item $order {
        regsub {^dummy:} $item {} name
        set widest [expr {max($widest, [lindex $bar($name) 0])}]
    }
    set pitch [expr {2 * $widest + 2.5}]
    set mirrored [concat $avoid [lmap x $avoid { expr {-$x} }]]
    set x0 [expr {-($pitch * ([llength $order] - 1)) / 2.0}]
    foreach item $order {
        regsub {^dummy:} $item {} name
        set x [expr {$x0 < 0 ? -[clear [expr {-$x0}] $mirrored] : [clear $x0 $mirrored]}]
        set l [lindex $bar($name) 1]
        set near [dict get $nets $name]
        set yb [expr {$bus_y($near) + $direction * ($l / 2.0 + 0.24)}]
        place $cell($name) $x $yb
        set end [expr {$yb + $direction * ($l / 2.0 + 0.24)}]
        via 2 $x $end
        if {[string match dummy:* $item]} {
            via 2 $x $bus_y($near)
            vwire m3 $x $bus_y($near) $bus_y($far)
        } else {
            stack $x $bus_y($near) 2 4
            vwire m3 $x $end $bus_y($far)
            lappend reach($near) $x
        }
        via 3 $x $bus_y($far)
        lappend reach($far) $x
        set x0 [expr {$x0 + $pitch}]
    }
}

proc band_end {order nets direction} {
    global bar bus_y
    set ends {}
    foreach item $order {
        regsub {^dummy:} $item {} name
        lappend ends [expr {$bus_y([dict get $nets $name]) + $direction * ([lindex $bar($name) 1] + 0.48)}]
    }
    expr {$direction > 0 ? [tcl::mathfunc::max {*}$ends] : [tcl::mathfunc::min {*}$ends]}
}

# Generate the devices
puts "pribal_core: generating devices"
load pribal_core -silent
box values 0 0 0 0

foreach name [array names fet] {
    lassign $fet($name) generator w l nf count
    set cell($name) [generate $generator w $w l $l nf $nf guard 0 conn_gates 1 \
        viagate 0 viasrc 0 viadrn 0]
}
foreach name [array names bar] {
    lassign $bar($name) w l count
    set cell($name) [resistor $w $l]
}
foreach name [array names mim] {
    lassign $mim($name) w l count
    set cell($name) [generate cap_cmim w $w l $l]
}

# Connect the units by source, drain, gate and gate track level
foreach {name source drain gate level} {
    M1 IN  XP    VGCG  1
    M2 VSS Y     G2   -1
    M7 Y   XN    VGCG -1
    M3 VDD XP    G3    1
    M4 VDD XN    G4    2
    M6 S6  IN    G6    1
    M5 S5  ISINK ISINK -1
} {
    lassign $fet($name) generator w l nf count
    set unit($name) [list $cell($name) $w $l $nf $source $drain $gate $level]
}

set bus_pitch 1.6
proc fet_width {name} { global fet; lindex $fet($name) 1 }

# Widen the gaps beside the output buses to cut their load. G4 follows XP and G3 follows XN,
# so the same gap between those two keeps the outputs from coupling.
set rf_gap 2.0

# Place the sink mirror in common centroid above its degeneration bars
puts "pribal_core: placing rows"
set bus_y(VSS0) 1.0
set bus_y(S6) [snap [expr {3.0 + max([lindex $bar(R6) 1], [lindex $bar(R5) 1] - $bus_pitch) + 0.85}]]
set bus_y(S5) [expr {$bus_y(S6) + $bus_pitch}]
set bus_y(ISINK) [expr {$bus_y(S5) + $bus_pitch}]

set w [fet_width M6]
set ring_bottom [expr {$bus_y(ISINK) + 1.3}]
set yc [snap [expr {$ring_bottom + $w / 2.0 + 0.9 + 0.6}]]
set bus_y(G6) [snap [expr {$yc + $w / 2.0 + 0.9 + 0.6 + 1.3}]]
set bus_y(IN2) [expr {$bus_y(G6) + $bus_pitch}]
set half6 [expr {[lindex $fet(M6) 4] / 2}]
set pattern [concat dummy:M6 [lrepeat $half6 M6] [lrepeat [lindex $fet(M5) 4] M5] \
    [lrepeat [expr {[lindex $fet(M6) 4] - $half6}] M6] dummy:M6]
set row(sink) [mos_row $yc $pattern {IN ISINK S6 S5} ptap \
    [dict create IN $bus_y(IN2) ISINK $bus_y(ISINK) S6 $bus_y(S6) S5 $bus_y(S5) G6 $bus_y(G6)]]

# clear the bars of the S5 and S6 drops only, the ones that reach their stacks, to keep R5 on the centre line
bar_band [symmetric [lindex $bar(R5) 2] R5 [lindex $bar(R6) 2] R6] {R5 S5 R6 S6} VSS0 -1 \
    [concat [drops sink S5] [drops sink S6]]

# Place the input capacitor array
set bus_y(XCM) [expr {$bus_y(IN2) + $bus_pitch}]
lassign $mim(CIN) cin_w cin_l cin_count
if {$cin_count % $cin_columns} { error "CIN units do not fill $cin_columns columns" }
set cin_rows [expr {$cin_count / $cin_columns}]
set mim_gap 3.0
set cin_bottom [snap [expr {$bus_y(XCM) + 4.5}]]
set cin_top [expr {$cin_bottom + $cin_rows * $cin_l + ($cin_rows - 1) * $mim_gap}]
set cin_half [expr {($cin_columns * $cin_w + ($cin_columns - 1) * $mim_gap) / 2.0}]
for {set c 0} {$c < $cin_columns} {incr c} {
    set xc [snap [expr {($c - ($cin_columns - 1) / 2.0) * ($cin_w + $mim_gap)}]]
    for {set r 0} {$r < $cin_rows} {incr r} {
        set yc [snap [expr {$cin_bottom + $cin_l / 2.0 + $r * ($cin_l + $mim_gap)}]]
        place $cell(CIN) $xc $yc
        set cin_x($c) $xc
        set cin_y($r) $yc
    }
}

# join top plates on TopMetal1 and bottom plates on Metal5, away from each other
for {set c 0} {$c < $cin_columns} {incr c} {
    for {set r 0} {$r < $cin_rows} {incr r} {
        if {$c + 1 < $cin_columns} {
            rect m6 [expr {$cin_x($c) + $cin_w / 2.0 - 0.3}] [expr {$cin_y($r) - 2.0}] \
                [expr {$cin_x([expr {$c + 1}]) - $cin_w / 2.0 + 0.3}] [expr {$cin_y($r) + 2.0}]
            rect m5 [expr {$cin_x($c) + $cin_w / 2.0}] [expr {$cin_y($r) + $cin_l / 4.0 - 1.0}] \
                [expr {$cin_x([expr {$c + 1}]) - $cin_w / 2.0}] [expr {$cin_y($r) + $cin_l / 4.0 + 1.0}]
        }
        if {$r + 1 < $cin_rows} {
            rect m6 [expr {$cin_x($c) - 2.0}] [expr {$cin_y($r) + $cin_l / 2.0 - 0.3}] \
                [expr {$cin_x($c) + 2.0}] [expr {$cin_y([expr {$r + 1}]) - $cin_l / 2.0 + 0.3}]
            rect m5 [expr {$cin_x($c) + $cin_w / 4.0 - 1.0}] [expr {$cin_y($r) + $cin_l / 2.0}] \
                [expr {$cin_x($c) + $cin_w / 4.0 + 1.0}] [expr {$cin_y([expr {$r + 1}]) - $cin_l / 2.0}]
        }
    }
}

set bus_y(IN) [expr {$cin_top + 4.0}]
set bus_y(G2) [expr {$bus_y(IN) + $bus_pitch}]
set bus_y(VSS1) [expr {$bus_y(G2) + $bus_pitch}]

# tap the top plates down to the sink and up to the input stage, the bottom plates up to G2
proc top_tap {x plate land bus} {
    rect m6 [expr {$x - 1.5}] $plate [expr {$x + 1.5}] $land
    via 5 $x $land
    rect m5 [expr {$x - 0.5}] $land [expr {$x + 0.5}] $bus
    via 4 $x $bus
}
set last [expr {$cin_rows - 1}]
for {set c 0} {$c < $cin_columns} {incr c} {
    set x $cin_x($c)
    top_tap $x [expr {$cin_y(0) - $cin_l / 2.0 + 0.5}] [expr {$cin_bottom - 2.5}] $bus_y(IN2)
    top_tap $x [expr {$cin_y($last) + $cin_l / 2.0 - 0.5}] [expr {$cin_top + 2.5}] $bus_y(IN)
    set xg [expr {$x + $cin_w / 4.0}]
    rect m5 [expr {$xg - 0.5}] [expr {$cin_y($last) + $cin_l / 2.0}] [expr {$xg + 0.5}] $bus_y(G2)
    via 4 $xg $bus_y(G2)
    lappend reach(IN2) $x
    lappend reach(IN) $x
    lappend reach(G2) $xg
}

# Place the decoupling of VGCG on the left and of G6 on the right
lassign $mim(CG) cg_w cg_l
set side_x [snap [expr {$cin_half + 4.0 + 0.6 + $cg_w / 2.0 + 0.6}]]
set side_y [snap [expr {($cin_bottom + $cin_top) / 2.0}]]
place $cell(CG) -$side_x $side_y
place $cell(C6) $side_x $side_y
set plate_half [expr {$cg_w / 2.0 + 0.6}]

# feed the CS gate bias on the left
lassign $bar(RCS) rcs_w rcs_l
set rcs_x [snap [expr {-$cin_half - 2.5}]]
set rcs_y [expr {$bus_y(G2) - $rcs_l / 2.0 - 0.24}]
place $cell(RCS) $rcs_x $rcs_y
stack $rcs_x $bus_y(G2) 2 4
lappend reach(G2) $rcs_x
set vbcs_y [expr {$rcs_y - $rcs_l / 2.0 - 0.24}]
rect m2 [expr {$rcs_x - 0.3}] [expr {$vbcs_y - 0.3}] [expr {$rcs_x + 0.3}] [expr {$vbcs_y + 0.3}]
pin VBCS m2 $rcs_x $vbcs_y

# filter the sink gate on the right
lassign $bar(RG6) rg6_w rg6_l
set rg6_x [snap [expr {$side_x + $plate_half + 2.0}]]
set rg6_y [expr {$bus_y(ISINK) + $rg6_l / 2.0 + 0.24}]
place $cell(RG6) $rg6_x $rg6_y
stack $rg6_x $bus_y(ISINK) 2 4
set rg6_top [expr {$rg6_y + $rg6_l / 2.0 + 0.24}]
via 2 $rg6_x $rg6_top
vwire m3 $rg6_x $rg6_top $bus_y(G6)
via 3 $rg6_x $bus_y(G6)
lappend reach(ISINK) $rg6_x
lappend reach(G6) $rg6_x

# tap C6 down to G6 and both bottom plates to the VSS spines
set side_bottom [expr {$side_y - $cg_l / 2.0}]
set side_top [expr {$side_y + $cg_l / 2.0}]
top_tap $side_x [expr {$side_bottom + 0.5}] [expr {$side_bottom - 2.5}] $bus_y(G6)
lappend reach(G6) $side_x
set vss_x [snap [expr {$rg6_x + 2.5}]]
foreach sign {-1 1} {
    rect m5 [expr {$sign * ($side_x + $plate_half - 0.5)}] [expr {$side_y - 1.0}] \
        [expr {$sign * ($side_x + $plate_half + 1.5)}] [expr {$side_y + 1.0}]
    via 4 [expr {$sign * ($side_x + $plate_half + 1.0)}] $side_y
    hwire m4 $side_y [expr {$sign * ($side_x + $plate_half + 0.6)}] [expr {$sign * $vss_x}] 1.0
    via 3 [expr {$sign * $vss_x}] $side_y
}

# Interdigitate the common-gate and common-source units
set w [fet_width M1]
set yc [snap [expr {$bus_y(VSS1) + 1.3 + $w / 2.0 + 0.9 + 0.6}]]
set bus_y(XP) [snap [expr {$yc + $w / 2.0 + 0.9 + 0.6 + 1.3}]]
set bus_y(Y) [expr {$bus_y(XP) + $bus_pitch + $rf_gap}]
set bus_y(VGCG) [expr {$bus_y(Y) + $bus_pitch}]
set pattern [concat dummy:M2 [symmetric [lindex $fet(M1) 4] M1 [lindex $fet(M2) 4] M2] dummy:M2]
set row(gain) [mos_row $yc $pattern {XP Y VSS IN} ptap \
    [dict create XP $bus_y(XP) Y $bus_y(Y) VGCG $bus_y(VGCG) IN $bus_y(IN) G2 $bus_y(G2) VSS $bus_y(VSS1)]]

# Place the cascode units
set w [fet_width M7]
set yc [snap [expr {$bus_y(VGCG) + 1.3 + $w / 2.0 + 0.9 + 0.6}]]
set cascode_top [expr {$yc + $w / 2.0 + 0.9}]
lassign $mim(CXN) cxn_w cxn_l
set cxn_bottom [snap [expr {$cascode_top + 0.4}]]
set cxn_top [expr {$cxn_bottom + $cxn_l}]
set bus_y(XN2) [snap [expr {$cxn_top + 3.5}]]
set bus_y(XP2) [expr {$bus_y(XN2) + $bus_pitch}]
set pattern [concat dummy:M7 [lrepeat [lindex $fet(M7) 4] M7] dummy:M7]
set row(cascode) [mos_row $yc $pattern {XN Y} ptap \
    [dict create XN $bus_y(XN2) Y $bus_y(Y) VGCG $bus_y(VGCG)]]

# Shunt XN on the centre line between the cascode drains and their bus
place $cell(CXN) 0 [expr {$cxn_bottom + $cxn_l / 2.0}]
foreach sign {-1 1} {
    set x [expr {$sign * $cxn_w / 4.0}]
    top_tap $x [expr {$cxn_top - 0.5}] [expr {$cxn_top + 2.5}] $bus_y(XN2)
    lappend reach(XN2) $x
}

# ground the bottom plate on the cascode ring, clear of the drain drops
set drains [drops cascode XN]
set ground_x [clear [expr {$cxn_w / 4.0}] [concat $drains [lmap x $drains { expr {-$x} }]]]
foreach sign {-1 1} {
    set x [expr {$sign * $ground_x}]
    stack $x $cascode_top 1 5
    rect m5 [expr {$x - 0.5}] [expr {$cascode_top - 0.2}] [expr {$x + 0.5}] [expr {$cxn_bottom + 0.5}]
}

# Stand the load resistors on the output buses, XP in the middle
set load_order [symmetric [lindex $bar(R3) 2] R3 [lindex $bar(R4) 2] R4]
set load_nets {R3 XP2 R4 XN2}
set bus_y(VDD) [snap [expr {[band_end $load_order $load_nets 1] + 1.5}]]

# Mirror the triode loads about the centre line
set w [fet_width M3]
set yc [snap [expr {$bus_y(VDD) + 1.3 + $w / 2.0 + 0.9}]]
set bus_y(XP3) [snap [expr {$yc + $w / 2.0 + 0.9 + 1.2 + 1.3}]]
set bus_y(G4) [expr {$bus_y(XP3) + $bus_pitch}]
set bus_y(G3) [expr {$bus_y(G4) + $bus_pitch + $rf_gap}]
set bus_y(XN3) [expr {$bus_y(G3) + $bus_pitch}]
set pattern [concat dummy:M4 [symmetric [lindex $fet(M3) 4] M3 [lindex $fet(M4) 4] M4] dummy:M4]
set row(load) [mos_row $yc $pattern {XP VDD XN} ntap \
    [dict create XP $bus_y(XP3) XN $bus_y(XN3) VDD $bus_y(VDD) G3 $bus_y(G3) G4 $bus_y(G4)]]
bar_band $load_order $load_nets VDD 1 \
    [concat [drops load VDD] [drops cascode XN]]

# Stand the feedback resistors on the gate buses, RF3 in the middle
set feed_order [symmetric [lindex $bar(RF3) 2] RF3 [lindex $bar(RF4) 2] RF4]
set feed_nets {RF3 G3 RF4 G4}
set bus_y(VBP) [snap [expr {[band_end $feed_order $feed_nets 1] + 1.5}]]
bar_band $feed_order $feed_nets VBP 1 [concat {*}[dict values [dict get $row(load) drops]]]
set bus_y(C4) [expr {$bus_y(VBP) + $bus_pitch}]

# Place the coupling capacitors, CF3 in the middle
lassign $mim(CF3) cf_w cf_l
set cf_bottom [snap [expr {$bus_y(C4) + 4.5}]]
set cf_y [expr {$cf_bottom + $cf_l / 2.0}]
set order [symmetric [lindex $mim(CF3) 2] CF3 [lindex $mim(CF4) 2] CF4]
set pitch [expr {$cf_w + 4.0}]
set x0 [expr {-($pitch * ([llength $order] - 1)) / 2.0}]
foreach name $order {
    place $cell($name) $x0 $cf_y
    # tap the top plate on the inner side and the bottom plate on the outer side
    set inward [expr {$x0 > 0.1 ? -1 : 1}]
    set xt [expr {$x0 + $inward * $cf_w / 4.0}]
    set xb [expr {$x0 - $inward * $cf_w / 4.0}]
    if {$name eq "CF3"} {
        top_tap $xt [expr {$cf_bottom + 0.5}] [expr {$cf_bottom - 2.5}] $bus_y(XN3)
        lappend reach(XN3) $xt
        set net G3
    } else {
        top_tap $xt [expr {$cf_bottom + 0.5}] [expr {$cf_bottom - 2.5}] $bus_y(XP3)
        lappend reach(XP3) $xt
        set net C4
    }
    rect m5 [expr {$xb - 0.5}] [expr {$cf_bottom + 0.2}] [expr {$xb + 0.5}] $bus_y($net)
    via 4 $xb $bus_y($net)
    lappend reach($net) $xb
    set x0 [expr {$x0 + $pitch}]
}
set cf_top [expr {$cf_bottom + $cf_l}]

# Run the output and VSS spines on Metal3 beside the narrow rows
puts "pribal_core: wiring"
set narrow [expr {max([dict get $row(cascode) right], [dict get $row(load) right])}]
set xp_x [snap [expr {$narrow + 1.5}]]
set xn_x [snap [expr {$xp_x + 0.3 + $rf_gap}]]
set vg_x [snap [expr {[dict get $row(gain) right] + 1.5}]]
set rcm_x [snap [expr {$vss_x + 2.5}]]
foreach sign {-1 1} {
    set x [expr {$sign * $xp_x}]
    vwire m3 $x $bus_y(XP) $bus_y(XP3)
    foreach net {XP XP2 XP3} { via 3 $x $bus_y($net); lappend reach($net) $x }
    set x [expr {$sign * $xn_x}]
    vwire m3 $x $bus_y(XN2) $bus_y(XN3)
    foreach net {XN2 XN3} { via 3 $x $bus_y($net); lappend reach($net) $x }
    set x [expr {$sign * $vss_x}]
    vwire m3 $x $bus_y(VSS0) $bus_y(VSS1)
    foreach net {VSS0 VSS1} { via 3 $x $bus_y($net); lappend reach($net) $x }
}

# Bring VGCG down to its decoupling capacitor
set land [expr {$side_top + 2.5}]
rect m6 [expr {-$vg_x - 1.5}] [expr {$side_top - 0.5}] [expr {-$vg_x + 1.5}] $land
via 5 -$vg_x $land
rect m5 [expr {-$vg_x - 0.5}] $land [expr {-$vg_x + 0.5}] [expr {$land + 1.5}]
stack -$vg_x [expr {$land + 1.5}] 3 5
vwire m3 -$vg_x [expr {$land + 1.5}] $bus_y(VGCG)
via 3 -$vg_x $bus_y(VGCG)
lappend reach(VGCG) -$vg_x

# Place the common-mode sense bars on the far sides and join them at the bottom
lassign $bar(RCM1) rcm_w rcm_l
foreach name {RCM1 RCM2} sign {-1 1} net {XP2 XN2} {
    set x [expr {$sign * $rcm_x}]
    set yb [expr {$bus_y($net) - $rcm_l / 2.0 - 0.24}]
    place $cell($name) $x $yb
    stack $x $bus_y($net) 2 4
    lappend reach($net) $x
    set low [expr {$yb - $rcm_l / 2.0 - 0.24}]
    via 2 $x $low
    vwire m3 $x [expr {min($low, $bus_y(XCM)) - 0.2}] [expr {max($low, $bus_y(XCM)) + 0.2}] 0.4
    via 3 $x $bus_y(XCM)
    lappend reach(XCM) $x
}

# Tie the rings to their supplies
foreach name {sink gain load} net {VSS0 VSS1 VDD} {
    foreach x [list [expr {[dict get $row($name) left] + 1.0}] [expr {[dict get $row($name) right] - 1.0}]] {
        set y [dict get $row($name) bottom]
        stack $x $y 1 3
        vwire m3 $x $y $bus_y($net)
        via 3 $x $bus_y($net)
        lappend reach($net) $x
    }
}
# tie the cascode ring to the gain ring through a gap between gain units
foreach edge [list [expr {[dict get $row(cascode) left] + 1.5}] [expr {[dict get $row(cascode) right] - 1.5}]] {
    set best {}
    foreach gap [dict get $row(gain) gaps] {
        if {$best eq {} || abs($gap - $edge) < abs($best - $edge)} { set best $gap }
    }
    stack $best [dict get $row(cascode) bottom] 1 3
    stack $best [dict get $row(gain) top] 1 3
    vwire m3 $best [dict get $row(gain) top] [dict get $row(cascode) bottom]
}

# Draw the buses over all that they reach
foreach {net label source} {
    VSS0  VSS   {}
    S6    S6    {sink S6}
    S5    S5    {sink S5}
    ISINK ISINK {sink ISINK}
    G6    G6    {sink G6}
    IN2   IN    {sink IN}
    XCM   XCM   {}
    IN    IN    {gain IN}
    G2    G2    {gain G2}
    VSS1  VSS   {gain VSS}
    XP    XP    {gain XP}
    Y     Y     {gain Y cascode Y}
    VGCG  VGCG  {gain VGCG cascode VGCG}
    XN2   XN    {cascode XN}
    XP2   XP    {}
    VDD   VDD   {load VDD}
    XP3   XP    {load XP}
    XN3   XN    {load XN}
    G4    G4    {load G4}
    G3    G3    {load G3}
    VBP   VBP   {}
    C4    C4    {}
} {
    set xs [expr {[info exists reach($net)] ? $reach($net) : {}}]
    foreach {name port} $source { lappend xs {*}[drops $name $port] }
    lassign [extent $xs] x1 x2
    bus $label $bus_y($net) [expr {$x1 - 0.5}] [expr {$x2 + 0.5}]
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pribal_core: %.2f um by %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
file mkdir build/layout
gds write build/layout/pribal_core.gds
puts "pribal_core: wrote build/layout/pribal_core.gds"
quit -noprompt
