* a call of a cell that the netlist does not hold
.subckt top A B C D
X1 A B missing_cell
XN1 A B C D sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
