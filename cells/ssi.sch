v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Soft-supply inverter, Y = !A & B} -420 -540 0 0 0.4 0.4 {}
T {PMOS are hvt, as in the kit logic. Plain pfet_01v8 leaks 2 nA at ff_hot} -420 -470 0 0 0.2 0.2 {}
T {B must be a rail, the sample bus or a static CMOS output} -420 -500 0 0 0.25 0.25 {}
T {A inverter, shares VSS with MN3} -40 -440 0 0 0.25 0.25 {}
T {min W, logic only} 60 -320 0 0 0.2 0.2 {}
T {min W, logic only} 60 -120 0 0 0.2 0.2 {}
T {transmission gate B to Y, on while A is low} 260 -440 0 0 0.25 0.25 {}
T {min W, drives gates only} 360 -320 0 0 0.2 0.2 {}
T {min W, drives gates only} 360 -120 0 0 0.2 0.2 {}
T {min W, output to VSS while A is high} 620 -220 0 0 0.2 0.2 {}
C {devices/ipin.sym} -380 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -380 -360 0 0 {name=p2 lab=B}
C {devices/opin.sym} -360 -320 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -380 -260 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -380 -220 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -360 0 0 {name=MP1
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
C {devices/lab_pin.sym} 20 -390 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 -190 0 1 {name=l5 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -360 0 0 {name=MN2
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
C {devices/lab_pin.sym} 320 -390 0 1 {name=l9 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l10 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l11 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -160 0 0 {name=MP2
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
C {devices/lab_pin.sym} 320 -190 0 1 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l15 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=MN3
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
C {devices/lab_pin.sym} 620 -290 0 1 {name=l17 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l20 sig_type=std_logic lab=VSS}
