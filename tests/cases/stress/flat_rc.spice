* a flat cell in the form that extraction with resistance writes
.subckt flat D S G GD B
X0 D__1 GD D__1 B sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.4872 ps=5.1 w=0.42 l=0.15
X2 S G D__2 B sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
R0 D D__1 12.5
R1 D D__2 8.0
Cw0 B D 4.0151e-16
.ends flat
