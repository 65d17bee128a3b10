v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nfet in the p ring on VSS, pfet in the n ring on VDD} -200 -280 0 0 0.3 0.3 {}
C {devices/iopin.sym} -180 -220 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -180 -190 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -180 -160 0 0 {name=p3 lab=DN}
C {devices/iopin.sym} -180 -130 0 0 {name=p4 lab=GN}
C {devices/iopin.sym} -180 -100 0 0 {name=p5 lab=SN}
C {devices/iopin.sym} -180 -70 0 0 {name=p6 lab=DP}
C {devices/iopin.sym} -180 -40 0 0 {name=p7 lab=GP}
C {devices/iopin.sym} -180 -10 0 0 {name=p8 lab=SP}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MP
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 180 30 0 1 {name=l6 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 140 0 0 0 {name=l7 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
