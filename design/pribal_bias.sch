v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pribal_bias} -400 -340 0 0 0.6 0.6 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -180 0 0 {name=N0 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -210 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 -180 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 60 -150 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 60 -180 0 1 {name=l4 lab=VSS}
T {50 uA reference diode} 150 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -70 0 0 {name=N1 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -100 0 1 {name=l5 lab=PD}
C {lab_pin.sym} 20 -70 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 60 -40 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 60 -70 0 1 {name=l8 lab=VSS}
T {50 uA to the PMOS diode} 150 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 40 0 0 {name=N2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 10 0 1 {name=l9 lab=REF}
C {lab_pin.sym} 20 40 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 60 70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 60 40 0 1 {name=l12 lab=VSS}
T {10 uA through RREF} 150 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 150 0 0 {name=N3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 120 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 20 150 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 60 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 60 150 0 1 {name=l16 lab=VSS}
T {20 uA amplifier tail} 150 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 260 0 0 {name=P0 l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 290 0 1 {name=l17 lab=PD}
C {lab_pin.sym} 20 260 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 60 230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 60 260 0 1 {name=l20 lab=VDD}
T {PMOS diode, 50 uA} 150 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 370 0 0 {name=P1 l=1u w=8.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 400 0 1 {name=l21 lab=GR}
C {lab_pin.sym} 20 370 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 60 340 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 60 370 0 1 {name=l24 lab=VDD}
T {44 uA, 1/32 of the CG current} 150 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 480 0 0 {name=P2 l=1u w=26u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 510 0 1 {name=l25 lab=BR}
C {lab_pin.sym} 20 480 0 0 {name=l26 lab=PD}
C {lab_pin.sym} 60 450 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 60 480 0 1 {name=l28 lab=VDD}
T {130 uA, 1/32 of the CS current} 150 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 590 0 0 {name=P3 l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 620 0 1 {name=l29 lab=ISINK}
C {lab_pin.sym} 20 590 0 0 {name=l30 lab=PD}
C {lab_pin.sym} 60 560 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 60 590 0 1 {name=l32 lab=VDD}
T {50 uA to the sink diode in the core} 150 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 700 0 0 {name=P4 l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 730 0 1 {name=l33 lab=FR}
C {lab_pin.sym} 20 700 0 0 {name=l34 lab=PD}
C {lab_pin.sym} 60 670 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 60 700 0 1 {name=l36 lab=VDD}
T {50 uA to the follower sink diode} 150 680 0 0 0.25 0.25 {}
T {Replicas} 620 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -180 0 0 {name=M1R l=0.18u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -210 0 1 {name=l37 lab=GR}
C {lab_pin.sym} 640 -180 0 0 {name=l38 lab=GR}
C {lab_pin.sym} 680 -150 0 1 {name=l39 lab=INR}
C {lab_pin.sym} 680 -180 0 1 {name=l40 lab=VSS}
T {M1 over 32 at equal current density} 770 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 660 -70 0 0 {name=RIN w=0.5u l=13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -100 0 0 {name=l41 lab=INR}
C {lab_pin.sym} 660 -40 0 0 {name=l42 lab=VSS}
T {6.8 kohm puts the replica source, and so IN, near 0.3 V} 770 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 40 0 0 {name=M7R l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 10 0 1 {name=l43 lab=BR}
C {lab_pin.sym} 640 40 0 0 {name=l44 lab=VGCG}
C {lab_pin.sym} 680 70 0 1 {name=l45 lab=YR}
C {lab_pin.sym} 680 40 0 1 {name=l46 lab=VSS}
T {M7 over 32} 770 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 150 0 0 {name=M2R l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 120 0 1 {name=l47 lab=YR}
C {lab_pin.sym} 640 150 0 0 {name=l48 lab=BR}
C {lab_pin.sym} 680 180 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 680 150 0 1 {name=l50 lab=VSS}
T {M2 over 32; the stack is diode-connected from the top} 770 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 260 0 0 {name=MF l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 230 0 1 {name=l51 lab=FR}
C {lab_pin.sym} 640 260 0 0 {name=l52 lab=FR}
C {lab_pin.sym} 680 290 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 680 260 0 1 {name=l54 lab=VSS}
T {follower sinks over 24} 770 240 0 0 0.25 0.25 {}
T {Common-mode amplifier} 1240 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1280 -180 0 0 {name=RREF w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -210 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1280 -150 0 0 {name=l56 lab=REF}
T {21 kohm: reference 0.25 V under VDD} 1390 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -70 0 0 {name=MA l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -100 0 1 {name=l57 lab=DA}
C {lab_pin.sym} 1260 -70 0 0 {name=l58 lab=XCM}
C {lab_pin.sym} 1300 -40 0 1 {name=l59 lab=TAIL}
C {lab_pin.sym} 1300 -70 0 1 {name=l60 lab=VSS}
T {NMOS pair, weak inversion} 1390 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 40 0 0 {name=MB l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 10 0 1 {name=l61 lab=DB}
C {lab_pin.sym} 1260 40 0 0 {name=l62 lab=REF}
C {lab_pin.sym} 1300 70 0 1 {name=l63 lab=TAIL}
C {lab_pin.sym} 1300 40 0 1 {name=l64 lab=VSS}
T {as MA} 1390 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 150 0 0 {name=PA l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 180 0 1 {name=l65 lab=DA}
C {lab_pin.sym} 1260 150 0 0 {name=l66 lab=DA}
C {lab_pin.sym} 1300 120 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1300 150 0 1 {name=l68 lab=VDD}
T {mirror to the VBP pull-up} 1390 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=PB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 1 {name=l69 lab=DB}
C {lab_pin.sym} 1260 260 0 0 {name=l70 lab=DB}
C {lab_pin.sym} 1300 230 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1300 260 0 1 {name=l72 lab=VDD}
T {as PA} 1390 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 370 0 0 {name=PC l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 400 0 1 {name=l73 lab=VBP}
C {lab_pin.sym} 1260 370 0 0 {name=l74 lab=DA}
C {lab_pin.sym} 1300 340 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1300 370 0 1 {name=l76 lab=VDD}
T {as PA} 1390 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 480 0 0 {name=PD l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 510 0 1 {name=l77 lab=DN}
C {lab_pin.sym} 1260 480 0 0 {name=l78 lab=DB}
C {lab_pin.sym} 1300 450 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1300 480 0 1 {name=l80 lab=VDD}
T {as PA} 1390 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 590 0 0 {name=ND l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 560 0 1 {name=l81 lab=DN}
C {lab_pin.sym} 1260 590 0 0 {name=l82 lab=DN}
C {lab_pin.sym} 1300 620 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1300 590 0 1 {name=l84 lab=VSS}
T {output mirror, wide for a low Vdsat, lets VBP go under 0.1 V} 1390 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 700 0 0 {name=NE l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 670 0 1 {name=l85 lab=VBP}
C {lab_pin.sym} 1260 700 0 0 {name=l86 lab=DN}
C {lab_pin.sym} 1300 730 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1300 700 0 1 {name=l88 lab=VSS}
T {as ND} 1390 680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1280 810 0 0 {name=CBP model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 780 0 0 {name=l89 lab=VBP}
C {lab_pin.sym} 1280 840 0 0 {name=l90 lab=VSS}
T {3.75 pF; with CF3 and CF4, seen through RF3 and RF4, it sets the dominant pole of the common-mode loop} 1390 790 0 0 0.25 0.25 {}
T {Output filters} 1860 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1900 -180 0 0 {name=RFG w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -210 0 0 {name=l91 lab=GR}
C {lab_pin.sym} 1900 -150 0 0 {name=l92 lab=VGCG}
T {52 kohm and 3.75 pF: 0.8 MHz} 2010 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -70 0 0 {name=CFG model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -100 0 0 {name=l93 lab=VGCG}
C {lab_pin.sym} 1900 -40 0 0 {name=l94 lab=VSS}
T {with RFG} 2010 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 40 0 0 {name=RFB w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 10 0 0 {name=l95 lab=BR}
C {lab_pin.sym} 1900 70 0 0 {name=l96 lab=VBCS}
T {VBCS filter, as RFG} 2010 20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 150 0 0 {name=CFB model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 120 0 0 {name=l97 lab=VBCS}
C {lab_pin.sym} 1900 180 0 0 {name=l98 lab=VSS}
T {with RFB} 2010 130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 260 0 0 {name=RFF w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 230 0 0 {name=l99 lab=FR}
C {lab_pin.sym} 1900 290 0 0 {name=l100 lab=VBF}
T {VBF filter, as RFG} 2010 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 370 0 0 {name=CFF model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 340 0 0 {name=l101 lab=VBF}
C {lab_pin.sym} 1900 400 0 0 {name=l102 lab=VSS}
T {with RFF} 2010 350 0 0 0.25 0.25 {}
