v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pribal_gain_step} 300 380 0 0 0.6 0.6 {}
C {iopin.sym} -900 -500 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -900 400 0 1 {name=p_vss lab=VSS}
C {ipin.sym} -900 200 0 0 {name=p_gainlow lab=GAINLOW}
C {iopin.sym} 760 -20 0 0 {name=p_xp lab=XP}
C {iopin.sym} 760 -100 0 0 {name=p_xn lab=XN}
C {opin.sym} 760 300 0 0 {name=p_sw lab=SW}

N -900 -500 20 -500 {lab=VDD}
N 20 -500 420 -500 {lab=VDD}
N -900 400 -400 400 {lab=VSS}

T {Gate drive} -880 100 0 0 0.4 0.4 {}
N -900 200 -740 200 {lab=GAINLOW}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -700 200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {x1 kit inverter, SW low
turns the switches on} -780 240 0 0 0.3 0.3 {}
N -660 200 -560 200 {lab=SW}
N -560 200 -530 200 {lab=SW}
N -560 200 -560 300 {lab=SW}
N -560 300 760 300 {lab=SW}
C {lab_wire.sym} -600 200 0 0 {name=l1 lab=SW}
C {sg13g2_pr/rppd.sym} -500 200 3 1 {name=RG w=0.5u l=384u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -470 200 -400 200 {lab=GS}
N -400 200 -300 200 {lab=GS}
C {lab_wire.sym} -350 200 0 0 {name=l2 lab=GS}
C {sg13g2_pr/cap_cmim.sym} -400 170 0 0 {name=CGS model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} -400 140 0 0 {name=l3 lab=VDD}
T {RG 0.5u x 384u, 200 kohm
CGS 20 pF to VDD, 4 us
slow enough for the common-mode
loop to follow the handover.
CGS sits on VDD, so the gates
rise with the supply ramp and
the switches stay off at power-up.} -540 -60 0 0 0.3 0.3 {}
N -300 200 -300 -400 {lab=GS}
N -300 -400 -20 -400 {lab=GS}
N -20 -400 380 -400 {lab=GS}
N -20 -400 -20 -300 {lab=GS}
N 380 -400 380 -300 {lab=GS}

T {XP branch} -60 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MSP[1:7] l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 20 -500 20 -330 {lab=VDD}
N 20 -330 20 -300 {lab=VDD}
N 20 -270 20 -200 {lab=DP}
C {lab_wire.sym} 20 -230 0 0 {name=l4 lab=DP}
C {sg13g2_pr/rppd.sym} 20 -170 0 0 {name=RBP[1:7] w=2u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 20 -140 20 -20 {lab=XP}
N 20 -20 260 -20 {lab=XP}
N 260 -20 760 -20 {lab=XP}
C {sg13g2_pr/cap_cpara.sym} 260 10 0 0 {name=CPP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 40 0 0 {name=l5 lab=VSS}
T {MSP[1:7] 7 x 20u/0.13u
10 fingers of 2 um, 13 ohm
in all when on (typ)
RBP[1:7] 7 bars of 2u x 3u,
390 ohm each, 56 ohm in all,
set the XP branch, which takes
about half of I1 at fast_cold} 60 -260 0 0 0.3 0.3 {}

T {XN branch} 340 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MSN[1:10] l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 420 -500 420 -330 {lab=VDD}
N 420 -330 420 -300 {lab=VDD}
N 420 -270 420 -200 {lab=DN}
C {lab_wire.sym} 420 -230 0 0 {name=l6 lab=DN}
C {sg13g2_pr/rppd.sym} 420 -170 0 0 {name=RBN[1:10] w=2u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 420 -140 420 -100 {lab=XN}
N 420 -100 600 -100 {lab=XN}
N 600 -100 680 -100 {lab=XN}
N 680 -100 760 -100 {lab=XN}
C {sg13g2_pr/cap_cmim.sym} 680 -70 0 0 {name=CBN model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 680 -40 0 0 {name=l60 lab=VSS}
T {CBN 250 fF restores the XN roll-off
that the off branches took from XP,
whose conductance is 2.35 times lower} 700 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 600 -70 0 0 {name=CPN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -40 0 0 {name=l7 lab=VSS}
T {MSN[1:10], RBN[1:10] ten units
of the XP unit, 39 ohm in all.
Ten to seven, not n to one,
centres the low-gain balance
over the corners, because XN
already carries R4 and the wider
M4 in a larger ratio than n} 460 -260 0 0 0.3 0.3 {}
T {10 fF wire load on XP and XN} 300 60 0 0 0.3 0.3 {}
