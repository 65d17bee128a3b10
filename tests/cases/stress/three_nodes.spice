* a kit nfet with its body left out
.subckt top A B C
XN1 A B C sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
