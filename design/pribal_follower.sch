v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pribal_follower} -400 -340 0 0 0.6 0.6 {}
T {Written by design/draw_cells.tcl from its device table; edit the table there} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -380 -280 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -380 -250 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -380 -220 0 0 {name=p_xp lab=XP}
C {ipin.sym} -380 -190 0 0 {name=p_xn lab=XN}
C {opin.sym} -380 -160 0 0 {name=p_outp lab=OUTP}
C {opin.sym} -380 -130 0 0 {name=p_outn lab=OUTN}
C {ipin.sym} -380 -100 0 0 {name=p_vbf lab=VBF}
T {Followers} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 40 -220 0 0 {name=CCP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 40 -250 0 0 {name=l1 lab=XP}
C {lab_pin.sym} 40 -190 0 0 {name=l2 lab=GP}
T {1 pF coupling, 3 MHz corner with RGP} 150 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 40 -110 0 0 {name=CCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 40 -140 0 0 {name=l3 lab=XN}
C {lab_pin.sym} 40 -80 0 0 {name=l4 lab=GN}
T {as CCP} 150 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 40 0 0 0 {name=RGP w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 40 30 0 0 {name=l6 lab=GP}
T {52 kohm holds the gate at VDD} 150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 40 110 0 0 {name=RGN w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 80 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 40 140 0 0 {name=l8 lab=GN}
T {as RGP} 150 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 40 220 0 0 {name=MFP l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 60 190 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 220 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 60 250 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 60 220 0 1 {name=l12 lab=VSS}
T {1.3 mA, moderate inversion} 150 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 40 330 0 0 {name=MFN l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 60 300 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 60 360 0 1 {name=l15 lab=OUTN}
C {lab_pin.sym} 60 330 0 1 {name=l16 lab=VSS}
T {as MFP} 150 310 0 0 0.25 0.25 {}
T {Sinks and wire loads} 620 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 660 -220 0 0 {name=MSP l=0.5u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 680 -250 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 640 -220 0 0 {name=l18 lab=VBF}
C {lab_pin.sym} 680 -190 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 680 -220 0 1 {name=l20 lab=VSS}
T {24 times the bias diode, long channel} 770 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 660 -110 0 0 {name=MSN l=0.5u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 680 -140 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 640 -110 0 0 {name=l22 lab=VBF}
C {lab_pin.sym} 680 -80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 680 -110 0 1 {name=l24 lab=VSS}
T {as MSP} 770 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 660 0 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l25 lab=GP}
C {lab_pin.sym} 660 30 0 0 {name=l26 lab=VSS}
T {estimated wire loads} 770 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 660 110 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 660 80 0 0 {name=l27 lab=GN}
C {lab_pin.sym} 660 140 0 0 {name=l28 lab=VSS}
T {as CP1} 770 90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 660 220 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 660 190 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 660 250 0 0 {name=l30 lab=VSS}
T {as CP1} 770 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 660 330 0 0 {name=CP4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 660 300 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 660 360 0 0 {name=l32 lab=VSS}
T {as CP1} 770 310 0 0 0.25 0.25 {}
