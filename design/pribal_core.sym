v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -140 -100 -120 -100 {}
L 4 120 -100 140 -100 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 120 100 140 100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=IN dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=XP dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=XN dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=XCM dir=out}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VGCG dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VBCS dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VBP dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=ISINK dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=G4 dir=in}
B 5 137.5 97.5 142.5 102.5 {name=C4 dir=out}
T {VDD} 0 -136 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 122 0 0 0.2 0.2 {hcenter=true}
T {IN} -114 -106 0 0 0.2 0.2 {}
T {VGCG} -114 -66 0 0 0.2 0.2 {}
T {VBCS} -114 -26 0 0 0.2 0.2 {}
T {VBP} -114 14 0 0 0.2 0.2 {}
T {ISINK} -114 54 0 0 0.2 0.2 {}
T {G4} -114 94 0 0 0.2 0.2 {}
T {XP} 114 -106 0 1 0.2 0.2 {}
T {XN} 114 -66 0 1 0.2 0.2 {}
T {XCM} 114 -26 0 1 0.2 0.2 {}
T {C4} 114 94 0 1 0.2 0.2 {}
T {@symname} -116 146 0 0 0.25 0.25 {}
T {@name} 4 -160 0 0 0.25 0.25 {}
