* a file cut off before .ends
.subckt pair A B VSS
X0 A VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 B VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
