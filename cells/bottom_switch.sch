v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate switch slice: the vref and ground switches of ssi_mux4, driven by its enables} -420 -960 0 0 0.4 0.4 {}
T {One slice drives 8 units. Groups of 16 units and more repeat it, so every group's
switches hold its bottom plates with the same time constant, about 0.14 ns at tt.} -420 -910 0 0 0.25 0.25 {}
T {vref gate} 2080 -820 0 0 0.3 0.3 {}
T {ground switch} 2380 -720 0 0 0.3 0.3 {}
T {W 1, helps while Y is low} 2060 -660 0 0 0.2 0.2 {}
T {W 10, 0.89 k at 1.2 V (tt), which
matches the ground switch's 0.81 k} 2060 -460 0 0 0.2 0.2 {}
T {W 1, 0.81 k (tt)} 2360 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -380 -760 0 0 {name=p1 lab=REF_ON}
C {devices/ipin.sym} -380 -720 0 0 {name=p2 lab=REF_OFF}
C {devices/ipin.sym} -380 -680 0 0 {name=p3 lab=GROUND_ON}
C {devices/iopin.sym} -380 -640 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -380 -600 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -380 -560 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -380 -520 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=MP1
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
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -600 0 0 {name=MN2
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
