v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {switch, half-size dummies and the always-off copy from the opposite input} 0 -160 0 0 0.3 0.3 {}
T {bootstrap: BP is the bottom plate and the isolated p-well, NW the switched n-well of every pfet on T; CW carries NW on BP as CB carries T} 0 140 0 0 0.3 0.3 {}
T {X is pulled to BP only while TRACK and XEN are both high, and lifted to VDD by MXP once XEN falls in hold; MW1 holds NW at VDD while G is low} 0 300 0 0 0.3 0.3 {}
T {BP grounding and the G pull-down both start from HOLD; MGPA and MGPB precharge G from VDD while TRACK is high} 0 440 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -140 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -110 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -80 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -300 -50 0 0 {name=p4 lab=INX}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -300 10 0 0 {name=p6 lab=TRACK}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=HOLD}
C {devices/iopin.sym} -300 100 0 0 {name=p9 lab=XEN}
C {devices/iopin.sym} -300 130 0 0 {name=p10 lab=BPG}
C {devices/iopin.sym} -300 160 0 0 {name=p11 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MS
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 -110 0 1 {name=l_MS_d sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l_MS_g sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l_MS_s sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l_MS_b sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MDI
L=0.15
W=0.63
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
C {devices/lab_pin.sym} 220 -110 0 1 {name=l_MDI_d sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l_MDI_g sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l_MDI_s sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l_MDI_b sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=MDO
L=0.15
W=0.63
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
C {devices/lab_pin.sym} 420 -110 0 1 {name=l_MDO_d sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l_MDO_g sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l_MDO_s sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l_MDO_b sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=MC
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 620 -110 0 1 {name=l_MC_d sig_type=std_logic lab=INX}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l_MC_g sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l_MC_s sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l_MC_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MCI
L=0.15
W=0.63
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
C {devices/lab_pin.sym} 820 -110 0 1 {name=l_MCI_d sig_type=std_logic lab=INX}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l_MCI_g sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l_MCI_s sig_type=std_logic lab=INX}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l_MCI_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=MCO
L=0.15
W=0.63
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
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l_MCO_d sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l_MCO_g sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l_MCO_s sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l_MCO_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=CB model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 1 {name=l_CB_t sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 0 250 0 1 {name=l_CB_b sig_type=std_logic lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 220 0 0 {name=CW model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l_CW_t sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 1400 250 0 1 {name=l_CW_b sig_type=std_logic lab=BP}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MPC
L=0.5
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
C {devices/lab_pin.sym} 220 250 0 1 {name=l_MPC_d sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 180 220 0 0 {name=l_MPC_g sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 220 190 0 1 {name=l_MPC_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 220 0 1 {name=l_MPC_b sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=MW1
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
C {devices/lab_pin.sym} 420 250 0 1 {name=l_MW1_d sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 380 220 0 0 {name=l_MW1_g sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 420 190 0 1 {name=l_MW1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 220 0 1 {name=l_MW1_b sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=MW2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 250 0 1 {name=l_MW2_d sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 580 220 0 0 {name=l_MW2_g sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 620 190 0 1 {name=l_MW2_s sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 620 220 0 1 {name=l_MW2_b sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 800 220 0 0 {name=MPT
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
C {devices/lab_pin.sym} 820 250 0 1 {name=l_MPT_d sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 780 220 0 0 {name=l_MPT_g sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 190 0 1 {name=l_MPT_s sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 820 220 0 1 {name=l_MPT_b sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=MX1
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
C {devices/lab_pin.sym} 1020 250 0 1 {name=l_MX1_d sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 980 220 0 0 {name=l_MX1_g sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l_MX1_s sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l_MX1_b sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=MXP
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
C {devices/lab_pin.sym} 1220 250 0 1 {name=l_MXP_d sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l_MXP_g sig_type=std_logic lab=XEN}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l_MXP_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l_MXP_b sig_type=std_logic lab=NW}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MXC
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
C {devices/lab_pin.sym} 20 330 0 1 {name=l_MXC_d sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 360 0 0 {name=l_MXC_g sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 390 0 1 {name=l_MXC_s sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 20 360 0 1 {name=l_MXC_b sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MXE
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
C {devices/lab_pin.sym} 220 330 0 1 {name=l_MXE_d sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 180 360 0 0 {name=l_MXE_g sig_type=std_logic lab=XEN}
C {devices/lab_pin.sym} 220 390 0 1 {name=l_MXE_s sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 220 360 0 1 {name=l_MXE_b sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MXT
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
C {devices/lab_pin.sym} 420 330 0 1 {name=l_MXT_d sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 380 360 0 0 {name=l_MXT_g sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 420 390 0 1 {name=l_MXT_s sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 420 360 0 1 {name=l_MXT_b sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=MBI
L=0.5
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
C {devices/lab_pin.sym} 620 330 0 1 {name=l_MBI_d sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 580 360 0 0 {name=l_MBI_g sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 620 390 0 1 {name=l_MBI_s sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 620 360 0 1 {name=l_MBI_b sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MBH
L=0.15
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l_MBH_d sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -20 520 0 0 {name=l_MBH_g sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 20 550 0 1 {name=l_MBH_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l_MBH_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MBG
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 490 0 1 {name=l_MBG_d sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 180 520 0 0 {name=l_MBG_g sig_type=std_logic lab=BPG}
C {devices/lab_pin.sym} 220 550 0 1 {name=l_MBG_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 520 0 1 {name=l_MBG_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MGC
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 420 490 0 1 {name=l_MGC_d sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 380 520 0 0 {name=l_MGC_g sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 550 0 1 {name=l_MGC_s sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 420 520 0 1 {name=l_MGC_b sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MGT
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
C {devices/lab_pin.sym} 620 490 0 1 {name=l_MGT_d sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 580 520 0 0 {name=l_MGT_g sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 620 550 0 1 {name=l_MGT_s sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 620 520 0 1 {name=l_MGT_b sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MGPA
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
C {devices/lab_pin.sym} 820 490 0 1 {name=l_MGPA_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 520 0 0 {name=l_MGPA_g sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 820 550 0 1 {name=l_MGPA_s sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 820 520 0 1 {name=l_MGPA_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=MGPB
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
C {devices/lab_pin.sym} 1020 490 0 1 {name=l_MGPB_d sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 980 520 0 0 {name=l_MGPB_g sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l_MGPB_s sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l_MGPB_b sig_type=std_logic lab=VSS}
