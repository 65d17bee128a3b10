* two nets of two 2 x 2 um units each, with two dummies and some wiring
.subckt pair A B VSS
X0 A VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 B VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 B VSS sky130_fd_pr__cap_mim_m3_1
+ l=2 w=2
X4 A VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 A B 1.5e-15
Cw1 A VSS 3.25f
Cw2 B VSS 2.75e-15
Cw3 A untied_substrate 0.5e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pair
