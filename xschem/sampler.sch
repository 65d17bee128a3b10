v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {one phase chain and well reference feed both halves; OUTP and OUTN share one hold array in common centroid} -320 -440 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -350 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -300 -290 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -300 -260 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -300 -230 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -300 -200 0 0 {name=p7 lab=TRACK}
C {sampler_clock.sym} 0 0 0 0 {name=xclk}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 180 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l3 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l4 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l5 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 120 40 0 1 {name=l6 sig_type=std_logic lab=XEN}
C {devices/lab_pin.sym} 120 80 0 1 {name=l7 sig_type=std_logic lab=BPG}
C {devices/lab_pin.sym} 120 120 0 1 {name=l8 sig_type=std_logic lab=VREF}
C {sampler_half.sym} 500 -200 0 0 {name=xhp}
C {sampler_half.sym} 500 300 0 0 {name=xhn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=CHP model=cap_mim_m3_1 W=2.17 L=2.17 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CHN model=cap_mim_m3_1 W=2.17 L=2.17 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l31 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 800 330 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 80 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l102 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l103 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l104 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l105 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l106 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l108 sig_type=std_logic lab=XEN}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l109 sig_type=std_logic lab=BPG}
C {devices/lab_pin.sym} 380 20 0 0 {name=l110 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 500 180 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 580 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 240 0 1 {name=l113 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 380 240 0 0 {name=l114 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 380 280 0 0 {name=l115 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 380 320 0 0 {name=l116 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 380 360 0 0 {name=l117 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 380 440 0 0 {name=l119 sig_type=std_logic lab=XEN}
C {devices/lab_pin.sym} 380 480 0 0 {name=l120 sig_type=std_logic lab=BPG}
C {devices/lab_pin.sym} 380 520 0 0 {name=l121 sig_type=std_logic lab=VREF}
