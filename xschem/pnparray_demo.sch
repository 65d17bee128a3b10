v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Q1 is the centre device, Q8 the eight around it; the substrate is the collector} -200 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -180 -160 0 0 {name=p1 lab=E1}
C {devices/iopin.sym} -180 -130 0 0 {name=p2 lab=E8}
C {devices/iopin.sym} -180 -100 0 0 {name=p3 lab=B}
C {devices/iopin.sym} -180 -70 0 0 {name=p4 lab=C}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=C}
C {sky130_fd_pr/pnp_05v5.sym} 160 0 0 0 {name=Q8
model=pnp_05v5_W0p68L0p68
m=8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l4 sig_type=std_logic lab=E8}
C {devices/lab_pin.sym} 140 0 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 30 0 1 {name=l6 sig_type=std_logic lab=C}
