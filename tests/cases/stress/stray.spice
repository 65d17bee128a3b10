* a device outside any subcircuit
XN1 A B C D sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.subckt top A B C D
XN2 A B C D sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
