v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -420 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -390 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -350 0 0 {name=p3 lab=AOUT}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=EQ}
C {opin.sym} -300 -290 0 0 {name=p5 lab=REFS}
T {AOUT's level at the end of each EQ, for the latch to compare AOUT with.
GATE lies 0.5 to 0.6 V below it. Against GATE, AOUT lagging on its way down
left the calibrated offsets of the extracted core about 0.25 mV high.} -300 -520 0 0 0.2 0.2 {}
T {EQ_B FOR THE SWITCH} -40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=EQ}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=EQ_B}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDA}
T {L 0.35 for low leakage at ff 125 C, as in the shifters; drives only M4} 60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l5 lab=EQ_B}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=EQ}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -160 0 0 {name=l8 lab=VSS}
T {minimum} 60 -170 0 0 0.2 0.2 {}
T {SAMPLE SWITCH} 360 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -160 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -190 0 0 {name=l9 lab=AOUT}
C {lab_pin.sym} 380 -160 0 0 {name=l10 lab=EQ}
C {lab_pin.sym} 420 -130 0 0 {name=l11 lab=REFS}
C {lab_pin.sym} 420 -160 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=AOUT}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=EQ_B}
C {lab_pin.sym} 420 -270 0 0 {name=l15 lab=REFS}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=VDDA}
T {lvt nfet: AOUT's EQ level is 0.76 V at ss, 1.62 V and -40 C, where a
standard 1 um pair is 77 kohm and near 1 Mohm at 0.85 V. With it the pair is
13 kohm there and at most 0.5 Mohm (26 ns on C1) up to 0.9 V.} 460 -180 0 0 0.2 0.2 {}
T {Standard pfet, 0.35 long: an lvt one leaks 0.1 uA off at ff 125 C,
and REFS then followed AOUT within 0.2 us.} 460 -330 0 0 0.2 0.2 {}
T {SAMPLE CAPACITOR} 760 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -230 0 0 {name=C1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 -260 0 0 {name=l17 lab=REFS}
C {lab_pin.sym} 800 -200 0 0 {name=l18 lab=VDDA}
T {About 50 fF, to VDDA because AOUT's EQ level is VDDA less M11's VSG.
The switch's charge moves it a few mV, which is harmless: AOUT moves
hundreds of mV by the strobe for 0.1 mV at the amplifier input.} 860 -260 0 0 0.2 0.2 {}
