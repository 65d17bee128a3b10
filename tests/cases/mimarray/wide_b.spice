* net B's units are 2.225 um wide, 10.5% above the 2 x 2 um hand value
.subckt pair A B VSS
X0 A VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 B VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2.225
X2 B VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2.225
X3 A VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 A VSS 2f
Cw1 B VSS 2f
.ends pair
