v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input StrongARM with NOR SR output latch} -400 -760 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -650 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -610 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -570 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 -530 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -400 -490 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -410 0 0 {name=p7 lab=VSS}

T {Clock buffer} -60 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, light load on the SSI line} 30 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=clk_1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -150 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt as in kit logic, plain pfet leaks 20 nA at ff_hot} 30 -205 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=clk_1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size} 280 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l9 lab=clk_2}
C {devices/lab_pin.sym} 230 0 0 0 {name=l10 lab=clk_1}
C {devices/lab_pin.sym} 270 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 270 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 250 -150 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {as M2} 280 -205 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 270 -180 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l14 lab=clk_1}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l15 lab=clk_2}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, about 6 fF of switch gates} 530 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=clk_b}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=clk_2}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -150 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {as M2} 530 -205 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l22 lab=clk_2}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l23 lab=clk_b}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l24 lab=VDD}

T {StrongARM} 790 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=M7 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 4 limits the tail to a few uA, so the kick rises over tens of ns, slower than
the bottom plates settle, and stays common mode. L 3 left 0.35 mV of kick at ff_hot} 1030 -565 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l26 lab=clk_b}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 -350 0 0 {name=M8 W=15 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {30 um2 for offset, L 2 halves the drain area of W 30 L 1} 880 -405 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 870 -380 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 830 -350 0 0 {name=l30 lab=INP}
C {devices/lab_pin.sym} 870 -320 0 1 {name=l31 lab=int_p}
C {devices/lab_pin.sym} 870 -350 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -350 0 0 {name=M9 W=15 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M8} 1180 -405 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1170 -380 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 1130 -350 0 0 {name=l34 lab=INN}
C {devices/lab_pin.sym} 1170 -320 0 1 {name=l35 lab=int_n}
C {devices/lab_pin.sym} 1170 -350 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 -200 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 um2, L 0.5 for latch offset} 880 -255 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 870 -230 0 1 {name=l37 lab=int_n}
C {devices/lab_pin.sym} 830 -200 0 0 {name=l38 lab=latch_n}
C {devices/lab_pin.sym} 870 -170 0 1 {name=l39 lab=latch_p}
C {devices/lab_pin.sym} 870 -200 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -200 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M10} 1180 -255 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1170 -230 0 1 {name=l41 lab=int_p}
C {devices/lab_pin.sym} 1130 -200 0 0 {name=l42 lab=latch_p}
C {devices/lab_pin.sym} 1170 -170 0 1 {name=l43 lab=latch_n}
C {devices/lab_pin.sym} 1170 -200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 -50 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L 0.5 for latch offset} 880 -5 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 870 -80 0 1 {name=l45 lab=latch_p}
C {devices/lab_pin.sym} 830 -50 0 0 {name=l46 lab=latch_n}
C {devices/lab_pin.sym} 870 -20 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 870 -50 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -50 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M12} 1180 -5 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1170 -80 0 1 {name=l49 lab=latch_n}
C {devices/lab_pin.sym} 1130 -50 0 0 {name=l50 lab=latch_p}
C {devices/lab_pin.sym} 1170 -20 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1170 -50 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 100 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, reset has 5 us} 880 145 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 870 70 0 1 {name=l53 lab=int_p}
C {devices/lab_pin.sym} 830 100 0 0 {name=l54 lab=clk_b}
C {devices/lab_pin.sym} 870 130 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 870 100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 100 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M14} 1180 145 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1170 70 0 1 {name=l57 lab=int_n}
C {devices/lab_pin.sym} 1130 100 0 0 {name=l58 lab=clk_b}
C {devices/lab_pin.sym} 1170 130 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1170 100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 250 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M14} 880 295 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 870 220 0 1 {name=l61 lab=latch_p}
C {devices/lab_pin.sym} 830 250 0 0 {name=l62 lab=clk_b}
C {devices/lab_pin.sym} 870 280 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 870 250 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 250 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M14} 1180 295 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1170 220 0 1 {name=l65 lab=latch_n}
C {devices/lab_pin.sym} 1130 250 0 0 {name=l66 lab=clk_b}
C {devices/lab_pin.sym} 1170 280 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1170 250 0 1 {name=l68 lab=VSS}

T {NOR SR latch} 1490 -640 0 0 0.3 0.3 {}
T {holds the decision while both StrongARM outputs are low in reset} 1490 -600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1550 -450 0 0 {name=M18 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {3x min, series pull-up at 1.62 V} 1580 -505 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1570 -480 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1530 -450 0 0 {name=l70 lab=latch_n}
C {devices/lab_pin.sym} 1570 -420 0 1 {name=l71 lab=q_mid}
C {devices/lab_pin.sym} 1570 -450 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1550 -300 0 0 {name=M19 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {as M18} 1580 -355 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1570 -330 0 1 {name=l73 lab=q_mid}
C {devices/lab_pin.sym} 1530 -300 0 0 {name=l74 lab=qb}
C {devices/lab_pin.sym} 1570 -270 0 1 {name=l75 lab=q}
C {devices/lab_pin.sym} 1570 -300 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -150 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size} 1580 -105 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1570 -180 0 1 {name=l77 lab=q}
C {devices/lab_pin.sym} 1530 -150 0 0 {name=l78 lab=latch_n}
C {devices/lab_pin.sym} 1570 -120 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1570 -150 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 0 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size} 1580 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1570 -30 0 1 {name=l81 lab=q}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 1570 30 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1570 0 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1850 -450 0 0 {name=M22 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {as M18} 1880 -505 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1870 -480 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1830 -450 0 0 {name=l86 lab=latch_p}
C {devices/lab_pin.sym} 1870 -420 0 1 {name=l87 lab=qb_mid}
C {devices/lab_pin.sym} 1870 -450 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1850 -300 0 0 {name=M23 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {as M18} 1880 -355 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1870 -330 0 1 {name=l89 lab=qb_mid}
C {devices/lab_pin.sym} 1830 -300 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 1870 -270 0 1 {name=l91 lab=qb}
C {devices/lab_pin.sym} 1870 -300 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -150 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size} 1880 -105 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1870 -180 0 1 {name=l93 lab=qb}
C {devices/lab_pin.sym} 1830 -150 0 0 {name=l94 lab=latch_p}
C {devices/lab_pin.sym} 1870 -120 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1870 -150 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1850 0 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size} 1880 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1870 -30 0 1 {name=l97 lab=qb}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l98 lab=q}
C {devices/lab_pin.sym} 1870 30 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1870 0 0 1 {name=l100 lab=VSS}

T {Output drivers} 2190 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2250 -300 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {2x min, drives nine latch inputs and 20 fF of wire} 2280 -355 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2270 -330 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2230 -300 0 0 {name=l102 lab=qb}
C {devices/lab_pin.sym} 2270 -270 0 1 {name=l103 lab=OUTP}
C {devices/lab_pin.sym} 2270 -300 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -150 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size} 2280 -105 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2270 -180 0 1 {name=l105 lab=OUTP}
C {devices/lab_pin.sym} 2230 -150 0 0 {name=l106 lab=qb}
C {devices/lab_pin.sym} 2270 -120 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2270 -150 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2550 -300 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {as M26} 2580 -355 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2570 -330 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 2530 -300 0 0 {name=l110 lab=q}
C {devices/lab_pin.sym} 2570 -270 0 1 {name=l111 lab=OUTN}
C {devices/lab_pin.sym} 2570 -300 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -150 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size} 2580 -105 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2570 -180 0 1 {name=l113 lab=OUTN}
C {devices/lab_pin.sym} 2530 -150 0 0 {name=l114 lab=q}
C {devices/lab_pin.sym} 2570 -120 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2570 -150 0 1 {name=l116 lab=VSS}
