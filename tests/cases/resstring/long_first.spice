* the segment from T0 to T1 is 4.6 um long, 10.5% above the others at 300 Ohm/sq
.subckt string T0 T1 T2 T3 T4 B
X0 T3 T2 B sky130_fd_pr__res_high_po_0p35 l=4.06
X1 T1 T0 B sky130_fd_pr__res_high_po_0p35 l=4.6
X2 T3 T4 B sky130_fd_pr__res_high_po_0p35 l=4.06
X3 T1 T2 B sky130_fd_pr__res_high_po_0p35 l=4.06
X4 B B B sky130_fd_pr__res_high_po_0p35 l=4.06
X5 B B B sky130_fd_pr__res_high_po_0p35 l=4.06
.ends string
