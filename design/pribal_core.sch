v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pribal_core} 900 200 0 0 0.6 0.6 {}
C {iopin.sym} -1240 -1000 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -1240 300 0 1 {name=p_vss lab=VSS}
C {iopin.sym} -1240 -200 0 1 {name=p_in lab=IN}
C {opin.sym} 1240 -500 0 0 {name=p_xp lab=XP}
C {opin.sym} 1240 -660 0 0 {name=p_xn lab=XN}
C {opin.sym} 1240 -580 0 0 {name=p_xcm lab=XCM}
C {ipin.sym} -1240 -940 0 0 {name=p_vgcg lab=VGCG}
C {ipin.sym} -1240 -860 0 0 {name=p_vbcs lab=VBCS}
C {ipin.sym} -1240 -900 0 0 {name=p_vbp lab=VBP}
C {ipin.sym} -1240 -60 0 0 {name=p_isink lab=ISINK}
C {ipin.sym} 380 -1100 1 0 {name=p_g4 lab=G4}
C {opin.sym} 330 -1100 3 0 {name=p_c4 lab=C4}
T {C4 and G4 meet at the top level,
the DF loop-break point} 420 -1120 0 0 0.3 0.3 {}

T {Triode loads and cross-coupling} -460 -1120 0 0 0.4 0.4 {}
N -1240 -1000 -700 -1000 {lab=VDD}
N -700 -1000 -560 -1000 {lab=VDD}
N -700 -1000 -700 -850 {lab=VDD}
N -560 -1000 -560 -850 {lab=VDD}
N -560 -850 -560 -820 {lab=VDD}
N 560 -1000 700 -1000 {lab=VDD}
N 560 -1000 560 -850 {lab=VDD}
N 560 -850 560 -820 {lab=VDD}
N 700 -1000 700 -850 {lab=VDD}
C {lab_pin.sym} 560 -1000 0 0 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} -540 -820 0 1 {name=M3[1:2] l=0.3u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1 lvs_model=rfpmos hide_texts=true}
C {sg13g2_pr/rppd.sym} -700 -820 2 1 {name=R3[1:2] w=2u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {M3[1:2] XP load, 2 units of 5u/0.3u
2 fingers of 2.5 um, a quarter of I1
0.3 um: quieter per siemens than 0.13 um,
and a small gate on XN
Rg 2.4 ohm est., 11 ohm simulated:
22 ohm per unit
R3 2 bars of 2u x 6u, 390 ohm,
carries three quarters of I1} -740 -900 0 1 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 540 -820 0 0 {name=M4[1:11] l=0.3u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1 lvs_model=rfpmos hide_texts=true}
C {sg13g2_pr/rppd.sym} 700 -820 2 1 {name=R4[1:8] w=2u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {M4[1:11] XN load, 11 units of M3's cell
R4 8 bars of R3's bar, 98 ohm
XN takes 4 x XP's rppd conductance, under
n, so XN rolls off with XP at the band edge;
the wider PMOS keeps VBP up at slow_cold
Rg 0.4 ohm est., 2 ohm simulated:
22 ohm per unit} 800 -900 0 0 0.3 0.3 {}

N -520 -820 -420 -820 {lab=G3}
N -420 -820 -330 -820 {lab=G3}
C {lab_wire.sym} -470 -820 0 0 {name=l2 lab=G3}
C {sg13g2_pr/rppd.sym} -420 -850 2 1 {name=RF3 w=0.5u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -420 -880 0 0 {name=l3 lab=VBP}
C {sg13g2_pr/cap_cmim.sym} -300 -820 1 1 {name=CF3 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {RF3 8.3 kohm, CF3 75 fF: with M3's gate
a corner near 140 MHz, under the band} -500 -790 0 0 0.3 0.3 {}
N -270 -820 270 -620 {lab=XN}
N -270 -620 270 -820 {lab=XP}
C {sg13g2_pr/cap_cmim.sym} 300 -820 3 0 {name=CF4[1:2] model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
N 330 -1100 330 -820 {lab=C4}
N 380 -1100 380 -820 {lab=G4}
N 380 -820 420 -820 {lab=G4}
N 420 -820 520 -820 {lab=G4}
C {sg13g2_pr/rppd.sym} 420 -850 2 1 {name=RF4[1:2] w=0.5u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -880 0 0 {name=l4 lab=VBP}
T {CF4 2 x 79 fF in series with M4's 0.25 pF gate,
so XP carries two fifths of that gate; RF4 2 x 8.3 kohm,
a corner near 110 MHz} -150 -1010 0 0 0.3 0.3 {}

N -700 -790 -700 -660 {lab=XP}
N -700 -660 -560 -660 {lab=XP}
N -560 -790 -560 -660 {lab=XP}
N -560 -660 -560 -620 {lab=XP}
N -560 -620 -560 -430 {lab=XP}
N -560 -620 -270 -620 {lab=XP}
C {lab_wire.sym} -420 -620 0 0 {name=l5 lab=XP}
N 700 -790 700 -660 {lab=XN}
N 560 -790 560 -660 {lab=XN}
N 560 -660 560 -620 {lab=XN}
N 560 -620 560 -430 {lab=XN}
N 270 -620 560 -620 {lab=XN}
N 560 -660 640 -660 {lab=XN}
N 640 -660 700 -660 {lab=XN}
N 700 -660 1120 -660 {lab=XN}
N 640 -660 640 -630 {lab=XN}
C {sg13g2_pr/cap_cmim.sym} 640 -600 0 0 {name=CXN model=cap_cmim w=18.5u l=18.5u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -570 0 0 {name=l_cxn lab=VSS}
T {CXN 0.52 pF, slows XN
towards XP's pole; more
costs gain at the band edge} 670 -640 0 0 0.25 0.25 {}
N 1120 -660 1240 -660 {lab=XN}
C {lab_wire.sym} 420 -620 0 0 {name=l6 lab=XN}

T {Common-gate stage} -1100 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -540 -400 0 1 {name=M1[1:3] l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos hide_texts=true}
C {lab_pin.sym} -560 -400 0 0 {name=l7 lab=VSS}
T {M1[1:3] CG, 3 units of 64u/0.13u
16 fingers of 4 um, drains inside
1.33 mA, gm1 19 mS at gm/Id 14, with
the gds1 feedback Re(Zin) is 50 to 60 ohm
sized down for the XP and IN capacitance
Rg 1.5 ohm est., carried after extraction;
13 ohm here, 40 ohm per unit} -620 -500 0 1 0.3 0.3 {}
N -520 -400 0 -400 {lab=VGCG}
N 0 -400 520 -400 {lab=VGCG}
C {lab_wire.sym} -300 -400 0 0 {name=l8 lab=VGCG}
C {sg13g2_pr/cap_cmim.sym} 0 -370 0 0 {name=CG[1:2] model=cap_cmim w=30u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -340 0 0 {name=l9 lab=VSS}
T {VGCG decoupling, one half
at each end of the cascode row} 90 -380 0 0 0.3 0.3 {}
N -560 -370 -560 -240 {lab=IN}
N -560 -240 -560 -200 {lab=IN}
N -560 -200 -560 -30 {lab=IN}
N -1240 -200 -560 -200 {lab=IN}
N -560 -240 -170 -240 {lab=IN}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 0 0 0 {name=M6[1:6] l=0.5u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -560 0 0 1 {name=l10 lab=VSS}
N -560 30 -560 60 {lab=S6}
C {lab_wire.sym} -560 45 0 0 {name=l11 lab=S6}
C {sg13g2_pr/rppd.sym} -560 90 0 0 {name=R6[1:6] w=2u l=2.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -560 120 -560 300 {lab=VSS}
T {M6[1:6] sink, 6 x 36u/0.5u, 9 fingers
wide and short for a low Vdsat
R6 6 bars in parallel, 52 ohm} -440 -10 0 0 0.3 0.3 {}

T {Sink mirror} -1200 -140 0 0 0.4 0.4 {}
N -1240 -60 -1040 -60 {lab=ISINK}
N -1040 -60 -980 -60 {lab=ISINK}
N -980 -60 -900 -60 {lab=ISINK}
N -1040 -60 -1040 0 {lab=ISINK}
N -1040 0 -1020 0 {lab=ISINK}
N -980 -60 -980 -30 {lab=ISINK}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 0 0 0 {name=M5 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -980 0 0 1 {name=l12 lab=VSS}
N -980 30 -980 60 {lab=S5}
C {lab_wire.sym} -980 45 0 0 {name=l13 lab=S5}
C {sg13g2_pr/rppd.sym} -980 90 0 0 {name=R5 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -980 120 -980 300 {lab=VSS}
T {M5 12u/0.5u diode, 3 fingers
R5 0.94 kohm, 18 x R6
1:18 from the 75 uA ISINK} -1200 150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -870 -60 3 1 {name=RG6 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -840 -60 -740 -60 {lab=G6}
N -740 -60 -640 -60 {lab=G6}
N -640 -60 -640 0 {lab=G6}
N -640 0 -600 0 {lab=G6}
C {lab_wire.sym} -690 -60 0 0 {name=l14 lab=G6}
C {sg13g2_pr/cap_cmim.sym} -740 -30 0 0 {name=C6 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N -740 0 -740 300 {lab=VSS}
T {RG6 and C6: 28 ns
filter on the sink gate} -920 -140 0 0 0.3 0.3 {}

T {Cascoded common-source stage} 620 -540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 540 -400 0 0 {name=M7[1:10] l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos hide_texts=true}
C {lab_pin.sym} 560 -400 0 1 {name=l15 lab=VSS}
T {M7[1:10] cascode, 10 x 32u/0.13u
8 fingers of 4 um
Rg 0.9 ohm est., carried after extraction;
4 ohm here, 40 ohm per unit} 620 -480 0 0 0.3 0.3 {}
N 560 -370 560 -30 {lab=Y}
C {lab_wire.sym} 560 -200 0 0 {name=l16 lab=Y}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 540 0 0 0 {name=M2[1:20] l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos hide_texts=true}
N 560 0 560 30 {lab=VSS}
T {M2[1:20] CS, 20 x 32u/0.13u
8 fingers of 4 um
5.4 mA, gm2 75 mS, n about 4
for its channel noise
Rg 0.45 ohm est., carried after extraction;
2 ohm here, 40 ohm per unit} 620 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -140 -240 3 0 {name=CIN[1:8] model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {CIN 8 units, 10.8 pF, about 8 times
the M2 and M7 gate load} -260 -210 0 0 0.3 0.3 {}
N -110 -240 160 -240 {lab=G2}
N 160 -240 160 0 {lab=G2}
N 160 0 280 0 {lab=G2}
N 280 0 520 0 {lab=G2}
C {lab_wire.sym} 400 0 0 0 {name=l17 lab=G2}
C {sg13g2_pr/rppd.sym} 280 30 2 1 {name=RCS w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 60 0 0 {name=l18 lab=VBCS}
T {5.2 kohm} 240 80 0 0 0.3 0.3 {}

N -1240 300 -980 300 {lab=VSS}
N -980 300 -740 300 {lab=VSS}
N -740 300 -560 300 {lab=VSS}
N -560 300 560 300 {lab=VSS}
N 560 30 560 300 {lab=VSS}

T {Common-mode sense} 940 -760 0 0 0.4 0.4 {}
T {50 kohm averaging pair} 940 -725 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1120 -630 0 0 {name=RCM2 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1120 -600 1120 -580 {lab=XCM}
N 1000 -580 1120 -580 {lab=XCM}
N 1120 -580 1240 -580 {lab=XCM}
N 1000 -580 1000 -560 {lab=XCM}
C {sg13g2_pr/rppd.sym} 1000 -530 2 1 {name=RCM1 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -500 0 0 {name=l19 lab=XP}
N 920 -500 1000 -500 {lab=XP}
N 1000 -500 1240 -500 {lab=XP}
