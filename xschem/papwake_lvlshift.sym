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
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 60 0 80 0 {}
L 4 -30 -70 -30 -50 {}
B 5 -32.5 -72.5 -27.5 -67.5 {name=VDDL dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDH dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 4 -80 0 -60 0 {}
T {@symname} -55 -10 0 0 0.2 0.2 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
T {VDDL} -45 -45 0 0 0.15 0.15 {}
T {VDDH} -10 -45 0 0 0.15 0.15 {}
T {VSS} -10 35 0 0 0.15 0.15 {}
T {IN} -55 5 0 0 0.15 0.15 {}
T {OUT} 35 5 0 0 0.15 0.15 {}
