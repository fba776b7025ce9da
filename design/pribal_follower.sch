v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pribal_follower} 300 480 0 0 0.6 0.6 {}
C {iopin.sym} -760 -560 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -760 560 0 1 {name=p_vss lab=VSS}
C {ipin.sym} -760 -400 0 0 {name=p_xp lab=XP}
C {ipin.sym} -760 200 0 0 {name=p_xn lab=XN}
C {opin.sym} 640 -280 0 0 {name=p_outp lab=OUTP}
C {opin.sym} 640 320 0 0 {name=p_outn lab=OUTN}
C {ipin.sym} -760 -160 0 0 {name=p_vbf lab=VBF}

T {XP follower} -700 -520 0 0 0.4 0.4 {}
N -760 -560 -300 -560 {lab=VDD}
N -300 -560 20 -560 {lab=VDD}
N 20 -560 20 -430 {lab=VDD}
N -300 -560 -300 -490 {lab=VDD}
N -760 -400 -590 -400 {lab=XP}
C {sg13g2_pr/cap_cmim.sym} -560 -400 3 0 {name=CCP model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {2.4 pF coupling} -640 -370 0 0 0.3 0.3 {}
N -530 -400 -440 -400 {lab=GP}
N -440 -400 -300 -400 {lab=GP}
N -300 -400 -20 -400 {lab=GP}
N -300 -430 -300 -400 {lab=GP}
N -440 -400 -440 -370 {lab=GP}
C {lab_wire.sym} -120 -400 0 0 {name=l1 lab=GP}
C {sg13g2_pr/cap_cpara.sym} -440 -340 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -440 -310 0 0 {name=l2 lab=VSS}
T {CP1 to CP4: wire load estimates} -420 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -300 -460 0 0 {name=RGP w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {52 kohm, gate at VDD
1.3 MHz corner with CCP} -220 -510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -400 0 0 {name=MFP[1:4] l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos hide_texts=true}
N 20 -400 20 -370 {lab=OUTP}
T {MFP[1:4] 4 x 32u/0.13u, 8 fingers of 4 um
1 mA, body on the source
Rg 2.2 ohm est., 10 ohm simulated:
40 ohm per unit} 60 -500 0 0 0.3 0.3 {}
N 20 -370 20 -280 {lab=OUTP}
N 20 -280 20 -190 {lab=OUTP}
N 20 -280 240 -280 {lab=OUTP}
N 240 -280 400 -280 {lab=OUTP}
N 400 -280 640 -280 {lab=OUTP}
N 240 -280 240 -250 {lab=OUTP}
C {sg13g2_pr/cap_cpara.sym} 240 -220 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 240 -190 0 0 {name=l3 lab=VSS}
C {sg13g2_pr/isolbox.sym} 400 -220 0 0 {name=ISOP model=isolbox l=12u w=20u spiceprefix=X}
N 360 -220 400 -220 {lab=VDD}
C {lab_pin.sym} 360 -220 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 400 -160 0 0 {name=l5 lab=VSS}
T {isolated p-well of MFP
20u x 12u, well to VDD} 440 -140 0 0 0.3 0.3 {}
N -760 -160 -20 -160 {lab=VBF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MSP l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 20 -160 20 -130 {lab=VSS}
N 20 -130 20 -40 {lab=VSS}
N -300 -40 20 -40 {lab=VSS}
C {lab_pin.sym} -300 -40 0 0 {name=l6 lab=VSS}
T {MSP 40u/2u, 10 fingers
sink, long for low noise} 60 -130 0 0 0.3 0.3 {}

T {XN follower} -700 80 0 0 0.4 0.4 {}
N -300 40 20 40 {lab=VDD}
N 20 40 20 170 {lab=VDD}
N -300 40 -300 110 {lab=VDD}
C {lab_pin.sym} -300 40 0 0 {name=l7 lab=VDD}
N -760 200 -590 200 {lab=XN}
C {sg13g2_pr/cap_cmim.sym} -560 200 3 0 {name=CCN model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {as CCP} -600 230 0 0 0.3 0.3 {}
N -530 200 -440 200 {lab=GN}
N -440 200 -300 200 {lab=GN}
N -300 200 -20 200 {lab=GN}
N -300 170 -300 200 {lab=GN}
N -440 200 -440 230 {lab=GN}
C {lab_wire.sym} -120 200 0 0 {name=l8 lab=GN}
C {sg13g2_pr/cap_cpara.sym} -440 260 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -440 290 0 0 {name=l9 lab=VSS}
C {sg13g2_pr/rppd.sym} -300 140 0 0 {name=RGN w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as RGP} -220 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 200 0 0 {name=MFN[1:4] l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos hide_texts=true}
N 20 200 20 230 {lab=OUTN}
T {MFN[1:4] as MFP} 60 100 0 0 0.3 0.3 {}
N 20 230 20 320 {lab=OUTN}
N 20 320 20 410 {lab=OUTN}
N 20 320 240 320 {lab=OUTN}
N 240 320 400 320 {lab=OUTN}
N 400 320 640 320 {lab=OUTN}
N 240 320 240 350 {lab=OUTN}
C {sg13g2_pr/cap_cpara.sym} 240 380 0 0 {name=CP4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 240 410 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/isolbox.sym} 400 380 0 0 {name=ISON model=isolbox l=12u w=20u spiceprefix=X}
N 360 380 400 380 {lab=VDD}
C {lab_pin.sym} 360 380 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 400 440 0 0 {name=l12 lab=VSS}
T {as ISOP} 440 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MSN l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} -20 440 0 0 {name=l13 lab=VBF}
N 20 440 20 470 {lab=VSS}
N 20 470 20 560 {lab=VSS}
N -760 560 20 560 {lab=VSS}
T {MSN as MSP} 60 470 0 0 0.3 0.3 {}
