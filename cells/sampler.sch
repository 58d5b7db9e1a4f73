v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Top-plate reset, two stacked switches a side} -60 -340 0 0 0.3 0.3 {}
T {sample_d delay, two slow stages then a restoring pair} 400 -340 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=SAMPLE}
C {devices/ipin.sym} -300 -60 0 0 {name=p7 lab=CLK}
C {devices/opin.sym} -300 -260 0 0 {name=p2 lab=SAMPLE_D}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=TOP_P}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=TOP_N}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L 0.5 keeps off-state leakage low at ff_hot} 40 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=TOP_P}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=SAMPLE}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=mid_p}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack halves the leakage, 5.4 pF settles in 0.1 us} 40 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=mid_p}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=SAMPLE}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as M1} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=TOP_N}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=SAMPLE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=mid_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as M2} 40 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 lab=mid_n}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=SAMPLE}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=M5 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long L, slow edge into C1} 440 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l18 lab=SAMPLE}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l19 lab=slow_1}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=M6 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L 8 matches the pull-up so both edges are delayed alike} 440 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l21 lab=slow_1}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l22 lab=SAMPLE}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -190 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {34 fF, 15 to 40 ns a stage over corners} 590 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -220 0 1 {name=l25 lab=slow_1}
C {devices/lab_pin.sym} 560 -160 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=M7 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as M5} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l28 lab=slow_1}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l29 lab=slow_2}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M8 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as M6} 440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 30 0 1 {name=l31 lab=slow_2}
C {devices/lab_pin.sym} 380 60 0 0 {name=l32 lab=slow_1}
C {devices/lab_pin.sym} 420 90 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 10 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {as C1} 590 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -20 0 1 {name=l35 lab=slow_2}
C {devices/lab_pin.sym} 560 40 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -240 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L 0.5 limits crowbar current on the slow edge} 840 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l38 lab=slow_2}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l39 lab=sharp}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as M9} 840 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l41 lab=sharp}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l42 lab=slow_2}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -40 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {drives 20 mux and T-switch gates and 100 fF of wire, hvt since it is off through the hold} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l46 lab=sharp}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l47 lab=SAMPLE_D}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {min W, the pull-down is already the stronger side} 840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 30 0 1 {name=l49 lab=SAMPLE_D}
C {devices/lab_pin.sym} 780 60 0 0 {name=l50 lab=sharp}
C {devices/lab_pin.sym} 820 90 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 60 0 1 {name=l52 lab=VSS}
T {Strong reset, on from the rise of SAMPLE to the fall of CLK in the sample cycle} -60 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=M13 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {drain in the middle of two fingers halves its junction on the plate} 40 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 310 0 1 {name=l101 lab=TOP_P}
C {devices/lab_pin.sym} -20 340 0 0 {name=l102 lab=enable}
C {devices/lab_pin.sym} 20 370 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 20 340 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M14 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {as M13} 40 420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 410 0 1 {name=l105 lab=TOP_N}
C {devices/lab_pin.sym} -20 440 0 0 {name=l106 lab=enable}
C {devices/lab_pin.sym} 20 470 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l108 lab=VSS}
T {disarmed = !(sharp | CLK & armed): set when CLK falls with sample_d high, held through the next rise of CLK} 400 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 340 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 310 0 1 {name=l109 lab=disarm_p}
C {devices/lab_pin.sym} 380 340 0 0 {name=l110 lab=sharp}
C {devices/lab_pin.sym} 420 370 0 1 {name=l111 lab=disarmed}
C {devices/lab_pin.sym} 420 340 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 440 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 380 440 0 0 {name=l114 lab=CLK}
C {devices/lab_pin.sym} 420 470 0 1 {name=l115 lab=disarm_p}
C {devices/lab_pin.sym} 420 440 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 540 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 380 540 0 0 {name=l118 lab=armed}
C {devices/lab_pin.sym} 420 570 0 1 {name=l119 lab=disarm_p}
C {devices/lab_pin.sym} 420 540 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 340 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 310 0 1 {name=l121 lab=disarmed}
C {devices/lab_pin.sym} 780 340 0 0 {name=l122 lab=sharp}
C {devices/lab_pin.sym} 820 370 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 820 340 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 410 0 1 {name=l125 lab=disarmed}
C {devices/lab_pin.sym} 780 440 0 0 {name=l126 lab=CLK}
C {devices/lab_pin.sym} 820 470 0 1 {name=l127 lab=disarm_n}
C {devices/lab_pin.sym} 820 440 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 540 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 510 0 1 {name=l129 lab=disarm_n}
C {devices/lab_pin.sym} 780 540 0 0 {name=l130 lab=armed}
C {devices/lab_pin.sym} 820 570 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 820 540 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 640 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 380 640 0 0 {name=l134 lab=disarmed}
C {devices/lab_pin.sym} 420 670 0 1 {name=l135 lab=armed}
C {devices/lab_pin.sym} 420 640 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 1 {name=l137 lab=armed}
C {devices/lab_pin.sym} 780 640 0 0 {name=l138 lab=disarmed}
C {devices/lab_pin.sym} 820 670 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 820 640 0 1 {name=l140 lab=VSS}
T {enable = SAMPLE & armed} 1200 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 340 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1180 340 0 0 {name=l142 lab=SAMPLE}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l143 lab=enable_b}
C {devices/lab_pin.sym} 1220 340 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 440 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l146 lab=armed}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l147 lab=enable_b}
C {devices/lab_pin.sym} 1220 440 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 340 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l149 lab=enable_b}
C {devices/lab_pin.sym} 1580 340 0 0 {name=l150 lab=SAMPLE}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l151 lab=enable_n}
C {devices/lab_pin.sym} 1620 340 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l153 lab=enable_n}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l154 lab=armed}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 540 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {W 1 drives both strong gates, about 70 fF, and 12 fF of wire} 1240 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l158 lab=enable_b}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l159 lab=enable}
C {devices/lab_pin.sym} 1220 540 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 540 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l161 lab=enable}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l162 lab=enable_b}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1620 540 0 1 {name=l164 lab=VSS}
