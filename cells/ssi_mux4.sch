v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {SSI mux, bottom-plate driver: A = 1 bus, A = 0 and B = 0 vref, A = 0 and B = 1 ground} -420 -960 0 0 0.4 0.4 {}
T {B is an SSI output, so A and B drive gates only, and each SSI here takes its soft supply
from a static gate in this cell (BB, GROUND_SUPPLY). GROUND_SUPPLY = !(REF_ON | BB) rises only
after REF_ON has fallen, so vref lets go of Y before ground takes it, and it stays low when
sampling ends, because B is low then. The cell drives its whole group,
up to 128 units (2.6 pF), with about 2 ns.} -420 -910 0 0 0.25 0.25 {}
T {A inverter} -20 -820 0 0 0.3 0.3 {}
T {B inverter} 280 -820 0 0 0.3 0.3 {}
T {vref enable SSI, REF_ON = !A & BB} 580 -820 0 0 0.3 0.3 {}
T {vref enable inverter} 1080 -820 0 0 0.3 0.3 {}
T {ground enable SSI, GROUND_ON = !A & GROUND_SUPPLY} 1380 -820 0 0 0.3 0.3 {}
T {bus gate} 1780 -820 0 0 0.3 0.3 {}
T {vref gate} 2080 -820 0 0 0.3 0.3 {}
T {ground switch} 2380 -720 0 0 0.3 0.3 {}
T {min W, logic only} -40 -660 0 0 0.2 0.2 {}
T {min W, logic only} -40 -460 0 0 0.2 0.2 {}
T {min W, logic only} 260 -660 0 0 0.2 0.2 {}
T {min W, logic only} 260 -460 0 0 0.2 0.2 {}
T {min W, drives gates only} 560 -660 0 0 0.2 0.2 {}
T {min W, drives gates only} 560 -460 0 0 0.2 0.2 {}
T {min W, logic only} 560 -260 0 0 0.2 0.2 {}
T {min W, logic only} 1060 -660 0 0 0.2 0.2 {}
T {min W, logic only} 1060 -460 0 0 0.2 0.2 {}
T {min W, drives one gate} 1360 -660 0 0 0.2 0.2 {}
T {min W, drives one gate} 1360 -460 0 0 0.2 0.2 {}
T {min W, logic only} 1360 -260 0 0 0.2 0.2 {}
T {lvt, W 1: the bus passes 0 to 1.2 V,
13 k worst at ss_cold} 1760 -660 0 0 0.2 0.2 {}
T {lvt at its min L 0.35, W 2: covers
the gap near 0.8 V where the NMOS is off} 1760 -460 0 0 0.2 0.2 {}
T {W 1, helps while Y is low} 2060 -660 0 0 0.2 0.2 {}
T {W 10, matched to the ground switch so that
the comparator's kick stays common mode. Its
n-well is on VREF, since a well on VDD raises
its threshold with the supply and left it 4.7
times the ground switch at ss, -20 C, 1.98 V} 2060 -460 0 0 0.2 0.2 {}
T {W 1, 0.81 k (tt), 0.9 k at ss_cold} 2360 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -380 -760 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -380 -720 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -380 -680 0 0 {name=p3 lab=BUS}
C {devices/iopin.sym} -380 -640 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -380 -600 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -380 -540 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -380 -500 0 0 {name=p7 lab=VSS}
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
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=AB}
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
C {devices/lab_pin.sym} 20 -530 0 1 {name=l5 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MP2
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
C {devices/lab_pin.sym} 320 -730 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l10 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l11 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MN2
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l13 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MN3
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
C {devices/lab_pin.sym} 620 -730 0 1 {name=l17 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l18 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l19 sig_type=std_logic lab=REF_ON}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MP3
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
C {devices/lab_pin.sym} 620 -530 0 1 {name=l21 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l22 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l23 sig_type=std_logic lab=REF_ON}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l24 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 620 -330 0 1 {name=l25 sig_type=std_logic lab=REF_ON}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l26 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -700 0 0 {name=MP4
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
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l30 sig_type=std_logic lab=REF_ON}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l31 sig_type=std_logic lab=REF_OFF}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=MN5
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
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l33 sig_type=std_logic lab=REF_OFF}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l34 sig_type=std_logic lab=REF_ON}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -700 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l37 sig_type=std_logic lab=GROUND_SUPPLY}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l38 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l39 sig_type=std_logic lab=GROUND_ON}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=MP5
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
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l41 sig_type=std_logic lab=GROUND_SUPPLY}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l42 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l43 sig_type=std_logic lab=GROUND_ON}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MN7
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
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l45 sig_type=std_logic lab=GROUND_ON}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l46 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -700 0 0 {name=MN8
L=0.15
W=1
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
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l49 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l50 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l51 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -500 0 0 {name=MP6
L=0.35
W=2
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
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l53 sig_type=std_logic lab=BUS}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l54 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l55 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=MN9
L=0.15
W=1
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
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l57 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l58 sig_type=std_logic lab=REF_ON}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l59 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=MP7
L=0.15
W=10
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
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l61 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l62 sig_type=std_logic lab=REF_OFF}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l63 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l64 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -600 0 0 {name=MN10
L=0.15
W=1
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
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l65 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l66 sig_type=std_logic lab=GROUND_ON}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MP8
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
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l102 sig_type=std_logic lab=REF_ON}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l103 sig_type=std_logic lab=NOR_MID}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MP9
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
C {devices/lab_pin.sym} 1420 70 0 1 {name=l105 sig_type=std_logic lab=NOR_MID}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l106 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l107 sig_type=std_logic lab=GROUND_SUPPLY}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MN11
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
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l109 sig_type=std_logic lab=GROUND_SUPPLY}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l110 sig_type=std_logic lab=REF_ON}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MN12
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
C {devices/lab_pin.sym} 1620 70 0 1 {name=l113 sig_type=std_logic lab=GROUND_SUPPLY}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l114 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {ground enable supply, NOR of REF_ON and BB} 1380 -200 0 0 0.3 0.3 {}
T {min W, drives one SSI} 1360 180 0 0 0.2 0.2 {}
