v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=GAINLOW dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VBP dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=XP dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=XN dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=SW dir=out}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 62 0 0 0.2 0.2 {hcenter=true}
T {GAINLOW} -94 -26 0 0 0.2 0.2 {}
T {VBP} -94 14 0 0 0.2 0.2 {}
T {XP} 94 -46 0 1 0.2 0.2 {}
T {XN} 94 -6 0 1 0.2 0.2 {}
T {SW} 94 34 0 1 0.2 0.2 {}
T {@symname} -96 86 0 0 0.25 0.25 {}
T {@name} 4 -100 0 0 0.25 0.25 {}
