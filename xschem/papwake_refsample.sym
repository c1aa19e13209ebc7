v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDA dir=inout}
L 4 0 -70 0 -50 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=AOUT dir=in}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=EQ dir=in}
L 4 -80 20 -60 20 {}
B 5 77.5 -2.5 82.5 2.5 {name=REFS dir=out}
L 4 60 0 80 0 {}
T {@symname} -55 -10 0 0 0.2 0.2 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
T {VDDA} -10 -45 0 0 0.15 0.15 {}
T {VSS} -10 35 0 0 0.15 0.15 {}
T {AOUT} -55 -25 0 0 0.15 0.15 {}
T {EQ} -55 15 0 0 0.15 0.15 {}
T {REFS} 30 5 0 0 0.15 0.15 {}
