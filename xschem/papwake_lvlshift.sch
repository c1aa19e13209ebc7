v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -420 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -300 -390 0 0 {name=p2 lab=VDDH}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=IN}
C {opin.sym} -300 -290 0 0 {name=p5 lab=OUT}
T {INPUT INVERTER ON VDDL} -40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=INB}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDL}
T {L 0.35, since a 0.15 um pfet leaks
about 0.2 uA/um when off at ff 125 C} 60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l5 lab=INB}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -160 0 0 {name=l8 lab=VSS}
T {minimum, drives only M6} 60 -170 0 0 0.2 0.2 {}
T {CROSS-COUPLED STAGE ON VDDH} 360 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M3 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=VDDH}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=OUTB}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M4 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l13 lab=VDDH}
C {lab_pin.sym} 680 -300 0 0 {name=l14 lab=OUTB}
C {lab_pin.sym} 720 -270 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 720 -300 0 0 {name=l16 lab=VDDH}
T {0.84/0.35 stays weak against M5 and M6
with 1.62 V in and 1.98 V out, and its
off leakage is about 13 pA at ff 125 C} 760 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -190 0 0 {name=l17 lab=OUTB}
C {lab_pin.sym} 380 -160 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 420 -130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -160 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -190 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 680 -160 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 720 -130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 720 -160 0 0 {name=l24 lab=VSS}
T {1 um overpowers M3 or M4 several
times over at ss -40 C from 1.62 V} 760 -180 0 0 0.2 0.2 {}
T {OUT is the cross-coupled node itself, with no output
inverter. With VDDL at 0 both nfets are off and only
M4 holds OUT, so a weak pull-up outside can set it high.} 360 -90 0 0 0.2 0.2 {}
