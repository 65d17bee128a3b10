v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {four 4.06 um segments in series, a dummy at each end with both ends on B} -200 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -180 -160 0 0 {name=p1 lab=T0}
C {devices/iopin.sym} -180 -130 0 0 {name=p2 lab=T1}
C {devices/iopin.sym} -180 -100 0 0 {name=p3 lab=T2}
C {devices/iopin.sym} -180 -70 0 0 {name=p4 lab=T3}
C {devices/iopin.sym} -180 -40 0 0 {name=p5 lab=T4}
C {devices/iopin.sym} -180 -10 0 0 {name=p6 lab=B}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RD1
L=4.06
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_high_po_0p35.sym} 140 0 0 0 {name=R1
L=4.06
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l4 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 140 30 0 1 {name=l5 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 120 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 0 0 0 {name=R2
L=4.06
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 280 30 0 1 {name=l8 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 260 0 0 0 {name=l9 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 0 0 0 {name=R3
L=4.06
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 400 0 0 0 {name=l12 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 0 0 0 {name=R4
L=4.06
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l13 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 560 30 0 1 {name=l14 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 540 0 0 0 {name=l15 sig_type=std_logic lab=B}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 0 0 0 {name=RD2
L=4.06
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l16 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 700 30 0 1 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=B}
