v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {half-size dummies: MD on the drain side, MS on the source side} -200 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -180 -160 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -180 -130 0 0 {name=p2 lab=S}
C {devices/iopin.sym} -180 -100 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -180 -70 0 0 {name=p4 lab=GD}
C {devices/iopin.sym} -180 -40 0 0 {name=p5 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 180 30 0 1 {name=l6 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 140 0 0 0 {name=l7 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MS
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
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 340 30 0 1 {name=l10 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 300 0 0 0 {name=l11 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=B}
