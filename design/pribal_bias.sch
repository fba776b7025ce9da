v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pribal_bias} 900 880 0 0 0.6 0.6 {}
C {iopin.sym} -1400 -760 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -1400 960 0 1 {name=p_vss lab=VSS}
C {ipin.sym} -1400 -200 0 0 {name=p_ibias lab=IBIAS}
C {ipin.sym} -1400 760 0 0 {name=p_xcm lab=XCM}
C {ipin.sym} -1400 860 0 0 {name=p_vbps lab=VBPS}
C {ipin.sym} -1400 1040 0 0 {name=p_sw lab=SW}
C {opin.sym} 1240 -460 0 0 {name=p_vgcg lab=VGCG}
C {opin.sym} 1240 -320 0 0 {name=p_vbcs lab=VBCS}
C {opin.sym} 1240 600 0 0 {name=p_vbp lab=VBP}
C {opin.sym} 1240 -560 0 0 {name=p_isink lab=ISINK}
C {opin.sym} 1240 -180 0 0 {name=p_vbf lab=VBF}

N -1400 -760 -960 -760 {lab=VDD}
N -960 -760 -640 -760 {lab=VDD}
N -640 -760 -240 -760 {lab=VDD}
N -240 -760 160 -760 {lab=VDD}
N 160 -760 480 -760 {lab=VDD}
N -960 -760 -960 -670 {lab=VDD}
N -640 -760 -640 -670 {lab=VDD}
N -240 -760 -240 -670 {lab=VDD}
N 160 -760 160 -670 {lab=VDD}
N 480 -760 480 -670 {lab=VDD}
N -960 -670 -960 -640 {lab=VDD}
N -640 -670 -640 -640 {lab=VDD}
N -240 -670 -240 -640 {lab=VDD}
N 160 -670 160 -640 {lab=VDD}
N 480 -670 480 -640 {lab=VDD}
N -1240 120 -1160 120 {lab=VSS}
N -1160 120 -960 120 {lab=VSS}
N -960 120 -640 120 {lab=VSS}
N -640 120 -240 120 {lab=VSS}
N -240 120 160 120 {lab=VSS}
C {lab_pin.sym} -1240 120 0 0 {name=l1 lab=VSS}

T {Reference mirrors} -1380 -300 0 0 0.4 0.4 {}
N -1400 -200 -1160 -200 {lab=IBIAS}
N -1160 -200 -1160 -100 {lab=IBIAS}
N -1160 -100 -1160 -30 {lab=IBIAS}
N -1160 -100 -1060 -100 {lab=IBIAS}
N -1060 -100 -1060 0 {lab=IBIAS}
N -1120 0 -1060 0 {lab=IBIAS}
N -1060 0 -1000 0 {lab=IBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1140 0 0 1 {name=N0 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N -1160 0 -1160 30 {lab=VSS}
N -1160 30 -1160 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 0 0 0 {name=N1 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N -960 0 -960 30 {lab=VSS}
N -960 30 -960 120 {lab=VSS}
T {N0} -1170 -60 0 1 0.3 0.3 {}
T {N1} -950 -60 0 0 0.3 0.3 {}
T {N0 10u/1u, IBIAS diode
N1 10u/1u, 50 uA to P0} -940 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 -640 0 0 {name=P0 l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N -1000 -640 -1020 -640 {lab=PD}
N -1020 -640 -1020 -560 {lab=PD}
N -1020 -560 -960 -560 {lab=PD}
N -960 -610 -960 -560 {lab=PD}
N -960 -560 -960 -30 {lab=PD}
C {lab_wire.sym} -960 -300 0 0 {name=l2 lab=PD}
T {P0 10u/1u diode} -940 -660 0 0 0.3 0.3 {}

T {Replicas} -560 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -640 0 0 {name=P1 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -680 -640 0 0 {name=l3 lab=PD}
T {P1 8u/1u, 40 uA} -620 -660 0 0 0.3 0.3 {}
N -640 -610 -640 -520 {lab=GR}
N -640 -520 -640 -480 {lab=GR}
N -640 -480 -640 -430 {lab=GR}
N -700 -520 -640 -520 {lab=GR}
N -700 -520 -700 -400 {lab=GR}
N -700 -400 -680 -400 {lab=GR}
N -640 -480 -340 -480 {lab=GR}
N -340 -480 -340 -400 {lab=GR}
N -340 -400 -280 -400 {lab=GR}
C {lab_wire.sym} -640 -570 0 0 {name=l4 lab=GR}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -400 0 0 {name=M1R l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -640 -400 0 1 {name=l5 lab=VSS}
T {M1R 6u/0.13u
2 fingers of 3 um
M1 over 32, a little denser
than M1 so IN sits near 0.37 V} -720 -440 0 1 0.3 0.3 {}
N -640 -370 -640 -330 {lab=INR}
C {lab_wire.sym} -640 -350 0 0 {name=l6 lab=INR}
C {sg13g2_pr/rppd.sym} -640 -300 0 0 {name=RIN w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -640 -270 -640 120 {lab=VSS}
T {RIN 10 kohm holds IN
near 0.4 V at typ} -540 -320 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -260 -640 0 0 {name=P2[1:2] l=1u w=52u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -280 -640 0 0 {name=l7 lab=PD}
T {P2 2 x 52u/1u, 520 uA} -220 -660 0 0 0.3 0.3 {}
N -240 -610 -240 -520 {lab=BR}
N -240 -520 -240 -430 {lab=BR}
N -240 -520 -140 -520 {lab=BR}
N -140 -520 -140 -220 {lab=BR}
N -200 -220 -140 -220 {lab=BR}
C {lab_wire.sym} -240 -570 0 0 {name=l8 lab=BR}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -400 0 0 {name=M7R[1:2] l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -240 -400 0 1 {name=l9 lab=VSS}
T {M7R 2 x 16u/0.13u, M7 over 10
gate on GR, so the replica
settles with its own feed
during start-up} -120 -460 0 0 0.3 0.3 {}
N -240 -370 -240 -250 {lab=YR}
C {lab_wire.sym} -240 -310 0 0 {name=l10 lab=YR}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -220 0 1 {name=M2R[1:2] l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N -240 -220 -240 -190 {lab=VSS}
N -240 -190 -240 120 {lab=VSS}
T {M2R 2 x 32u/0.13u, M2 over 10
diode at BR, two units for
the CS current's spread} -120 -250 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 140 -640 0 0 {name=P4 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 120 -640 0 0 {name=l11 lab=PD}
T {P4 8u/1u, 40 uA} 180 -660 0 0 0.3 0.3 {}
N 160 -610 160 -320 {lab=FR}
N 160 -320 160 -250 {lab=FR}
N 160 -320 260 -320 {lab=FR}
N 260 -320 260 -220 {lab=FR}
N 200 -220 260 -220 {lab=FR}
C {lab_wire.sym} 160 -450 0 0 {name=l12 lab=FR}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -220 0 1 {name=MF l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 160 -220 160 -190 {lab=VSS}
N 160 -190 160 120 {lab=VSS}
T {MF 1.6u/2u diode
follower sinks over 25} 280 -260 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 460 -640 0 0 {name=P3 l=1u w=15u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 440 -640 0 0 {name=l13 lab=PD}
T {P3 15u/1u, 75 uA to
the core sink diode,
I1 1.35 mA} 500 -660 0 0 0.3 0.3 {}
N 480 -610 480 -560 {lab=ISINK}
N 480 -560 1240 -560 {lab=ISINK}

T {Output filters} 760 -530 0 0 0.4 0.4 {}
C {lab_pin.sym} 760 -460 0 0 {name=l14 lab=GR}
N 760 -460 800 -460 {lab=GR}
C {sg13g2_pr/rppd.sym} 830 -460 3 1 {name=RFG w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 860 -460 1000 -460 {lab=VGCG}
N 1000 -460 1240 -460 {lab=VGCG}
C {sg13g2_pr/cap_cmim.sym} 1000 -430 0 0 {name=CFG model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -400 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 760 -320 0 0 {name=l16 lab=BR}
N 760 -320 800 -320 {lab=BR}
C {sg13g2_pr/rppd.sym} 830 -320 3 1 {name=RFB w=0.5u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 860 -320 1000 -320 {lab=VBCS}
N 1000 -320 1240 -320 {lab=VBCS}
C {sg13g2_pr/cap_cmim.sym} 1000 -290 0 0 {name=CFB model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -260 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 760 -180 0 0 {name=l18 lab=FR}
N 760 -180 800 -180 {lab=FR}
C {sg13g2_pr/rppd.sym} 830 -180 3 1 {name=RFF w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 860 -180 1000 -180 {lab=VBF}
N 1000 -180 1240 -180 {lab=VBF}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=CFF model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -120 0 0 {name=l19 lab=VSS}
T {RFG, RFF 52 kohm, CFG, CFB,
CFF 3.75 pF: 0.8 MHz corner
RFB only 1.1 kohm, because CIN
couples the rise of IN into
VBCS and the CS current must
arrive with the CG current} 760 -80 0 0 0.3 0.3 {}

N -1200 300 -1160 300 {lab=VDD}
N -1160 300 -880 300 {lab=VDD}
N -880 300 -680 300 {lab=VDD}
N -680 300 -280 300 {lab=VDD}
N -280 300 -80 300 {lab=VDD}
C {lab_pin.sym} -1200 300 0 0 {name=l20 lab=VDD}
N -1400 960 -1160 960 {lab=VSS}
N -1160 960 -880 960 {lab=VSS}
N -880 960 -80 960 {lab=VSS}
N -80 960 80 960 {lab=VSS}
N 80 960 300 960 {lab=VSS}
N 300 960 640 960 {lab=VSS}

T {Tracking reference} -1380 200 0 0 0.4 0.4 {}
N -1160 300 -1160 350 {lab=VDD}
C {sg13g2_pr/rppd.sym} -1160 380 0 0 {name=RT w=0.5u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -1160 410 -1160 440 {lab=REF}
C {lab_wire.sym} -1160 425 0 0 {name=l21 lab=REF}
C {sg13g2_pr/rppd.sym} -1160 470 0 0 {name=RB w=0.5u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -1160 500 -1160 530 {lab=VX}
C {lab_wire.sym} -1160 515 0 0 {name=l22 lab=VX}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 560 0 0 {name=MR l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N -1160 530 -1160 560 {lab=VX}
C {lab_pin.sym} -1200 560 0 0 {name=l23 lab=VBPS}
N -1160 590 -1160 960 {lab=VSS}
T {MR} -1150 580 0 0 0.3 0.3 {}
N -1300 300 -1200 300 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 360 0 0 {name=MRS l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -1340 360 0 0 {name=l40 lab=GSR}
N -1300 300 -1300 330 {lab=VDD}
N -1300 330 -1300 360 {lab=VDD}
N -1300 390 -1300 420 {lab=SH}
C {lab_wire.sym} -1300 405 0 0 {name=l41 lab=SH}
C {sg13g2_pr/rppd.sym} -1300 450 0 0 {name=RSH w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1300 480 0 0 {name=l42 lab=REF}
T {MRS 4u/0.13u and RSH 0.5u x 30u
shunt RT in low gain, so REF
rises to the top of the OTA's
input range (VDD - 0.1 V, typ)} -1390 -10 0 0 0.3 0.3 {}
T {RT 0.5u x 150u, RB 0.5u x 50u
MR 8u/0.3u, the loads' length,
source and body on VX,
gate on VBPS (VBP as the
loads see it)
REF sits 0.75 of the loads'
overdrive under VDD, so the
drop is 0.37 V and the loads
stay under 0.8 of it} -1140 640 0 0 0.3 0.3 {}

T {Common-mode amplifier} -860 200 0 0 0.4 0.4 {}
N -880 300 -880 370 {lab=VDD}
N -880 370 -880 400 {lab=VDD}
N -680 300 -680 370 {lab=VDD}
N -680 370 -680 400 {lab=VDD}
N -280 300 -280 370 {lab=VDD}
N -280 370 -280 400 {lab=VDD}
N -80 300 -80 370 {lab=VDD}
N -80 370 -80 400 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 400 0 1 {name=PD l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {PD} -890 330 0 1 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 400 0 0 {name=PB l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {PB} -670 330 0 0 0.3 0.3 {}
N -840 400 -780 400 {lab=DB}
N -780 400 -720 400 {lab=DB}
N -780 400 -780 480 {lab=DB}
N -780 480 -680 480 {lab=DB}
N -680 430 -680 480 {lab=DB}
N -680 480 -680 570 {lab=DB}
C {lab_wire.sym} -750 480 0 0 {name=l24 lab=DB}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 400 0 1 {name=PA l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {PA} -290 330 0 1 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 400 0 0 {name=PC l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {PC} -70 330 0 0 0.3 0.3 {}
N -240 400 -180 400 {lab=DA}
N -180 400 -120 400 {lab=DA}
N -180 400 -180 480 {lab=DA}
N -280 480 -180 480 {lab=DA}
N -280 430 -280 480 {lab=DA}
N -280 480 -280 570 {lab=DA}
C {lab_wire.sym} -210 480 0 0 {name=l25 lab=DA}

C {sg13g2_pr/sg13_lv_nmos.sym} -700 600 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -720 600 0 0 {name=l26 lab=REF}
C {lab_pin.sym} -680 600 0 1 {name=l27 lab=VSS}
T {MB} -670 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 600 0 1 {name=MA l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -240 600 0 1 {name=l28 lab=XCM}
C {lab_pin.sym} -280 600 0 0 {name=l29 lab=VSS}
T {MA} -290 540 0 1 0.3 0.3 {}
N -680 630 -680 680 {lab=TAIL}
N -680 680 -480 680 {lab=TAIL}
N -480 680 -280 680 {lab=TAIL}
N -280 630 -280 680 {lab=TAIL}
N -480 680 -480 730 {lab=TAIL}
C {lab_wire.sym} -580 680 0 0 {name=l30 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 760 0 0 {name=N3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -520 760 0 0 {name=l31 lab=IBIAS}
N -480 760 -480 790 {lab=VSS}
N -480 790 -480 810 {lab=VSS}
C {lab_pin.sym} -480 810 0 0 {name=l32 lab=VSS}
T {N3} -470 700 0 0 0.3 0.3 {}
T {PA..PD 10u/1u PMOS
MA, MB 2u/0.5u NMOS pair
N3 4u/1u, 20 uA tail} -640 420 0 0 0.3 0.3 {}

N -880 430 -880 780 {lab=DN}
N -880 780 -880 830 {lab=DN}
N -880 780 -820 780 {lab=DN}
N -820 780 -820 860 {lab=DN}
N -840 860 -820 860 {lab=DN}
N -820 860 -120 860 {lab=DN}
C {lab_wire.sym} -700 860 0 0 {name=l33 lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 860 0 1 {name=ND l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {ND} -890 800 0 1 0.3 0.3 {}
N -880 860 -880 890 {lab=VSS}
N -880 890 -880 960 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 860 0 0 {name=NE l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {NE} -70 800 0 0 0.3 0.3 {}
N -80 860 -80 890 {lab=VSS}
N -80 890 -80 960 {lab=VSS}
T {ND, NE 8u/1u output mirror} -700 900 0 0 0.3 0.3 {}

N -80 430 -80 600 {lab=VBP}
N -80 600 -80 830 {lab=VBP}
N -80 600 80 600 {lab=VBP}
N 80 600 300 600 {lab=VBP}
N 300 600 1240 600 {lab=VBP}
C {lab_wire.sym} 200 600 0 0 {name=l34 lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 80 630 0 0 {name=CBP model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 80 660 80 960 {lab=VSS}
T {CBP, dominant pole} 0 540 0 0 0.3 0.3 {}

T {Start-up} 720 640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 700 0 1 {name=MSU l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MSU} 290 640 0 1 0.3 0.3 {}
N 300 600 300 670 {lab=VBP}
N 300 700 300 730 {lab=VSS}
N 300 730 300 960 {lab=VSS}
N 340 700 480 700 {lab=SU}
N 480 700 640 700 {lab=SU}
C {lab_wire.sym} 410 700 0 0 {name=l35 lab=SU}
C {sg13g2_pr/cap_cmim.sym} 480 670 0 0 {name=CSU model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 480 640 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 670 0 0 {name=PSU l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {PSU} 650 675 0 0 0.3 0.3 {}
C {lab_pin.sym} 640 640 0 1 {name=l37 lab=VDD}
N 640 640 640 670 {lab=VDD}
C {lab_pin.sym} 600 670 0 0 {name=l38 lab=VSS}
N 640 700 640 770 {lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=NSU l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {NSU} 650 740 0 0 0.3 0.3 {}
C {lab_pin.sym} 600 800 0 0 {name=l39 lab=VGCG}
N 640 800 640 830 {lab=VSS}
N 640 830 640 960 {lab=VSS}
T {MSU 4u/0.13u pulls VBP to VSS while SU is high
CSU 20u x 20u lifts SU with the supply ramp
PSU 0.5u/2u, gate on VSS, holds it up
NSU 1u/4u pulls it down once VGCG has arrived} 720 680 0 0 0.3 0.3 {}

T {Reference switch} 300 180 0 0 0.4 0.4 {}
C {lab_pin.sym} 300 300 0 0 {name=l43 lab=SW}
N 300 300 340 300 {lab=SW}
C {sg13g2_pr/rppd.sym} 370 300 3 1 {name=RGR w=0.5u l=384u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 400 300 460 300 {lab=GSR}
N 460 300 560 300 {lab=GSR}
C {sg13g2_pr/cap_cmim.sym} 460 270 0 0 {name=CGR model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 460 240 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 560 300 0 1 {name=l45 lab=GSR}
T {RGR and CGR set about the time
of RF and CF in the gain-step cell,
so MRS turns with its fixed branches} 300 340 0 0 0.3 0.3 {}

T {VBP clamp} 860 160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=PCL l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 860 300 0 0 {name=l46 lab=PD}
C {lab_pin.sym} 900 240 0 0 {name=l47 lab=VDD}
N 900 240 900 270 {lab=VDD}
N 900 270 900 300 {lab=VDD}
N 900 330 900 350 {lab=VCL}
N 900 350 900 370 {lab=VCL}
N 860 350 900 350 {lab=VCL}
N 860 350 860 400 {lab=VCL}
C {lab_wire.sym} 900 340 0 1 {name=l48 lab=VCL}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 400 0 0 {name=MCD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 900 400 0 1 {name=l49 lab=VSS}
N 900 430 900 460 {lab=SCL}
C {lab_wire.sym} 900 445 0 1 {name=l50 lab=SCL}
C {sg13g2_pr/rppd.sym} 900 490 0 0 {name=RCL w=0.5u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 520 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 460 0 0 {name=MCL l=1u w=11u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1040 460 0 0 {name=l52 lab=VCL}
N 1040 460 1060 460 {lab=VCL}
C {lab_pin.sym} 1100 400 0 0 {name=l53 lab=VDD}
N 1100 400 1100 430 {lab=VDD}
C {lab_pin.sym} 1100 460 0 1 {name=l54 lab=VSS}
N 1100 490 1100 520 {lab=VBP}
C {lab_pin.sym} 1100 520 0 0 {name=l55 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 460 0 0 {name=MCH l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1160 460 0 0 {name=l56 lab=VCL}
N 1160 460 1180 460 {lab=VCL}
C {lab_pin.sym} 1220 400 0 1 {name=l57 lab=VBP}
N 1220 400 1220 430 {lab=VBP}
N 1220 430 1220 460 {lab=VBP}
N 1220 490 1220 520 {lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l58 lab=VSS}
T {PCL 1u/1u, 5 uA into MCD 2u/1u
RCL 8 kohm puts VCL a Vgs over 40 mV
MCL 11u/1u holds VBP over 40 mV
with 20 uA, all the OTA can sink
MCH 2u/1u keeps VBP a Vgs under
VCL + |Vtp|, about 1 V} 760 -20 0 0 0.3 0.3 {}
