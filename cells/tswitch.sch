v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {T-switch, IN to OUT while ON is high} -420 -960 0 0 0.4 0.4 {}
T {ON inverter} -20 -820 0 0 0.3 0.3 {}
T {input gate} 380 -820 0 0 0.3 0.3 {}
T {output gate} 780 -820 0 0 0.3 0.3 {}
T {middle node to ground when off} 580 -400 0 0 0.3 0.3 {}
T {min W, logic only} -40 -660 0 0 0.2 0.2 {}
T {min W, logic only} -40 -460 0 0 0.2 0.2 {}
T {lvt, W 6: both gates in series peak near
2.9 k at 0.85 V at ss_cold, under the 3.5 k row} 360 -660 0 0 0.2 0.2 {}
T {lvt at its min L 0.35, W 15: conducts
near 0.8 V, where the NMOS is off} 360 -460 0 0 0.2 0.2 {}
T {lvt, W 6, as the input gate} 760 -660 0 0 0.2 0.2 {}
T {lvt, W 15, as the input gate} 760 -460 0 0 0.2 0.2 {}
T {min W, carries only leakage} 560 -260 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -760 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -380 -720 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -380 -680 0 0 {name=p3 lab=ON}
C {devices/iopin.sym} -380 -620 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -380 -580 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MP1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l5 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -700 0 0 {name=MN2
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l10 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l11 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=MP2
L=0.35
W=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l13 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l14 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l15 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -700 0 0 {name=MN3
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l17 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l18 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l19 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -500 0 0 {name=MP3
L=0.35
W=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l21 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l22 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l23 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l25 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l26 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l28 sig_type=std_logic lab=VSS}
