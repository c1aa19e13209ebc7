v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=HOLD}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=SENSE_TOP}
C {lab_pin.sym} 20 -260 0 0 {name=l4 lab=VDDA}
T {cuts the sense current while HOLD is high, minimum size} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=M2 W=0.42 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l5 lab=SENSE_TOP}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 20 -110 0 0 {name=l7 lab=KICK_EN}
C {lab_pin.sym} 20 -140 0 0 {name=l8 lab=VDDA}
T {L 6: sets the trip near 0.61 V with M3 and keeps the crowbar at VREF 0.8 V to tens of nA} 60 -160 0 0 0.2 0.2 {}
T {the PMOS and NMOS threshold drifts cancel, so supply sets most of the 0.53 to 0.69 V spread} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=M3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=l9 lab=KICK_EN}
C {lab_pin.sym} -20 -20 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 20 10 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -20 0 0 {name=l12 lab=VSS}
T {L 1: strong against M2 for a sharp trip, little VREF mismatch} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -50 0 0 {name=l13 lab=KICK_EN}
C {lab_pin.sym} 280 -20 0 0 {name=l14 lab=HOLD}
C {lab_pin.sym} 320 10 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -20 0 0 {name=l16 lab=VSS}
T {holds the kick gate at VSS during calibration, minimum size} 360 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 280 100 0 0 {name=l22 lab=KICK_EN}
C {lab_pin.sym} 320 130 0 0 {name=l23 lab=KICK_B}
C {lab_pin.sym} 320 100 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l25 lab=KICK_B}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=KICK_EN}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l28 lab=VSS}
T {minimum inverter, the kick is active low} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M5 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 120 0 0 {name=l18 lab=KICK_B}
C {lab_pin.sym} 20 150 0 0 {name=l19 lab=KICK}
C {lab_pin.sym} 20 120 0 0 {name=l20 lab=VDDA}
T {L 4: about 2 uA into the core's node A, so the amplifier itself sees the core too low and pulls GATE down} 60 100 0 0 0.2 0.2 {}
T {off leakage in pA at 125 C} 60 120 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=VREF}
C {opin.sym} -300 -210 0 0 {name=p4 lab=KICK}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=HOLD}
