v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {8 units a side in common centroid, 20 dummy units in the ring} -160 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -120 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -140 -80 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} -140 -40 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.1 L=2.1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -30 0 0 {name=p4 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 60 30 0 0 {name=p5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.1 L=2.1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p6 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 200 30 0 0 {name=p7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=C3 model=cap_mim_m3_1 W=2.1 L=2.1 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=p8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 30 0 0 {name=p9 sig_type=std_logic lab=VSS}
