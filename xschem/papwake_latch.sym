v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=INN dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=CLK dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
T {@symname} -45 -50 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {VDDA} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {INP} -55 -35 0 0 0.15 0.15 {}
T {INN} -55 -5 0 0 0.15 0.15 {}
T {CLK} -55 25 0 0 0.15 0.15 {}
T {Q} 45 -5 0 0 0.15 0.15 {}
