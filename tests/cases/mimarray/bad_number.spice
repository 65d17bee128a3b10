* a wiring capacitance that is not a number
.subckt pair A B VSS
X0 A VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 B VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 A VSS 1.2.3f
.ends pair
