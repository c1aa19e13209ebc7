v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -50 130 -50 {}
L 4 -130 50 130 50 {}
L 4 -130 -50 -130 50 {}
L 4 130 -50 130 50 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VDDA dir=inout}
L 4 -150 -40 -130 -40 {}
T {VDDA} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VSS dir=inout}
L 4 -150 40 -130 40 {}
T {VSS} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=VREF dir=in}
L 4 -150 -10 -130 -10 {}
T {VREF} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=KICK dir=out}
L 4 130 -10 150 -10 {}
T {KICK} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=HOLD dir=in}
L 4 -150 10 -130 10 {}
T {HOLD} -125 6 0 0 0.2 0.2 {}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 135 -62 0 0 0.2 0.2 {}
