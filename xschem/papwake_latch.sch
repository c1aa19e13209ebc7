v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -820 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -790 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -750 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -720 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -690 0 0 {name=p5 lab=CLK}
C {opin.sym} -400 -650 0 0 {name=p6 lab=Q}
T {CLOCK INVERTER} -40 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -670 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} 20 -700 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -580 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -610 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} -20 -580 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 -550 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -580 0 0 {name=l8 lab=VSS}
T {drives the six clocked gates;
L 0.25 keeps the pfet leakage in pA
while CLK is high at ff 125 C} 60 -650 0 0 0.2 0.2 {}
T {INPUT PAIR AND SPLIT TAIL} 360 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=M3 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 380 -700 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 420 -670 0 0 {name=l11 lab=DP}
C {lab_pin.sym} 420 -700 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -700 0 0 {name=M4 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -730 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 680 -700 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 720 -670 0 0 {name=l15 lab=DN}
C {lab_pin.sym} 720 -700 0 0 {name=l16 lab=VDDA}
T {lvt 1/1: INN is REFS, 0.48 to 0.86 V below VDDA. At ss,
with AOUT at VDDA and INN 0.77 V below it, 0.42/1 took 45 to
53 ns and 1/1 takes 12 ns. Long, so that it stays in saturation
and sets the current: when INN was GATE, 1.4 V below VDDA at
ss, a 1.5/0.35 pair ran in triode and the cross-coupled pairs'
mismatch decided.} 760 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -580 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -610 0 0 {name=l17 lab=DP}
C {lab_pin.sym} 380 -580 0 0 {name=l18 lab=CLKB}
C {lab_pin.sym} 420 -550 0 0 {name=l19 lab=FP}
C {lab_pin.sym} 420 -580 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 700 -580 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -610 0 0 {name=l21 lab=DN}
C {lab_pin.sym} 680 -580 0 0 {name=l22 lab=CLKB}
C {lab_pin.sym} 720 -550 0 0 {name=l23 lab=FN}
C {lab_pin.sym} 720 -580 0 0 {name=l24 lab=VDDA}
T {The tail is split into two switches below the pair,
whose sources stay on VDDA. The switches are strong, so
the pair sets the current. Weak 0.42/1 switches set it
themselves and left over 190 mV of hysteresis.} 760 -620 0 0 0.2 0.2 {}
T {CROSS-COUPLED PAIRS} 360 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M7 W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l25 lab=FP}
C {lab_pin.sym} 380 -400 0 0 {name=l26 lab=XN}
C {lab_pin.sym} 420 -370 0 0 {name=l27 lab=XP}
C {lab_pin.sym} 420 -400 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M8 W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l29 lab=FN}
C {lab_pin.sym} 680 -400 0 0 {name=l30 lab=XP}
C {lab_pin.sym} 720 -370 0 0 {name=l31 lab=XN}
C {lab_pin.sym} 720 -400 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -310 0 0 {name=l33 lab=XP}
C {lab_pin.sym} 380 -280 0 0 {name=l34 lab=XN}
C {lab_pin.sym} 420 -250 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 -280 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -280 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -310 0 0 {name=l37 lab=XN}
C {lab_pin.sym} 680 -280 0 0 {name=l38 lab=XP}
C {lab_pin.sym} 720 -250 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 720 -280 0 0 {name=l40 lab=VSS}
T {L 0.18 regenerates almost as fast as 0.15
and cuts the off leakage of the losing pfet
at ff 125 C from 0.22 uA/um to 8 nA/um.
Their offset matters little behind the
amplifier's gain.} 760 -360 0 0 0.2 0.2 {}
T {RESET} 1160 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l41 lab=FP}
C {lab_pin.sym} 1180 -400 0 0 {name=l42 lab=CLKB}
C {lab_pin.sym} 1220 -370 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 -400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l45 lab=FN}
C {lab_pin.sym} 1380 -400 0 0 {name=l46 lab=CLKB}
C {lab_pin.sym} 1420 -370 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 -400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -280 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 0 {name=l49 lab=XP}
C {lab_pin.sym} 1180 -280 0 0 {name=l50 lab=CLKB}
C {lab_pin.sym} 1220 -250 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 -280 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -280 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 0 {name=l53 lab=XN}
C {lab_pin.sym} 1380 -280 0 0 {name=l54 lab=CLKB}
C {lab_pin.sym} 1420 -250 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 -280 0 0 {name=l56 lab=VSS}
T {minimum, 750 ns of reset is ample} 1460 -350 0 0 0.2 0.2 {}
T {SKEWED BUFFERS} 360 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M15 W=1.5 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 380 -100 0 0 {name=l58 lab=XN}
C {lab_pin.sym} 420 -70 0 0 {name=l59 lab=SETB}
C {lab_pin.sym} 420 -100 0 0 {name=l60 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l61 lab=SETB}
C {lab_pin.sym} 380 20 0 0 {name=l62 lab=XN}
C {lab_pin.sym} 420 50 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 420 20 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M17 W=1.5 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 680 -100 0 0 {name=l66 lab=XP}
C {lab_pin.sym} 720 -70 0 0 {name=l67 lab=RESETB}
C {lab_pin.sym} 720 -100 0 0 {name=l68 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 700 20 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -10 0 0 {name=l69 lab=RESETB}
C {lab_pin.sym} 680 20 0 0 {name=l70 lab=XP}
C {lab_pin.sym} 720 50 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 720 20 0 0 {name=l72 lab=VSS}
T {Strong pfet and weak nfet hold the threshold at
0.45 to 0.57 VDDA over the corners, above the common
rise of XP and XN before they split, so both never
trip together. With an even inverter (0.5 VDDA at ff)
the race flipped alternate decisions.} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M19 W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l73 lab=VDDA}
C {lab_pin.sym} 1180 -100 0 0 {name=l74 lab=SETB}
C {lab_pin.sym} 1220 -70 0 0 {name=l75 lab=SET}
C {lab_pin.sym} 1220 -100 0 0 {name=l76 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 20 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 0 {name=l77 lab=SET}
C {lab_pin.sym} 1180 20 0 0 {name=l78 lab=SETB}
C {lab_pin.sym} 1220 50 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 20 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M21 W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 1380 -100 0 0 {name=l82 lab=RESETB}
C {lab_pin.sym} 1420 -70 0 0 {name=l83 lab=RESET}
C {lab_pin.sym} 1420 -100 0 0 {name=l84 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 20 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -10 0 0 {name=l85 lab=RESET}
C {lab_pin.sym} 1380 20 0 0 {name=l86 lab=RESETB}
C {lab_pin.sym} 1420 50 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 20 0 0 {name=l88 lab=VSS}
T {A second inverter keeps the SR latch away from XP
and XN. Driven directly, the latch's own state loads
them unequally and the last decision pulls the next
one by more than 0.2 mV at ff.} 1460 -60 0 0 0.2 0.2 {}
T {SR LATCH} 360 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=M23 W=1.5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l89 lab=VDDA}
C {lab_pin.sym} 380 220 0 0 {name=l90 lab=RESET}
C {lab_pin.sym} 420 250 0 0 {name=l91 lab=QSTACK}
C {lab_pin.sym} 420 220 0 0 {name=l92 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=M24 W=1.5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 310 0 0 {name=l93 lab=QSTACK}
C {lab_pin.sym} 380 340 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 420 370 0 0 {name=l95 lab=Q}
C {lab_pin.sym} 420 340 0 0 {name=l96 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 380 460 0 0 {name=l98 lab=RESET}
C {lab_pin.sym} 420 490 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 420 460 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l101 lab=Q}
C {lab_pin.sym} 580 460 0 0 {name=l102 lab=QB}
C {lab_pin.sym} 620 490 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 620 460 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=M27 W=1.5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l105 lab=VDDA}
C {lab_pin.sym} 880 220 0 0 {name=l106 lab=SET}
C {lab_pin.sym} 920 250 0 0 {name=l107 lab=QBSTACK}
C {lab_pin.sym} 920 220 0 0 {name=l108 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 340 0 0 {name=M28 W=1.5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 310 0 0 {name=l109 lab=QBSTACK}
C {lab_pin.sym} 880 340 0 0 {name=l110 lab=Q}
C {lab_pin.sym} 920 370 0 0 {name=l111 lab=QB}
C {lab_pin.sym} 920 340 0 0 {name=l112 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 460 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l113 lab=QB}
C {lab_pin.sym} 880 460 0 0 {name=l114 lab=SET}
C {lab_pin.sym} 920 490 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 920 460 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 460 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 430 0 0 {name=l117 lab=QB}
C {lab_pin.sym} 1080 460 0 0 {name=l118 lab=Q}
C {lab_pin.sym} 1120 490 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1120 460 0 0 {name=l120 lab=VSS}
T {NOR latch holds Q through reset. The series
pfets are 1.5 um to match the nfets and drive
one level shifter within a few ns.} 1160 220 0 0 0.2 0.2 {}
