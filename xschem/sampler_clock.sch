v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {HOLD comes one stage after TRACK, so that the hold sequence starts at once; the later stages carry MOS loads that keep their edges from overshooting the rails at ff_cold} -300 -480 0 0 0.3 0.3 {}
T {VREF lies one pfet threshold below VDD and gates the well switch MW2 of each half} -300 520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -390 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=TRACK}
C {devices/iopin.sym} -300 -330 0 0 {name=p4 lab=HOLD}
C {devices/iopin.sym} -300 -300 0 0 {name=p5 lab=PRE}
C {devices/iopin.sym} -300 -270 0 0 {name=p6 lab=XEN}
C {devices/iopin.sym} -300 -240 0 0 {name=p7 lab=BPG}
C {devices/iopin.sym} -300 -210 0 0 {name=p8 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MN1_d sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MN1_g sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MN1_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MN1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 20 -70 0 1 {name=l_MP1_d sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l_MP1_g sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l_MP1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l_MP1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_MN2_d sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_MN2_g sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MN2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_MN2_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP2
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
C {devices/lab_pin.sym} 220 -70 0 1 {name=l_MP2_d sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l_MP2_g sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l_MP2_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l_MP2_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN3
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_MN3_d sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_MN3_g sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MN3_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_MN3_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP3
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
C {devices/lab_pin.sym} 420 -70 0 1 {name=l_MP3_d sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l_MP3_g sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l_MP3_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l_MP3_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN4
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_MN4_d sig_type=std_logic lab=XEN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MN4_g sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_MN4_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MN4_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP4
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
C {devices/lab_pin.sym} 620 -70 0 1 {name=l_MP4_d sig_type=std_logic lab=XEN}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l_MP4_g sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l_MP4_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l_MP4_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN5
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_MN5_d sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_MN5_g sig_type=std_logic lab=XEN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_MN5_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_MN5_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MP5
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
C {devices/lab_pin.sym} 820 -70 0 1 {name=l_MP5_d sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l_MP5_g sig_type=std_logic lab=XEN}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l_MP5_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l_MP5_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l_MN6_d sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 980 0 0 0 {name=l_MN6_g sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l_MN6_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_MN6_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MP6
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
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l_MP6_d sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l_MP6_g sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l_MP6_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l_MP6_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN7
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_MN7_d sig_type=std_logic lab=BPG}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MN7_g sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_MN7_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_MN7_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MP7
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
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l_MP7_d sig_type=std_logic lab=BPG}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l_MP7_g sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l_MP7_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l_MP7_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MCN1
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l_MCN1_d sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_MCN1_g sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_MCN1_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l_MCN1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MCP1
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 220 330 0 1 {name=l_MCP1_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_MCP1_g sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_MCP1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_MCP1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MCN2
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l_MCN2_d sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 200 0 0 {name=l_MCN2_g sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 420 230 0 1 {name=l_MCN2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l_MCN2_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MCP2
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 420 330 0 1 {name=l_MCP2_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l_MCP2_g sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 420 270 0 1 {name=l_MCP2_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 300 0 1 {name=l_MCP2_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MCN3
L=1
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
C {devices/lab_pin.sym} 620 170 0 1 {name=l_MCN3_d sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l_MCN3_g sig_type=std_logic lab=XEN}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_MCN3_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l_MCN3_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MCP3
L=1
W=1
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
C {devices/lab_pin.sym} 620 330 0 1 {name=l_MCP3_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 300 0 0 {name=l_MCP3_g sig_type=std_logic lab=XEN}
C {devices/lab_pin.sym} 620 270 0 1 {name=l_MCP3_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 300 0 1 {name=l_MCP3_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MCN4
L=0.7
W=0.7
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
C {devices/lab_pin.sym} 820 170 0 1 {name=l_MCN4_d sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_MCN4_g sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_MCN4_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l_MCN4_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MCP4
L=0.7
W=0.7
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
C {devices/lab_pin.sym} 820 330 0 1 {name=l_MCP4_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l_MCP4_g sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 820 270 0 1 {name=l_MCP4_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 300 0 1 {name=l_MCP4_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MCN5
L=0.7
W=0.7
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
C {devices/lab_pin.sym} 1020 170 0 1 {name=l_MCN5_d sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 200 0 0 {name=l_MCN5_g sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l_MCN5_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l_MCN5_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MCP5
L=0.7
W=0.7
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
C {devices/lab_pin.sym} 1020 330 0 1 {name=l_MCP5_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 300 0 0 {name=l_MCP5_g sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l_MCP5_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l_MCP5_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MREF
L=0.15
W=8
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l_MREF_d sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_MREF_g sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_MREF_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_MREF_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MRS
L=18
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
C {devices/lab_pin.sym} 220 570 0 1 {name=l_MRS_d sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 180 600 0 0 {name=l_MRS_g sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 630 0 1 {name=l_MRS_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l_MRS_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CREF model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l_cref_t sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 400 630 0 1 {name=l_cref_b sig_type=std_logic lab=VDD}
