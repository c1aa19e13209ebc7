v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=120 L=0.35 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=EN_B}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {W 120: about 5 mV drop at 60 uA, ss -40 C 1.62 V} 60 -130 0 0 0.2 0.2 {}
T {L 0.35: off leakage falls from 0.2 uA/um at L 0.15 to 15 pA/um at ff 125 C} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 100 0 0 {name=M2 W=0.42 L=5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=VDD_LOGIC}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=EN_B}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VDD}
T {hvt, L 5: about 1 uA with VDD_LOGIC absent, pA at VSG 0.36 V} 60 80 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VDDA}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=VDD_LOGIC}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=EN_B}
