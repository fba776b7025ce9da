# Pribal core layout

# Size the XN shunt here, it may still change
set cxn_w 18.5
set cxn_l 18.5

# Set the width of the feedback bars
set rf_w 0.5

proc snap {x} { format %.3f [expr {round($x * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 {width 0.3}} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# Draw a via with pads along the layer direction, odd metals vertical and even ones horizontal
proc via {level x y {lower ""} {upper ""}} {
    set cut [expr {$level == 5 ? 0.31 : 0.1}]
    rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    foreach metal [list $level [expr {$level + 1}]] dir [list $lower $upper] {
        if {$dir eq ""} { set dir [expr {$metal % 2 ? "v" : "h"}] }
        set hx [expr {$level == 5 ? ($metal == 6 ? 0.82 : 0.41) : ($dir eq "v" ? 0.15 : 0.2)}]
        set hy [expr {$level == 5 ? $hx : ($dir eq "h" ? 0.15 : 0.2)}]
        rect m$metal [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

# Stack vias with square pads on the inner metals, which keeps their minimum area
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        via $level $x $y [expr {$level == $low ? "" : "s"}] [expr {$level + 1 == $high ? "" : "s"}]
    }
}

# Drop from a Metal2 track to a Metal4 bus on Metal3
proc drop {x y bus} {
    via 2 $x $y
    vwire m3 $x $y $bus
    via 3 $x $bus
}

proc pin {name layer x y} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
}

proc cell_at {def x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $def child 0 0 parent [snap $x] [snap $y]
}

proc device {generator args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator prototype {*}$args
    set def [instance list celldef prototype]
    select cell prototype
    delete
    return $def
}

# Magic writes rppd without its EXTBlock, so give the cell one as a mask hint over its pSD
proc resistor {w l} {
    set def [device rppd w $w l $l bar 0 guard 0]
    set hx [expr {$w / 2.0 + 0.18}]
    set hy [expr {$l / 2.0 + 0.61}]
    cellname property $def MASKHINTS_EXTBLOCK "-${hx}um -${hy}um ${hx}um ${hy}um"
    return $def
}

# Draw a tap ring on its centre line with a Metal4 bus strapped along each long side
proc ring {kind x1 y1 x2 y2 straps} {
    lassign [expr {$kind eq "ntap" ? "nsd nsc" : "psd psc"}] diffusion contact
    if {$kind eq "ntap"} { rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}] }
    foreach {a1 b1 a2 b2 along} [list $x1 $y1 $x2 $y1 x  $x1 $y2 $x2 $y2 x  $x1 $y1 $x1 $y2 y  $x2 $y1 $x2 $y2 y] {
        rect $diffusion [expr {$a1 - 0.18}] [expr {$b1 - 0.18}] [expr {$a2 + 0.18}] [expr {$b2 + 0.18}]
        rect m1 [expr {$a1 - 0.13}] [expr {$b1 - 0.13}] [expr {$a2 + 0.13}] [expr {$b2 + 0.13}]
        set dx [expr {$along eq "x" ? -0.5 : 0.08}]
        set dy [expr {$along eq "y" ? -0.5 : 0.08}]
        rect $contact [expr {$a1 - $dx}] [expr {$b1 - $dy}] [expr {$a2 + $dx}] [expr {$b2 + $dy}]
    }
    foreach y [list $y1 $y2] {
        hwire m4 $y $x1 $x2 1.0
        foreach x $straps { stack $x $y 1 4 }
    }
}

# Draw one unit: a track over its drain strips and one over its source strips, the gate
# strap fed at both ends from a gate line, and drops to the drain, source and gate buses
proc mos {def x y nf pitch half gate drops drain_bus source_bus {gate_dx 0} {gate_bus ""}} {
    cell_at $def $x $y
    set end [expr {$nf * $pitch / 2.0}]
    set track [expr {$half / 2.0}]
    set flip [expr {$nf % 2 && $x > 0}]
    for {set k 0} {$k <= $nf} {incr k} {
        via 1 [expr {$x - $end + $k * $pitch}] [expr {$y + (($k + $flip) % 2 ? $track : -$track)}]
    }
    hwire m2 [expr {$y + $track}] [expr {$x - $end - 0.2}] [expr {$x + $end + 0.2}]
    hwire m2 [expr {$y - $track}] [expr {$x - $end - 0.2}] [expr {$x + $end + 0.2}]
    set gate_y [expr {$y + $gate * ($half + 0.3)}]
    via 1 [expr {$x - $end}] $gate_y h h
    via 1 [expr {$x + $end}] $gate_y h h
    hwire m2 $gate_y [expr {$x - $end - 0.2}] [expr {$x + $end + 0.2}]
    foreach dx $drops {
        drop [expr {$x + $dx}] [expr {$y + $track}] $drain_bus
        drop [expr {$x + $dx}] [expr {$y - $track}] $source_bus
    }
    if {$gate_bus ne ""} {
        drop [expr {$x > 0 ? $x - $gate_dx : $x + $gate_dx}] $gate_y $gate_bus
    }
}

# Tie every strip and both gate straps of a row-end dummy to the ring side at ring_x
proc dummy {def x y nf pitch half ring_x} {
    cell_at $def $x $y
    set end [expr {$nf * $pitch / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        via 1 [expr {$x - $end + $k * $pitch}] $y
    }
    hwire m2 $y [expr {$ring_x > $x ? $x - $end - 0.2 : $x + $end + 0.2}] $ring_x 0.4
    via 1 $ring_x $y
    foreach side {1 -1} {
        set strap [expr {$y + $side * ($half + 0.22)}]
        rect m1 $x [expr {$strap - 0.08}] $ring_x [expr {$strap + 0.08}]
    }
}

# Tap a MIM top plate with TopMetal1 out to a land, then on Metal5 to a bus
proc top_tab {x plate land bus} {
    rect m6 [expr {$x - 1.5}] $plate [expr {$x + 1.5}] $land
    via 5 $x $land
    vwire m5 $x $land $bus 1.0
    via 4 $x $bus
}

# Tap a MIM bottom plate on Metal5 down to a bus
proc bottom_tab {x edge bus} {
    vwire m5 $x $edge $bus 1.0
    via 4 $x $bus
}

# Generate the devices
puts "pribal_core: generating devices"
load pribal_core -silent
set cs [device sg13_lv_nmos w 4 l 0.13 nf 8 guard 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0]
set cg [device sg13_lv_nmos w 4 l 0.13 nf 16 guard 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0]
set sink [device sg13_lv_nmos w 4 l 0.5 nf 9 guard 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0]
set reference [device sg13_lv_nmos w 4 l 0.5 nf 3 guard 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0]
set load [device sg13_lv_pmos w 2.5 l 0.3 nf 2 guard 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0]
set load_bar [resistor 2 6]
set r6_bar [resistor 2 2.4]
set r5_bar [resistor 2 7.2]
set feedback_bar [resistor $rf_w 16]
set rcs_bar [resistor 0.5 10]
set rg6_bar [resistor 0.5 40]
set rcm_bar [resistor 0.5 96]
set mim [device cap_cmim w 30 l 30]
set mim_cf3 [device cap_cmim w 7 l 7]
set mim_cf4 [device cap_cmim w 7.2 l 7.2]
set mim_half [device cap_cmim w 30 l 15]
set mim_cxn [device cap_cmim w $cxn_w l $cxn_l]

# Interleave the CG and CS units, the CG ones two slots wide, with CS dummies at the ends
puts "pribal_core: drawing rows"
set x -70.0
set straps {}
foreach kind {D M2 M2 M2 M2 M2 M1 M2 M2 M2 M2 M2 M1 M2 M2 M2 M2 M2 M1 M2 M2 M2 M2 M2 D} {
    set slots [expr {$kind eq "M1" ? 2 : 1}]
    set xu [expr {$x + 2.5 * $slots}]
    switch $kind {
        D  { dummy $cs $xu 0 8 0.51 2.0 [expr {$xu < 0 ? -70.6 : 70.6}] }
        M1 { mos $cg $xu 0 16 0.51 2.0 1 {-2.04 2.04} 5.1 -5.1 0 8.3 }
        M2 { mos $cs $xu 0 8 0.51 2.0 -1 {0} 6.7 -3.5 1.0 -6.7 }
    }
    set x [expr {$x + 5.0 * $slots}]
    lappend straps $x
}
ring ptap -70.6 -3.5 70.6 3.5 [lrange $straps 0 end-1]
hwire m2 2.3 -39.3 39.3
hwire m2 -2.3 -64.8 64.8

# Draw the cascode units above
set x -30.0
set straps {}
foreach kind {D M7 M7 M7 M7 M7 M7 M7 M7 M7 M7 D} {
    set xu [expr {$x + 2.5}]
    switch $kind {
        D  { dummy $cs $xu 13.4 8 0.51 2.0 [expr {$xu < 0 ? -30.7 : 30.7}] }
        M7 { mos $cs $xu 13.4 8 0.51 2.0 -1 {0} 18.5 6.7 1.0 8.3 }
    }
    set x [expr {$x + 5.0}]
    lappend straps $x
}
ring ptap -30.7 9.9 30.7 16.9 [lrange $straps 0 end-1]
hwire m2 11.1 -24.8 24.8

# Draw the triode loads, M3 and M4 from one unit, M3 on the top gate line. Each unit drops
# 0.6 um outwards, clear of the ring straps and of the feedback bar drops over the centre.
set x -18.0
set straps {}
foreach kind {D M4 M4 M4 M3 M4 M4 M4 M4 M4 M3 M4 M4 M4 D} {
    set xu [expr {$x + 1.2}]
    set drops [expr {$xu < -0.1 ? -0.6 : $xu > 0.1 ? 0.6 : "-0.6 0.6"}]
    switch $kind {
        D  { dummy $load $xu 31.0 2 0.68 1.25 [expr {$xu < 0 ? -18.55 : 18.55}] }
        M3 { mos $load $xu 31.0 2 0.68 1.25 1 $drops 35.1 28.5 }
        M4 { mos $load $xu 31.0 2 0.68 1.25 -1 $drops 39.9 28.5 }
    }
    set x [expr {$x + 2.4}]
    lappend straps $x
}
ring ntap -18.55 28.5 18.55 33.5 [lrange $straps 0 end-1]

# Cross the gate lines out of the load ring and up to their buses
foreach {line x bus} {29.45 19.35 36.7  32.55 20.15 38.3} {
    hwire m2 $line [expr {-$x - 0.2}] [expr {$x + 0.2}]
    foreach side {-1 1} { drop [expr {$side * $x}] $line $bus }
}

# Draw the sink mirror in common centroid, M5 in the middle
set x -40.5
set straps {}
foreach kind {D M6 M6 M6 M5 M6 M6 M6 D} {
    set xu [expr {$x + 4.5}]
    switch $kind {
        D  { dummy $sink $xu -85.0 9 0.88 2.0 [expr {$xu < 0 ? -41.0 : 41.0}] }
        M6 { mos $sink $xu -85.0 9 0.88 2.0 -1 {0} -79.9 -90.1 }
        M5 { mos $reference $xu -85.0 3 0.88 2.0 1 {0} -78.3 -91.7 0 -78.3 }
    }
    set x [expr {$x + 9.0}]
    lappend straps $x
}
ring ptap -41.0 -88.5 41.0 -81.5 [lrange $straps 0 end-1]
hwire m2 -87.3 -73.2 41.7

# Stand the degeneration bars under the sink, R5 in the middle
puts "pribal_core: drawing passives"
foreach {name x} {R6 -11.1 R6 -7.4 R6 -3.7 R5 0 R6 3.7 R6 7.4 R6 11.1} {
    set half [expr {$name eq "R5" ? 3.84 : 1.44}]
    set yb [expr {-93.2 - $half}]
    cell_at [expr {$name eq "R5" ? $r5_bar : $r6_bar}] $x $yb
    drop $x -93.2 [expr {$name eq "R5" ? -91.7 : -90.1}]
    drop $x [expr {$yb - $half}] -102.5
}

# Stand the load bars between the output buses and VDD, R3 split across both ends and the
# centre slot left empty. The lower drops move 0.3 um outwards, which puts those at 7.2 um
# on the cascode drain vias.
foreach {name x} {R3 -18.0 R4 -14.4 R4 -10.8 R4 -7.2 R4 -3.6 R4 3.6 R4 7.2 R4 10.8 R4 14.4 R3 18.0} {
    cell_at $load_bar $x 23.54
    drop [expr {$x < 0 ? $x - 0.3 : $x + 0.3}] 20.3 [expr {$name eq "R3" ? 20.1 : 18.5}]
    drop $x 26.78 28.5
}

# Stand the feedback bars between the gate buses and VBP, RF3 in the middle. The bars and
# their bus stubs are spaced by the bar width, so that the rf_scale fault's 50 um bars fit.
# Each bar's lower contact sits at 41.5.
set rf_pitch [expr {$rf_w + 1.5}]
foreach {name x} [list RF4 [expr {-$rf_pitch}] RF3 0 RF4 $rf_pitch] {
    set bus [expr {$name eq "RF3" ? 38.3 : 36.7}]
    cell_at $feedback_bar $x 49.74
    drop $x 41.5 $bus
    drop $x 57.98 59.5
    hwire m4 $bus 0 $x 0.8
    hwire m4 59.5 0 $x 0.8
}

# Feed the CS gates from VBCS on the left
cell_at $rcs_bar -71.0 -11.94
stack -71.0 -6.7 2 4

# Filter the sink gate, up the left side and back down to the gate line
cell_at $rg6_bar -71.0 -55.76
drop -71.0 -76.0 -78.3
hwire m2 -35.52 -73.15 -70.85
via 2 -73.0 -35.52
vwire m3 -73.0 -87.3 -35.52
via 2 -73.0 -87.3

# Stand the common-mode sense bars at both far sides
foreach x {-79.0 79.0} bus {20.1 18.5} {
    cell_at $rcm_bar $x -27.24
    drop $x 21.0 $bus
    drop $x -75.48 -76.7
}

# Place the input capacitor array, joining top plates on TopMetal1 and bottom plates on Metal5
foreach y {-25.2 -58.2} {
    foreach x {-49.5 -16.5 16.5 49.5} { cell_at $mim $x $y }
    foreach x {-49.5 -16.5 16.5} {
        rect m6 [expr {$x + 14.7}] [expr {$y - 2.0}] [expr {$x + 18.3}] [expr {$y + 2.0}]
        rect m5 [expr {$x + 15.0}] [expr {$y + 6.5}] [expr {$x + 18.0}] [expr {$y + 8.5}]
    }
}
foreach x {-49.5 -16.5 16.5 49.5} {
    rect m6 [expr {$x - 2.0}] -43.5 [expr {$x + 2.0}] -39.9
    rect m5 [expr {$x + 6.5}] -43.2 [expr {$x + 8.5}] -40.2
    top_tab $x -10.7 -7.7 -5.1
    foreach dx {-8.0 8.0} { bottom_tab [expr {$x + $dx}] -10.1 -6.7 }
}
foreach x {-16.5 16.5} { top_tab $x -72.7 -75.7 -79.9 }

# Place the VGCG decoupling at both ends of the gain and cascode rows
foreach side {-1 1} {
    cell_at $mim_half [expr {$side * 52.0}] 17.5
    rect m6 [expr {$side * 34.4}] 10.0 [expr {$side * 37.7}] 13.0
    via 5 [expr {$side * 35.3}] 11.5
    vwire m5 [expr {$side * 35.3}] 8.1 11.9 1.0
    via 4 [expr {$side * 35.3}] 8.3
    rect m5 [expr {$side * 67.0}] 9.4 [expr {$side * 69.0}] 17.4
    foreach y {9.9 16.9} { via 4 [expr {$side * 68.5}] $y }
}

# Place the XN shunt right of the loads, its top plate on the XN spine and its bottom plate
# 0.7 um clear of CF4's Metal5 tap
cell_at $mim_cxn [expr {27.8 + $cxn_w / 2.0}] [expr {27.6 + $cxn_l / 2.0}]
rect m6 25.18 28.0 28.3 31.0
via 5 26.0 29.5
vwire m5 26.0 28.3 29.5 0.82
via 4 26.0 28.5
hwire m4 28.5 23.8 26.2 0.4
via 3 24.0 28.5
bottom_tab 30.0 27.5 16.9

# Place the sink gate decoupling right of the sink
cell_at $mim 59.0 -90.2
rect m6 40.6 -88.0 44.7 -84.6
via 5 41.5 -86.3
vwire m5 41.5 -87.3 -86.3 0.82
stack 41.5 -87.3 2 5
rect m5 74.0 -103.0 76.2 -81.0
foreach y {-102.5 -88.5 -81.5} { via 4 75.7 $y }

# Place the coupling capacitors, CF3 in the middle, each bottom plate's lower edge at 64.5
# and its top plate tapped from the centre; CF4's taps stay left of the XN shunt's plate
cell_at $mim_cf3 0 68.6
top_tab 0 68.6 63.0 39.9
foreach x {-3.6 3.6} { bottom_tab $x 65.0 38.3 }
foreach side {-1 1} {
    cell_at $mim_cf4 [expr {$side * 28.5}] 68.7
    top_tab [expr {$side * 26.0}] 68.7 63.0 35.1
    bottom_tab [expr {$side * 30.9}] 65.0 61.1
}

# Run the buses, each over all that it reaches
puts "pribal_core: wiring"
foreach {net y x1 x2 width} {
    VSS   -102.5 -77.5  77.5 1.0
    S5     -91.7  -1.0   1.0 0.8
    S6     -90.1 -27.5  27.5 0.8
    VSS    -88.5 -77.5  77.5 1.0
    VSS    -81.5 -77.5  77.5 1.0
    IN     -79.9 -27.5  27.5 0.8
    ISINK  -78.3 -71.3   0.5 0.8
    XCM    -76.7 -79.3  79.3 0.8
    G2      -6.7 -71.3  62.0 0.8
    IN      -5.1 -52.5  52.5 0.8
    VSS     -3.5 -77.5  77.5 1.0
    VSS      3.5 -77.5  77.5 1.0
    XP       5.1 -37.5  37.5 0.8
    Y        6.7 -63.0  63.0 0.8
    VGCG     8.3 -36.0  36.0 0.8
    VSS      9.9 -77.5  77.5 1.0
    VSS     16.9 -77.5  77.5 1.0
    XN      18.5 -24.3  24.3 0.8
    XN      18.5  24.3  79.3 0.3
    XP      20.1 -32.1  32.1 0.8
    XP      20.1 -79.3 -32.1 0.3
    VDD     28.5 -18.8  18.8 1.0
    XP      35.1 -32.1  32.1 0.8
    G4      36.7 -22.8  22.8 0.8
    G3      38.3 -22.8  22.8 0.8
    XN      39.9 -24.3  24.3 0.8
    VBP     59.5  -3.0   3.0 0.8
    C4      61.1 -42.1  42.1 0.8
} {
    hwire m4 $y $x1 $x2 $width
    pin $net m4 [expr {($x1 + $x2) / 2.0}] $y
}
via 2 -71.0 -17.18
vwire m3 -71.0 -18.6 -17.18
pin VBCS m3 -71.0 -18.2
pin G6 m2 -60.0 -87.3

# Join the buses of one net with Metal3 spines at both sides
foreach {x y1 y2 taps} {
    77.5 -102.5 16.9 {-102.5 -88.5 -81.5 -3.5 3.5 9.9 16.9}
    31.8    5.1 35.1 {5.1 20.1 35.1}
    24.0   18.5 39.9 {18.5 39.9}
} {
    foreach side {-1 1} {
        vwire m3 [expr {$side * $x}] $y1 $y2 0.6
        foreach y $taps { via 3 [expr {$side * $x}] $y }
    }
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pribal_core: %.2f um by %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
file mkdir build/layout
gds write build/layout/pribal_core.gds
puts "pribal_core: wrote build/layout/pribal_core.gds"
quit -noprompt
