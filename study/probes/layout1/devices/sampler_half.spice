.subckt sampler_half VDD VSS IN INX OUT TRACK HOLD XEN BPG VREF
X0 bp HOLD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X1 nw g VDD nw sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X2 bp g IN bp sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X3 IN HOLD IN bp sky130_fd_pr__nfet_01v8 ad=0.1827 pd=1.84 as=0.8526 ps=8.2 w=0.63 l=0.15
X4 VDD g t nw sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X5 t VREF nw nw sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 nx TRACK bp bp sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X7 VSS BPG bp VSS sky130_fd_pr__nfet_01v8 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 w=1.68 l=0.15
X8 x VDD n bp sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X9 nw bp sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X10 x g t nw sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X11 n XEN nx bp sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X12 pm TRACK VDD VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X13 VDD XEN x nw sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X14 INX VSS INX VSS sky130_fd_pr__nfet_01v8 ad=0.1827 pd=1.84 as=0.7308 ps=6.78 w=0.63 l=0.15
X15 t x g nw sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X16 INX VSS OUT VSS sky130_fd_pr__nfet_01v8 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 w=1.26 l=0.15
X17 OUT HOLD OUT bp sky130_fd_pr__nfet_01v8 ad=0.1827 pd=1.84 as=1.4616 ps=13.56 w=0.63 l=0.15
X18 m TRACK pm VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X19 t bp sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5
X20 g VDD m bp sky130_fd_pr__nfet_01v8 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 w=1.26 l=0.15
X21 m HOLD bp bp sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X22 OUT VSS OUT VSS sky130_fd_pr__nfet_01v8 ad=0.1827 pd=1.84 as=0 ps=0 w=0.63 l=0.15
X23 OUT g IN bp sky130_fd_pr__nfet_01v8 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 w=1.26 l=0.15
.ends
