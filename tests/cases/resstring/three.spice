* three segments, so no tap T4
.subckt string T0 T1 T2 T3 B
X0 T3 T2 B sky130_fd_pr__res_high_po_0p35 l=4.06
X1 T1 T0 B sky130_fd_pr__res_high_po_0p35 l=4.06
X3 T1 T2 B sky130_fd_pr__res_high_po_0p35 l=4.06
.ends string
