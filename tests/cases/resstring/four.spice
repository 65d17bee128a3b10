* four 0p35 segments of l=4.06 from T0 to T4, two dummies on B, and wiring
.subckt string T0 T1 T2 T3 T4 B
X0 T3 T2 B sky130_fd_pr__res_high_po_0p35 l=4.06
X1 T1 T0 B sky130_fd_pr__res_high_po_0p35 l=4.06
X2 T3 T4 B sky130_fd_pr__res_high_po_0p35
+ l=4.06
X3 T1 T2 B sky130_fd_pr__res_high_po_0p35 l=4.06
X4 B B B sky130_fd_pr__res_high_po_0p35 l=4.06
X5 B B B sky130_fd_pr__res_high_po_0p35 l=4.06
Cw0 B T0 5.1233e-16
Cw1 B T1 0.75f
Cw2 T0 T2 3.1739e-16
.ends string
