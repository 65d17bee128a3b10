* a line that is no SPICE card
.subckt string T0 T1 T2 T3 T4 B
X0 T3 T2 B sky130_fd_pr__res_high_po_0p35 l=4.06
ERROR: extraction stopped
.ends string
