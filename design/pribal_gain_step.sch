v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pribal_gain_step} 700 560 0 0 0.6 0.6 {}
C {iopin.sym} -1240 -600 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -1240 480 0 1 {name=p_vss lab=VSS}
C {ipin.sym} -1240 200 0 0 {name=p_gainlow lab=GAINLOW}
C {ipin.sym} -1240 -40 0 0 {name=p_vbp lab=VBP}
C {opin.sym} -160 360 0 0 {name=p_sw lab=SW}
C {iopin.sym} 1240 -100 0 0 {name=p_xp lab=XP}
C {iopin.sym} 1240 -20 0 0 {name=p_xn lab=XN}
N -1240 -600 120 -600 {lab=VDD}
N 120 -600 400 -600 {lab=VDD}
N 400 -600 720 -600 {lab=VDD}
N 720 -600 860 -600 {lab=VDD}
N 860 -600 1020 -600 {lab=VDD}
N 1020 -600 1160 -600 {lab=VDD}
N -1240 480 -1160 480 {lab=VSS}
C {lab_pin.sym} -1160 480 0 1 {name=l1 lab=VSS}
T {Sequencer} -1200 60 0 0 0.4 0.4 {}
T {x1 to x5 kit inv_1 and nand2_1,
which drive only gates and RCs} -1200 110 0 0 0.3 0.3 {}
N -1240 200 -1160 200 {lab=GAINLOW}
N -1160 200 -1120 200 {lab=GAINLOW}
N -1160 200 -1160 320 {lab=GAINLOW}
N -1160 320 -580 320 {lab=GAINLOW}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1080 200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -1040 200 -990 200 {lab=GLN}
C {lab_wire.sym} -1020 200 0 0 {name=l2 lab=GLN}
C {sg13g2_pr/rhigh.sym} -960 200 3 1 {name=RD w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -930 200 -860 200 {lab=DR}
C {lab_wire.sym} -900 200 0 0 {name=l3 lab=DR}
C {sg13g2_pr/cap_cmim.sym} -860 170 0 0 {name=CD model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} -860 140 0 0 {name=l4 lab=VDD}
N -860 200 -800 200 {lab=DR}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -760 200 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -720 200 -660 200 {lab=D}
C {lab_wire.sym} -690 200 0 0 {name=l5 lab=D}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -620 200 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -580 200 -540 200 {lab=DB}
C {lab_wire.sym} -560 200 0 0 {name=l6 lab=DB}
N -540 200 -540 120 {lab=DB}
N -540 120 -520 120 {lab=DB}
N -660 200 -660 360 {lab=D}
N -660 360 -580 360 {lab=D}
N -580 320 -520 320 {lab=GAINLOW}
N -580 360 -520 360 {lab=D}
C {lab_pin.sym} -520 80 0 0 {name=l7 lab=GLN}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -460 100 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -460 340 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -400 340 -160 340 {lab=SW}
N -160 340 -160 360 {lab=SW}
C {lab_wire.sym} -300 340 0 0 {name=l8 lab=SW}
T {RD rhigh 0.5u x 368u, 1.1 Mohm
CD 20 pF, x2 flips about 15 us
after GAINLOW (D, delayed).
CD sits on VDD, so DR rises with
the supply and D starts low} -1060 330 0 0 0.3 0.3 {}
T {x4: EN = GAINLOW or D
branches join first, leave last} -540 -10 0 0 0.3 0.3 {}
T {x5: SW = GAINLOW and D, inverted
reference leaves last, returns first} -540 400 0 0 0.3 0.3 {}
N -250 340 -250 440 {lab=SW}
C {sg13g2_pr/rhigh.sym} -220 440 3 1 {name=RF w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -190 440 -100 440 {lab=GF}
N -100 440 800 440 {lab=GF}
N 800 440 1080 440 {lab=GF}
C {lab_wire.sym} 300 440 0 0 {name=l9 lab=GF}
C {sg13g2_pr/cap_cmim.sym} -100 410 0 0 {name=CF model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} -100 380 0 0 {name=l10 lab=VDD}
T {RF 1.1 Mohm, CF 4 pF, 4.4 us, close to
RGR and CGR, so the fixed branches
turn on and off with the reference} -150 470 0 0 0.3 0.3 {}
N -400 100 -330 100 {lab=EN}
C {lab_wire.sym} -370 100 0 0 {name=l11 lab=EN}
C {sg13g2_pr/rppd.sym} -300 100 3 1 {name=RG w=0.5u l=384u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -270 100 -160 100 {lab=GS}
N -160 100 0 100 {lab=GS}
C {lab_wire.sym} -100 100 0 0 {name=l12 lab=GS}
C {sg13g2_pr/cap_cmim.sym} -160 130 0 0 {name=CGS model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} -160 160 0 0 {name=l13 lab=VSS}
T {RG 200 kohm, CGS 10 pF, 2 us} -300 170 0 0 0.3 0.3 {}
T {Branch gate} -20 -560 0 0 0.4 0.4 {}
N 0 100 0 -300 {lab=GS}
N 0 -300 80 -300 {lab=GS}
N 0 -100 80 -100 {lab=GS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MU l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 120 -600 120 -330 {lab=VDD}
N 120 -330 120 -300 {lab=VDD}
N 120 -270 120 -200 {lab=GB}
N 120 -200 120 -130 {lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MN1 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 120 -100 0 1 {name=l14 lab=VSS}
N 120 -70 120 -40 {lab=VBP}
N -1240 -40 120 -40 {lab=VBP}
N 120 -40 280 -40 {lab=VBP}
N 280 -40 280 -70 {lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 280 -100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 240 -100 0 0 {name=l16 lab=D}
N 280 -130 280 -200 {lab=GB}
N 120 -200 280 -200 {lab=GB}
N 280 -200 400 -200 {lab=GB}
N 400 -200 600 -200 {lab=GB}
C {lab_wire.sym} 500 -200 0 0 {name=l17 lab=GB}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -420 0 0 {name=MC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 360 -420 0 0 {name=l18 lab=D}
N 400 -600 400 -450 {lab=VDD}
N 400 -450 400 -420 {lab=VDD}
N 400 -390 400 -360 {lab=K}
C {lab_wire.sym} 400 -375 0 0 {name=l19 lab=K}
C {sg13g2_pr/cap_cmim.sym} 400 -330 0 0 {name=CGB model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
N 400 -300 400 -200 {lab=GB}
T {MU, MN1 0.15u/6u, about 1 uA:
GB slides over several us} -160 -260 0 0 0.3 0.3 {}
T {MN2 2u/0.13u joins GB to VBP
once the slide is over, so no RC
is left in the loop} 140 20 0 0 0.3 0.3 {}
T {CGB 10 pF sets the slide rate.
MC 1u/0.13u lifts it off VDD in
low gain, so VBP keeps its pole} 440 -480 0 0 0.3 0.3 {}
T {XP branches} 640 -600 0 0 0.4 0.4 {}
N 600 -200 600 -360 {lab=GB}
N 600 -360 660 -360 {lab=GB}
N 660 -360 960 -360 {lab=GB}
N 660 -360 660 -300 {lab=GB}
N 660 -300 680 -300 {lab=GB}
N 960 -360 960 -300 {lab=GB}
N 960 -300 980 -300 {lab=GB}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MBP l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 720 -600 720 -330 {lab=VDD}
N 720 -330 720 -300 {lab=VDD}
N 720 -270 720 -230 {lab=BP}
C {lab_wire.sym} 720 -250 0 0 {name=l20 lab=BP}
C {sg13g2_pr/rppd.sym} 720 -200 0 0 {name=RBP w=4u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 720 -170 720 -100 {lab=XP}
N 720 -100 820 -100 {lab=XP}
N 820 -100 860 -100 {lab=XP}
N 860 -100 1240 -100 {lab=XP}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -300 0 0 {name=MFP[1:2] l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 860 -600 860 -330 {lab=VDD}
N 860 -330 860 -300 {lab=VDD}
N 860 -270 860 -230 {lab=FP}
C {lab_wire.sym} 860 -250 0 0 {name=l21 lab=FP}
C {sg13g2_pr/rppd.sym} 860 -200 0 0 {name=RFP[1:2] w=4u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 860 -170 860 -100 {lab=XP}
N 800 440 800 -300 {lab=GF}
N 800 -300 820 -300 {lab=GF}
C {sg13g2_pr/cap_cpara.sym} 820 -70 0 0 {name=CPP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 820 -40 0 0 {name=l22 lab=VSS}
T {MBP 40u/0.13u, 16 fingers of 2.5 um,
RBP 4u x 0.5u, 50 ohm: the loop's unit
MFP[1:2] as MBP with RFP 4u x 2.8u,
gate on GF, at VSS in low gain: fixed
units that hold the gain against
rectified current.
Three units, not two: XN's CS gm is
under n times XP's} 740 -560 0 0 0.3 0.3 {}
T {XN branches} 940 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MBN[1:3] l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 1020 -600 1020 -330 {lab=VDD}
N 1020 -330 1020 -300 {lab=VDD}
N 1020 -270 1020 -230 {lab=BN}
C {lab_wire.sym} 1020 -250 0 0 {name=l23 lab=BN}
C {sg13g2_pr/rppd.sym} 1020 -200 0 0 {name=RBN[1:3] w=4u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1020 -170 1020 -20 {lab=XN}
N 1020 -20 1100 -20 {lab=XN}
N 1100 -20 1160 -20 {lab=XN}
N 1160 -20 1240 -20 {lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -300 0 0 {name=MFN[1:6] l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 1160 -600 1160 -330 {lab=VDD}
N 1160 -330 1160 -300 {lab=VDD}
N 1160 -270 1160 -230 {lab=FN}
C {lab_wire.sym} 1160 -250 0 0 {name=l24 lab=FN}
C {sg13g2_pr/rppd.sym} 1160 -200 0 0 {name=RFN[1:6] w=4u l=2.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1160 -170 1160 -20 {lab=XN}
N 1080 440 1080 -300 {lab=GF}
N 1080 -300 1120 -300 {lab=GF}
C {sg13g2_pr/cap_cpara.sym} 1100 10 0 0 {name=CPN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 40 0 0 {name=l25 lab=VSS}
T {MBN[1:3], RBN[1:3] and
MFN[1:6], RFN[1:6]: nine
units on XN, three times XP's} 1060 60 0 0 0.3 0.3 {}
T {10 fF wire load on XP and XN} 700 160 0 0 0.3 0.3 {}
