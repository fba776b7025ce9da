# Pribal leaf-cell schematics

namespace eval draw {
    variable folder [file dirname [file normalize [info script]]]
    variable symbols {
        rfn sg13g2_pr/sg13_lv_rf_nmos  rfp sg13g2_pr/sg13_lv_rf_pmos
        n   sg13g2_pr/sg13_lv_nmos     p   sg13g2_pr/sg13_lv_pmos
        r   sg13g2_pr/rppd             c   sg13g2_pr/cap_cmim
        cp  sg13g2_pr/cap_cpara
    }
    variable nmos_pins {{20 -30} {-20 0} {20 30} {20 0}}
    variable pmos_pins {{20 30} {-20 0} {20 -30} {20 0}}
    variable two_pins {{0 -30} {0 30}}
    variable lines {}
    variable label 0
    variable column 0
}

# Pin offsets of a kind
proc draw::pins {kind} {
    variable nmos_pins
    variable pmos_pins
    variable two_pins
    switch -- $kind {
        rfn - n {return $nmos_pins}
        rfp - p {return $pmos_pins}
        default {return $two_pins}
    }
}

# Attributes of one instance
proc draw::attributes {kind name size} {
    switch -- $kind {
        rfn - rfp - n - p {
            lassign $size w l ng
            set model [expr {$kind in {rfn n} ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            set text "name=$name l=$l w=$w ng=$ng m=1 model=$model spiceprefix=X"
            if {$kind eq "rfn"} {append text " rfmode=1 lvs_model=rfnmos"}
            if {$kind eq "rfp"} {append text " rfmode=1 lvs_model=rfpmos"}
            return $text
        }
        r {
            lassign $size w l
            return "name=$name w=$w l=$l model=rppd body=VSS spiceprefix=X b=0 m=1"
        }
        c {
            lassign $size w l
            return "name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X"
        }
        cp {
            return "name=$name model=cparasitic C=$size spiceprefix=X"
        }
    }
    error "unknown kind $kind for $name"
}

# Port pins down the left edge
proc draw::ports {list} {
    variable lines
    set y -280
    foreach {name direction} $list {
        set symbol [dict get {io iopin i ipin o opin} $direction]
        lappend lines [format {C {%s.sym} -380 %d 0 0 {name=p_%s lab=%s}} $symbol $y [string tolower $name] $name]
        incr y 30
    }
}

# One column of devices under a heading
proc draw::group {title rows} {
    variable lines
    variable symbols
    variable label
    variable column
    lappend lines [format {T {%s} %d -300 0 0 0.4 0.4 {}} $title $column]
    set y -220
    set previous ""
    foreach row [split $rows \n] {
        if {[string trim $row] eq ""} continue
        lassign $row kind name nets size reason
        if {[llength $nets] != [llength [pins $kind]]} {
            error "$name: [llength $nets] nets for a $kind device"
        }

        # Partners without a reason of their own point at the first device
        if {$reason eq "" && $previous ne ""} {
            set reason "as $previous"
        } elseif {$reason ne ""} {
            set previous $name
        }

        set x [expr {$column + 40}]
        set symbol [dict get $symbols $kind]
        lappend lines [format {C {%s.sym} %d %d 0 0 {%s}} $symbol $x $y [attributes $kind $name $size]]
        foreach offset [pins $kind] net $nets {
            lassign $offset dx dy
            set mirror [expr {$dx > 0}]
            lappend lines [format {C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}} [expr {$x + $dx}] [expr {$y + $dy}] $mirror [incr label] $net]
        }
        lappend lines [format {T {%s} %d %d 0 0 0.25 0.25 {}} $reason [expr {$x + 110}] [expr {$y - 20}]]
        incr y 110
    }
    incr column 620
}

# Write one cell
proc draw::cell {name body} {
    variable lines
    variable label
    variable column
    variable folder
    set lines {
        {v {xschem version=3.4.7 file_version=1.2}}
        {G {}} {K {}} {V {}} {S {}} {E {}}
    }
    set label 0
    set column 0
    lappend lines [format {T {%s} -400 -340 0 0 0.6 0.6 {}} $name]
    lappend lines {T {Written by design/draw_cells.tcl from its device table; edit the table there} -400 -400 0 0 0.3 0.3 {}}
    namespace eval [namespace current] $body
    set path [file join $folder $name.sch]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $path"
}

# Device tables
# Each row is kind, name, nets in pin order, size and the reason for the size.
# Kinds: rfn and rfp are RF MOS (w l ng, rfmode=1), n and p plain MOS, r an
# rppd (w l), c a cap_cmim (w l) and cp a cparasitic wire load (C). Nets join
# through pin labels, so each schematic is a placement grid. Edit a table and
# run "make schematics" to write the .sch files again.
namespace eval draw {
    cell pribal_core {
        ports {VDD io VSS io IN io XP o XN o XCM o VGCG i VBCS i VBP i ISINK i G4 i F4 o}

        group {Common-gate stage and sink} {
            rfn M1   {XP VGCG IN VSS} {256u 0.18u 128} {1.4 mA; L of 0.18 um lowers gds1, which the DF multiplies into the input resistance}
            rfn M6   {IN G6 VSS VSS} {168u 1u 84} {1.4 mA sink; long channel keeps gm6 low, Vdsat under the 0.3 V at IN}
            n   M5   {ISINK ISINK VSS VSS} {6u 1u 3} {diode, 1/28 of M6 for the 50 uA from the bias}
            r   R6   {ISINK G6} {0.5u 40u} {21 kohm with C6 keeps mirror noise off the sink gate}
            c   C6   {G6 VSS} {30u 30u} {1.35 pF}
            c   CG   {VGCG VSS} {30u 30u} {VGCG decoupling at the CG and cascode gates}
        }

        group {Cascoded common-source stage} {
            rfn M2   {Y G2 VSS VSS} {384u 0.13u 192} {4.4 mA, 32 times the bias replica; no wider, its gate load sets S11 at 1.4 GHz}
            rfn M7   {XN VGCG Y VSS} {192u 0.13u 96} {cascode: holds M2 drain where the replica drain sits and cuts Miller load on CIN}
            c   CIN  {IN G2} {66u 66u} {6.5 pF, 8 times the 0.8 pF gate load of M2 and M7}
            r   RCS  {VBCS G2} {0.5u 10u} {5.2 kohm, 4.6 MHz corner with CIN}
        }

        group {Triode loads and cross-coupling} {
            rfp M3   {XP G3 VDD VDD} {16u 0.13u 8} {1.4 mA at 0.25 V drop, triode; minimum L for bandwidth}
            rfp M4   {XN G4 VDD VDD} {60u 0.13u 30} {3.75 times M3: n = 3 plus the CG output conductance, for balance}
            c   CF3  {XN G3} {30u 30u} {1.35 pF, over 10 times the M3 gate}
            c   CF4  {XP F4} {52u 52u} {4.1 pF, 3 times CF3; F4 and G4 meet at the top level, the DF loop-break point}
            r   RF3  {G3 VBP} {0.5u 16u} {8.3 kohm, 14 MHz corner with CF3}
            r   RF4  {F4 VBP} {1.5u 16u} {2.8 kohm, RF3 over 3}
        }

        group {Common-mode sense and wire loads} {
            r   RCM1 {XP XCM} {0.5u 96u} {50 kohm averaging pair}
            r   RCM2 {XN XCM} {0.5u 96u} {}
            cp  CP1  {IN VSS} {20f} {estimated wire loads}
            cp  CP2  {XP VSS} {20f} {}
            cp  CP3  {XN VSS} {20f} {}
            cp  CP4  {G2 VSS} {10f} {}
            cp  CP5  {G3 VSS} {10f} {}
            cp  CP6  {G4 VSS} {10f} {}
        }
    }

    cell pribal_bias {
        ports {VDD io VSS io IBIAS i XCM i VGCG o VBCS o VBP o ISINK o VBF o}

        group {Reference mirrors} {
            n   N0   {IBIAS IBIAS VSS VSS} {10u 1u 5} {50 uA reference diode}
            n   N1   {PD IBIAS VSS VSS} {10u 1u 5} {50 uA to the PMOS diode}
            n   N2   {REF IBIAS VSS VSS} {2u 1u 1} {10 uA through RREF}
            n   N3   {TAIL IBIAS VSS VSS} {4u 1u 2} {20 uA amplifier tail}
            p   P0   {PD PD VDD VDD} {10u 1u 5} {PMOS diode, 50 uA}
            p   P1   {GR PD VDD VDD} {8.8u 1u 4} {44 uA, 1/32 of the CG current}
            p   P2   {BR PD VDD VDD} {26u 1u 13} {130 uA, 1/32 of the CS current}
            p   P3   {ISINK PD VDD VDD} {10u 1u 5} {50 uA to the sink diode in the core}
            p   P4   {FR PD VDD VDD} {10u 1u 5} {50 uA to the follower sink diode}
        }

        group {Replicas} {
            n   M1R  {GR GR INR VSS} {8u 0.18u 4} {M1 over 32 at equal current density}
            r   RIN  {INR VSS} {0.5u 13u} {6.8 kohm puts the replica source, and so IN, near 0.3 V}
            n   M7R  {BR VGCG YR VSS} {6u 0.13u 3} {M7 over 32}
            n   M2R  {YR BR VSS VSS} {12u 0.13u 6} {M2 over 32; the stack is diode-connected from the top}
            n   MF   {FR FR VSS VSS} {10u 0.5u 5} {follower sinks over 24}
        }

        group {Common-mode amplifier} {
            r   RREF {VDD REF} {0.5u 40u} {21 kohm: reference 0.25 V under VDD}
            n   MA   {DA XCM TAIL VSS} {8u 0.5u 4} {NMOS pair, weak inversion}
            n   MB   {DB REF TAIL VSS} {8u 0.5u 4} {}
            p   PA   {DA DA VDD VDD} {4u 1u 2} {mirror to the VBP pull-up}
            p   PB   {DB DB VDD VDD} {4u 1u 2} {}
            p   PC   {VBP DA VDD VDD} {4u 1u 2} {}
            p   PD   {DN DB VDD VDD} {4u 1u 2} {}
            n   ND   {DN DN VSS VSS} {8u 1u 4} {output mirror, wide for a low Vdsat, lets VBP go under 0.1 V}
            n   NE   {VBP DN VSS VSS} {8u 1u 4} {}
            c   CBP  {VBP VSS} {50u 50u} {3.75 pF; with CF3 and CF4, seen through RF3 and RF4, it sets the dominant pole of the common-mode loop}
        }

        group {Output filters} {
            r   RFG  {GR VGCG} {0.5u 100u} {52 kohm and 3.75 pF: 0.8 MHz}
            c   CFG  {VGCG VSS} {50u 50u} {with RFG}
            r   RFB  {BR VBCS} {0.5u 100u} {VBCS filter, as RFG}
            c   CFB  {VBCS VSS} {50u 50u} {with RFB}
            r   RFF  {FR VBF} {0.5u 100u} {VBF filter, as RFG}
            c   CFF  {VBF VSS} {50u 50u} {with RFF}
        }
    }

    cell pribal_follower {
        ports {VDD io VSS io XP i XN i OUTP o OUTN o VBF i}

        group {Followers} {
            c   CCP  {XP GP} {26u 26u} {1 pF coupling, 3 MHz corner with RGP}
            c   CCN  {XN GN} {26u 26u} {}
            r   RGP  {VDD GP} {0.5u 100u} {52 kohm holds the gate at VDD}
            r   RGN  {VDD GN} {0.5u 100u} {}
            rfn MFP  {VDD GP OUTP VSS} {60u 0.13u 30} {1.3 mA, moderate inversion}
            rfn MFN  {VDD GN OUTN VSS} {60u 0.13u 30} {}
        }

        group {Sinks and wire loads} {
            rfn MSP  {OUTP VBF VSS VSS} {240u 0.5u 120} {24 times the bias diode, long channel}
            rfn MSN  {OUTN VBF VSS VSS} {240u 0.5u 120} {}
            cp  CP1  {GP VSS} {10f} {estimated wire loads}
            cp  CP2  {GN VSS} {10f} {}
            cp  CP3  {OUTP VSS} {20f} {}
            cp  CP4  {OUTN VSS} {20f} {}
        }
    }
}
