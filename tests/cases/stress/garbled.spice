* a line that is no card
.subckt top A B C D
XN1 A B C D sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
42 A B
.ends
