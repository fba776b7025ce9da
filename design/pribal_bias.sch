v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pribal_bias} -400 -340 0 0 0.6 0.6 {}
T {Written by design/draw_cells.tcl from its device table; edit the table there} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -380 -280 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -380 -250 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -380 -220 0 0 {name=p_ibias lab=IBIAS}
C {ipin.sym} -380 -190 0 0 {name=p_xcm lab=XCM}
C {opin.sym} -380 -160 0 0 {name=p_vgcg lab=VGCG}
C {opin.sym} -380 -130 0 0 {name=p_vbcs lab=VBCS}
C {opin.sym} -380 -100 0 0 {name=p_vbp lab=VBP}
C {opin.sym} -380 -70 0 0 {name=p_isink lab=ISINK}
C {opin.sym} -380 -40 0 0 {name=p_vbf lab=VBF}
T {Reference mirrors} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -220 0 0 {name=N0 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -250 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 -220 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 60 -190 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 60 -220 0 1 {name=l4 lab=VSS}
T {50 uA reference diode} 150 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -110 0 0 {name=N1 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -140 0 1 {name=l5 lab=PD}
C {lab_pin.sym} 20 -110 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 60 -80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 60 -110 0 1 {name=l8 lab=VSS}
T {50 uA to the PMOS diode} 150 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=N2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l9 lab=REF}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 60 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l12 lab=VSS}
T {10 uA through RREF} 150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 110 0 0 {name=N3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 80 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 20 110 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 60 140 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 60 110 0 1 {name=l16 lab=VSS}
T {20 uA amplifier tail} 150 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 220 0 0 {name=P0 l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 250 0 1 {name=l17 lab=PD}
C {lab_pin.sym} 20 220 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 60 190 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 60 220 0 1 {name=l20 lab=VDD}
T {PMOS diode, 50 uA} 150 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 330 0 0 {name=P1 l=1u w=8.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 360 0 1 {name=l21 lab=GR}
C {lab_pin.sym} 20 330 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 60 300 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 60 330 0 1 {name=l24 lab=VDD}
T {44 uA, 1/32 of the CG current} 150 310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 440 0 0 {name=P2 l=1u w=26u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 470 0 1 {name=l25 lab=BR}
C {lab_pin.sym} 20 440 0 0 {name=l26 lab=PD}
C {lab_pin.sym} 60 410 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 60 440 0 1 {name=l28 lab=VDD}
T {130 uA, 1/32 of the CS current} 150 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 550 0 0 {name=P3 l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 580 0 1 {name=l29 lab=ISINK}
C {lab_pin.sym} 20 550 0 0 {name=l30 lab=PD}
C {lab_pin.sym} 60 520 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 60 550 0 1 {name=l32 lab=VDD}
T {50 uA to the sink diode in the core} 150 530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 660 0 0 {name=P4 l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 690 0 1 {name=l33 lab=FR}
C {lab_pin.sym} 20 660 0 0 {name=l34 lab=PD}
C {lab_pin.sym} 60 630 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 60 660 0 1 {name=l36 lab=VDD}
T {50 uA to the follower sink diode} 150 640 0 0 0.25 0.25 {}
T {Replicas} 620 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -220 0 0 {name=M1R l=0.18u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -250 0 1 {name=l37 lab=GR}
C {lab_pin.sym} 640 -220 0 0 {name=l38 lab=GR}
C {lab_pin.sym} 680 -190 0 1 {name=l39 lab=INR}
C {lab_pin.sym} 680 -220 0 1 {name=l40 lab=VSS}
T {M1 over 32 at equal current density} 770 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 660 -110 0 0 {name=RIN w=0.5u l=13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -140 0 0 {name=l41 lab=INR}
C {lab_pin.sym} 660 -80 0 0 {name=l42 lab=VSS}
T {6.8 kohm puts the replica source, and so IN, near 0.3 V} 770 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=M7R l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l43 lab=BR}
C {lab_pin.sym} 640 0 0 0 {name=l44 lab=VGCG}
C {lab_pin.sym} 680 30 0 1 {name=l45 lab=YR}
C {lab_pin.sym} 680 0 0 1 {name=l46 lab=VSS}
T {M7 over 32} 770 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 110 0 0 {name=M2R l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 80 0 1 {name=l47 lab=YR}
C {lab_pin.sym} 640 110 0 0 {name=l48 lab=BR}
C {lab_pin.sym} 680 140 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 680 110 0 1 {name=l50 lab=VSS}
T {M2 over 32; the stack is diode-connected from the top} 770 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 220 0 0 {name=MF l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 190 0 1 {name=l51 lab=FR}
C {lab_pin.sym} 640 220 0 0 {name=l52 lab=FR}
C {lab_pin.sym} 680 250 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 680 220 0 1 {name=l54 lab=VSS}
T {follower sinks over 24} 770 200 0 0 0.25 0.25 {}
T {Common-mode amplifier} 1240 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1280 -220 0 0 {name=RREF w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -250 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1280 -190 0 0 {name=l56 lab=REF}
T {21 kohm: reference 0.25 V under VDD} 1390 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -110 0 0 {name=MA l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -140 0 1 {name=l57 lab=DA}
C {lab_pin.sym} 1260 -110 0 0 {name=l58 lab=XCM}
C {lab_pin.sym} 1300 -80 0 1 {name=l59 lab=TAIL}
C {lab_pin.sym} 1300 -110 0 1 {name=l60 lab=VSS}
T {NMOS pair, weak inversion} 1390 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MB l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l61 lab=DB}
C {lab_pin.sym} 1260 0 0 0 {name=l62 lab=REF}
C {lab_pin.sym} 1300 30 0 1 {name=l63 lab=TAIL}
C {lab_pin.sym} 1300 0 0 1 {name=l64 lab=VSS}
T {as MA} 1390 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 110 0 0 {name=PA l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 140 0 1 {name=l65 lab=DA}
C {lab_pin.sym} 1260 110 0 0 {name=l66 lab=DA}
C {lab_pin.sym} 1300 80 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1300 110 0 1 {name=l68 lab=VDD}
T {mirror to the VBP pull-up} 1390 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 220 0 0 {name=PB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 250 0 1 {name=l69 lab=DB}
C {lab_pin.sym} 1260 220 0 0 {name=l70 lab=DB}
C {lab_pin.sym} 1300 190 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1300 220 0 1 {name=l72 lab=VDD}
T {as PA} 1390 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 330 0 0 {name=PC l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 360 0 1 {name=l73 lab=VBP}
C {lab_pin.sym} 1260 330 0 0 {name=l74 lab=DA}
C {lab_pin.sym} 1300 300 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1300 330 0 1 {name=l76 lab=VDD}
T {as PA} 1390 310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 440 0 0 {name=PD l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 470 0 1 {name=l77 lab=DN}
C {lab_pin.sym} 1260 440 0 0 {name=l78 lab=DB}
C {lab_pin.sym} 1300 410 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1300 440 0 1 {name=l80 lab=VDD}
T {as PA} 1390 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 550 0 0 {name=ND l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 520 0 1 {name=l81 lab=DN}
C {lab_pin.sym} 1260 550 0 0 {name=l82 lab=DN}
C {lab_pin.sym} 1300 580 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1300 550 0 1 {name=l84 lab=VSS}
T {output mirror, wide for a low Vdsat, lets VBP go under 0.1 V} 1390 530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 660 0 0 {name=NE l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l85 lab=VBP}
C {lab_pin.sym} 1260 660 0 0 {name=l86 lab=DN}
C {lab_pin.sym} 1300 690 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1300 660 0 1 {name=l88 lab=VSS}
T {as ND} 1390 640 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1280 770 0 0 {name=CBP model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 740 0 0 {name=l89 lab=VBP}
C {lab_pin.sym} 1280 800 0 0 {name=l90 lab=VSS}
T {3.75 pF; with CF3 and CF4, seen through RF3 and RF4, it sets the dominant pole of the common-mode loop} 1390 750 0 0 0.25 0.25 {}
T {Output filters} 1860 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1900 -220 0 0 {name=RFG w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -250 0 0 {name=l91 lab=GR}
C {lab_pin.sym} 1900 -190 0 0 {name=l92 lab=VGCG}
T {52 kohm and 3.75 pF: 0.8 MHz} 2010 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -110 0 0 {name=CFG model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -140 0 0 {name=l93 lab=VGCG}
C {lab_pin.sym} 1900 -80 0 0 {name=l94 lab=VSS}
T {with RFG} 2010 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=RFB w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l95 lab=BR}
C {lab_pin.sym} 1900 30 0 0 {name=l96 lab=VBCS}
T {VBCS filter, as RFG} 2010 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 110 0 0 {name=CFB model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 80 0 0 {name=l97 lab=VBCS}
C {lab_pin.sym} 1900 140 0 0 {name=l98 lab=VSS}
T {with RFB} 2010 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 220 0 0 {name=RFF w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 190 0 0 {name=l99 lab=FR}
C {lab_pin.sym} 1900 250 0 0 {name=l100 lab=VBF}
T {VBF filter, as RFG} 2010 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 330 0 0 {name=CFF model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 300 0 0 {name=l101 lab=VBF}
C {lab_pin.sym} 1900 360 0 0 {name=l102 lab=VSS}
T {with RFF} 2010 310 0 0 0.25 0.25 {}
