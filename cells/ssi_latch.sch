v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {SSI D-latch, transparent while EN is high} -420 -960 0 0 0.4 0.4 {}
T {EN is itself an SSI output, so it drives gates only. The SB gate is a NOR
with the inverted enable in place of an SSI with EN as its soft supply.} -420 -910 0 0 0.25 0.25 {}
T {PMOS are hvt, as in the kit logic. Plain pfet_01v8 leaks 2 nA at ff_hot} -420 -860 0 0 0.2 0.2 {}
T {R = NAND(EN, D)} -20 -820 0 0 0.3 0.3 {}
T {enable inverter} 480 -820 0 0 0.3 0.3 {}
T {SB = EN & !D} 780 -820 0 0 0.3 0.3 {}
T {latch NOR, QI = !(QBI | SB)} 1280 -820 0 0 0.3 0.3 {}
T {latch SSI, QBI = !QI & R} 1780 -820 0 0 0.3 0.3 {}
T {QB comes from the SSI's own inverter of QI} 1780 -790 0 0 0.2 0.2 {}
T {output inverter} 2380 -820 0 0 0.3 0.3 {}
T {min W, logic only} -40 -660 0 0 0.2 0.2 {}
T {min W, logic only} 160 -660 0 0 0.2 0.2 {}
T {min W, logic only} -40 -460 0 0 0.2 0.2 {}
T {min W, logic only} -40 -260 0 0 0.2 0.2 {}
T {min W, logic only} 460 -660 0 0 0.2 0.2 {}
T {min W, logic only} 460 -460 0 0 0.2 0.2 {}
T {min W, logic only} 760 -660 0 0 0.2 0.2 {}
T {min W, logic only} 760 -460 0 0 0.2 0.2 {}
T {min W, logic only} 760 -260 0 0 0.2 0.2 {}
T {min W, logic only} 960 -260 0 0 0.2 0.2 {}
T {min W, static latch node} 1260 -660 0 0 0.2 0.2 {}
T {min W, static latch node} 1260 -460 0 0 0.2 0.2 {}
T {min W, static latch node} 1260 -260 0 0 0.2 0.2 {}
T {min W, static latch node} 1460 -260 0 0 0.2 0.2 {}
T {min W, drives QB (10 fF)} 1760 -660 0 0 0.2 0.2 {}
T {min W, drives QB (10 fF)} 1760 -460 0 0 0.2 0.2 {}
T {min W, R is a static soft supply} 2060 -660 0 0 0.2 0.2 {}
T {min W, R is a static soft supply} 2060 -460 0 0 0.2 0.2 {}
T {min W, static latch node} 2060 -260 0 0 0.2 0.2 {}
T {min W, drives Q (10 fF)} 2360 -660 0 0 0.2 0.2 {}
T {min W, drives Q (10 fF)} 2360 -460 0 0 0.2 0.2 {}
C {devices/ipin.sym} -380 -760 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -380 -720 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -360 -680 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -360 -640 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -380 -580 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -380 -540 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -700 0 0 {name=MP1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -700 0 0 {name=MP2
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l7 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 20 -530 0 1 {name=l9 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l10 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l11 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN2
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l13 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l14 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -700 0 0 {name=MP3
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l19 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 520 -700 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=MN3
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
C {devices/lab_pin.sym} 520 -530 0 1 {name=l21 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l22 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -700 0 0 {name=MP4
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l26 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l27 sig_type=std_logic lab=P4}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -500 0 0 {name=MP5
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l29 sig_type=std_logic lab=P4}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l30 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l31 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MN4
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
C {devices/lab_pin.sym} 820 -330 0 1 {name=l33 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l34 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MN5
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
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l37 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l38 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -700 0 0 {name=MP6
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l42 sig_type=std_logic lab=QBI}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l43 sig_type=std_logic lab=P6}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -500 0 0 {name=MP7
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l45 sig_type=std_logic lab=P6}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l46 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l47 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l49 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l50 sig_type=std_logic lab=QBI}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MN7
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
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l53 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l54 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -700 0 0 {name=MP8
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l58 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l59 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MN8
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
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l61 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l62 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=MN9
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
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l65 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l66 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l67 sig_type=std_logic lab=QBI}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -500 0 0 {name=MP9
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l69 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l70 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l71 sig_type=std_logic lab=QBI}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=MN10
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
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l73 sig_type=std_logic lab=QBI}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l74 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 -700 0 0 {name=MP10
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l78 sig_type=std_logic lab=QBI}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l79 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2420 -700 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -500 0 0 {name=MN11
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
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l81 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l82 sig_type=std_logic lab=QBI}
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -500 0 1 {name=l84 sig_type=std_logic lab=VSS}
