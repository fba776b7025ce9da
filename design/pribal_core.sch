v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pribal_core} -400 -340 0 0 0.6 0.6 {}
T {Written by design/draw_cells.tcl from its device table; edit the table there} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -380 -280 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -380 -250 0 0 {name=p_vss lab=VSS}
C {iopin.sym} -380 -220 0 0 {name=p_in lab=IN}
C {opin.sym} -380 -190 0 0 {name=p_xp lab=XP}
C {opin.sym} -380 -160 0 0 {name=p_xn lab=XN}
C {opin.sym} -380 -130 0 0 {name=p_xcm lab=XCM}
C {ipin.sym} -380 -100 0 0 {name=p_vgcg lab=VGCG}
C {ipin.sym} -380 -70 0 0 {name=p_vbcs lab=VBCS}
C {ipin.sym} -380 -40 0 0 {name=p_vbp lab=VBP}
C {ipin.sym} -380 -10 0 0 {name=p_isink lab=ISINK}
C {ipin.sym} -380 20 0 0 {name=p_g4 lab=G4}
C {opin.sym} -380 50 0 0 {name=p_f4 lab=F4}
T {Common-gate stage and sink} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 40 -220 0 0 {name=M1 l=0.18u w=256u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 60 -250 0 1 {name=l1 lab=XP}
C {lab_pin.sym} 20 -220 0 0 {name=l2 lab=VGCG}
C {lab_pin.sym} 60 -190 0 1 {name=l3 lab=IN}
C {lab_pin.sym} 60 -220 0 1 {name=l4 lab=VSS}
T {1.4 mA; L of 0.18 um lowers gds1, which the DF multiplies into the input resistance} 150 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 40 -110 0 0 {name=M6 l=1u w=168u ng=84 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 60 -140 0 1 {name=l5 lab=IN}
C {lab_pin.sym} 20 -110 0 0 {name=l6 lab=G6}
C {lab_pin.sym} 60 -80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 60 -110 0 1 {name=l8 lab=VSS}
T {1.4 mA sink; long channel keeps gm6 low, Vdsat under the 0.3 V at IN} 150 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=M5 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l9 lab=ISINK}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=ISINK}
C {lab_pin.sym} 60 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l12 lab=VSS}
T {diode, 1/28 of M6 for the 50 uA from the bias} 150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 40 110 0 0 {name=R6 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 80 0 0 {name=l13 lab=ISINK}
C {lab_pin.sym} 40 140 0 0 {name=l14 lab=G6}
T {21 kohm with C6 keeps mirror noise off the sink gate} 150 90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 40 220 0 0 {name=C6 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 40 190 0 0 {name=l15 lab=G6}
C {lab_pin.sym} 40 250 0 0 {name=l16 lab=VSS}
T {1.35 pF} 150 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 40 330 0 0 {name=CG model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 40 300 0 0 {name=l17 lab=VGCG}
C {lab_pin.sym} 40 360 0 0 {name=l18 lab=VSS}
T {VGCG decoupling at the CG and cascode gates} 150 310 0 0 0.25 0.25 {}
T {Cascoded common-source stage} 620 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 660 -220 0 0 {name=M2 l=0.13u w=384u ng=192 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 680 -250 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 640 -220 0 0 {name=l20 lab=G2}
C {lab_pin.sym} 680 -190 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 680 -220 0 1 {name=l22 lab=VSS}
T {4.4 mA, 32 times the bias replica; no wider, its gate load sets S11 at 1.4 GHz} 770 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 660 -110 0 0 {name=M7 l=0.13u w=192u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 680 -140 0 1 {name=l23 lab=XN}
C {lab_pin.sym} 640 -110 0 0 {name=l24 lab=VGCG}
C {lab_pin.sym} 680 -80 0 1 {name=l25 lab=Y}
C {lab_pin.sym} 680 -110 0 1 {name=l26 lab=VSS}
T {cascode: holds M2 drain where the replica drain sits and cuts Miller load on CIN} 770 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=CIN model=cap_cmim w=66u l=66u m=1 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l27 lab=IN}
C {lab_pin.sym} 660 30 0 0 {name=l28 lab=G2}
T {6.5 pF, 8 times the 0.8 pF gate load of M2 and M7} 770 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 660 110 0 0 {name=RCS w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 80 0 0 {name=l29 lab=VBCS}
C {lab_pin.sym} 660 140 0 0 {name=l30 lab=G2}
T {5.2 kohm, 4.6 MHz corner with CIN} 770 90 0 0 0.25 0.25 {}
T {Triode loads and cross-coupling} 1240 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 1280 -220 0 0 {name=M3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1 lvs_model=rfpmos}
C {lab_pin.sym} 1300 -190 0 1 {name=l31 lab=XP}
C {lab_pin.sym} 1260 -220 0 0 {name=l32 lab=G3}
C {lab_pin.sym} 1300 -250 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1300 -220 0 1 {name=l34 lab=VDD}
T {1.4 mA at 0.25 V drop, triode; minimum L for bandwidth} 1390 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 1280 -110 0 0 {name=M4 l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1 lvs_model=rfpmos}
C {lab_pin.sym} 1300 -80 0 1 {name=l35 lab=XN}
C {lab_pin.sym} 1260 -110 0 0 {name=l36 lab=G4}
C {lab_pin.sym} 1300 -140 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1300 -110 0 1 {name=l38 lab=VDD}
T {3.75 times M3: n = 3 plus the CG output conductance, for balance} 1390 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CF3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l39 lab=XN}
C {lab_pin.sym} 1280 30 0 0 {name=l40 lab=G3}
T {1.35 pF, over 10 times the M3 gate} 1390 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1280 110 0 0 {name=CF4 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 80 0 0 {name=l41 lab=XP}
C {lab_pin.sym} 1280 140 0 0 {name=l42 lab=F4}
T {4.1 pF, 3 times CF3; F4 and G4 meet at the top level, the DF loop-break point} 1390 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1280 220 0 0 {name=RF3 w=0.5u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 190 0 0 {name=l43 lab=G3}
C {lab_pin.sym} 1280 250 0 0 {name=l44 lab=VBP}
T {8.3 kohm, 14 MHz corner with CF3} 1390 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1280 330 0 0 {name=RF4 w=1.5u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 300 0 0 {name=l45 lab=F4}
C {lab_pin.sym} 1280 360 0 0 {name=l46 lab=VBP}
T {2.8 kohm, RF3 over 3} 1390 310 0 0 0.25 0.25 {}
T {Common-mode sense and wire loads} 1860 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1900 -220 0 0 {name=RCM1 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -250 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 1900 -190 0 0 {name=l48 lab=XCM}
T {50 kohm averaging pair} 2010 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 -110 0 0 {name=RCM2 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -140 0 0 {name=l49 lab=XN}
C {lab_pin.sym} 1900 -80 0 0 {name=l50 lab=XCM}
T {as RCM1} 2010 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l51 lab=IN}
C {lab_pin.sym} 1900 30 0 0 {name=l52 lab=VSS}
T {estimated wire loads} 2010 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 110 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 80 0 0 {name=l53 lab=XP}
C {lab_pin.sym} 1900 140 0 0 {name=l54 lab=VSS}
T {as CP1} 2010 90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 220 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 190 0 0 {name=l55 lab=XN}
C {lab_pin.sym} 1900 250 0 0 {name=l56 lab=VSS}
T {as CP1} 2010 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 330 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 300 0 0 {name=l57 lab=G2}
C {lab_pin.sym} 1900 360 0 0 {name=l58 lab=VSS}
T {as CP1} 2010 310 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 440 0 0 {name=CP5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 410 0 0 {name=l59 lab=G3}
C {lab_pin.sym} 1900 470 0 0 {name=l60 lab=VSS}
T {as CP1} 2010 420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 550 0 0 {name=CP6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 520 0 0 {name=l61 lab=G4}
C {lab_pin.sym} 1900 580 0 0 {name=l62 lab=VSS}
T {as CP1} 2010 530 0 0 0.25 0.25 {}
