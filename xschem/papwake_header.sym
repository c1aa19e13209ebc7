v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -40 130 -40 {}
L 4 -130 40 130 40 {}
L 4 -130 -40 -130 40 {}
L 4 130 -40 130 40 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=VDD dir=inout}
L 4 -150 -30 -130 -30 {}
T {VDD} -125 -34 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VDDA dir=inout}
L 4 130 -30 150 -30 {}
T {VDDA} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDD_LOGIC dir=in}
L 4 -150 0 -130 0 {}
T {VDD_LOGIC} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=EN_B dir=in}
L 4 -150 30 -130 30 {}
T {EN_B} -125 26 0 0 0.2 0.2 {}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 135 -52 0 0 0.2 0.2 {}
