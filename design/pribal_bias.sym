v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 -80 -120 -80 {}
L 4 120 -80 140 -80 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 40 140 40 {}
L 4 120 80 140 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=IBIAS dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=XCM dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=VGCG dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=VBCS dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=VBP dir=out}
B 5 137.5 37.5 142.5 42.5 {name=ISINK dir=out}
B 5 137.5 77.5 142.5 82.5 {name=VBF dir=out}
B 5 -142.5 77.5 -137.5 82.5 {name=VBPS dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=SW dir=in}
T {VDD} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 102 0 0 0.2 0.2 {hcenter=true}
T {IBIAS} -114 -46 0 0 0.2 0.2 {}
T {XCM} -114 34 0 0 0.2 0.2 {}
T {VBPS} -114 74 0 0 0.2 0.2 {}
T {SW} -114 -86 0 0 0.2 0.2 {}
T {VGCG} 114 -86 0 1 0.2 0.2 {}
T {VBCS} 114 -46 0 1 0.2 0.2 {}
T {VBP} 114 -6 0 1 0.2 0.2 {}
T {ISINK} 114 34 0 1 0.2 0.2 {}
T {VBF} 114 74 0 1 0.2 0.2 {}
T {@symname} -116 126 0 0 0.25 0.25 {}
T {@name} 4 -140 0 0 0.25 0.25 {}
