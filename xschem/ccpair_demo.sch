v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {four fingers each for A and B in common centroid, and the four dummy fingers at the row ends as MD} -200 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -180 -160 0 0 {name=p1 lab=DA}
C {devices/iopin.sym} -180 -130 0 0 {name=p2 lab=DB}
C {devices/iopin.sym} -180 -100 0 0 {name=p3 lab=GA}
C {devices/iopin.sym} -180 -70 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} -180 -40 0 0 {name=p5 lab=S}
C {devices/iopin.sym} -180 -10 0 0 {name=p6 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA
L=0.5
W=4.0
nf=4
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MB
L=0.5
W=4.0
nf=4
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
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 180 30 0 1 {name=l6 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 140 0 0 0 {name=l7 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MD
L=0.5
W=4.0
nf=4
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
C {devices/lab_pin.sym} 300 0 0 0 {name=l11 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=B}
