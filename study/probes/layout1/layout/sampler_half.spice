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
Cw0 BPG HOLD 4.596e-17
Cw1 BPG TRACK 6.912e-17
Cw2 BPG VDD 1.105e-17
Cw3 BPG VSS 2.3824e-16
Cw4 BPG bp 3.641e-17
Cw5 BPG nw 1.54e-18
Cw6 HOLD IN 4.7493e-16
Cw7 HOLD OUT 4.8529e-16
Cw8 HOLD TRACK 2.19961e-15
Cw9 HOLD VDD 4.7821e-16
Cw10 HOLD VSS 7.731e-16
Cw11 HOLD XEN 1.51136e-15
Cw12 HOLD bp 2.99839e-15
Cw13 HOLD g 1.12014e-15
Cw14 HOLD m 4.783e-17
Cw15 HOLD n 8.8e-18
Cw16 HOLD nw 5.49e-18
Cw17 HOLD nx 3.353e-17
Cw18 HOLD t 1.46e-18
Cw19 HOLD x 4.439e-17
Cw20 IN OUT 2.6441e-16
Cw21 IN VDD 5.097e-17
Cw22 IN VSS 1.3587e-16
Cw23 IN bp 6.7737e-16
Cw24 IN g 5.6744e-16
Cw25 INX OUT 2.6441e-16
Cw26 INX VSS 1.28226e-15
Cw27 INX m 2.215e-17
Cw28 OUT VDD 2.4095e-16
Cw29 OUT VSS 2.26919e-15
Cw30 OUT bp 6.0755e-16
Cw31 OUT g 4.5504e-16
Cw32 OUT m 1.059e-16
Cw33 OUT x 2.228e-17
Cw34 TRACK VDD 4.2841e-16
Cw35 TRACK VSS 1.20878e-15
Cw36 TRACK XEN 3.2981e-16
Cw37 TRACK bp 4.4262e-16
Cw38 TRACK g 1.85425e-15
Cw39 TRACK m 4.681e-17
Cw40 TRACK n 1.01e-18
Cw41 TRACK nw 4.128e-17
Cw42 TRACK nx 2.356e-17
Cw43 TRACK pm 4.747e-17
Cw44 TRACK t 1.74e-18
Cw45 TRACK x 6.399e-17
Cw46 VDD VSS 2.72275e-14
Cw47 VDD XEN 2.33248e-15
Cw48 VDD bp 2.02765e-14
Cw49 VDD g 7.5382e-16
Cw50 VDD m 6.9431e-16
Cw51 VDD n 2.245e-17
Cw52 VDD nw 1.45392e-15
Cw53 VDD pm 1.865e-16
Cw54 VDD t 1.12261e-15
Cw55 VDD x 6.1443e-16
Cw56 VREF VSS 2.127e-17
Cw57 VREF XEN 6.536e-17
Cw58 VREF g 1.192e-16
Cw59 VREF nw 3.965e-16
Cw60 VREF t 2.945e-17
Cw61 VREF x 9.468e-17
Cw62 VSS XEN 4.0501e-16
Cw63 VSS bp 5.35895e-15
Cw64 VSS g 8.234e-16
Cw65 VSS m 1.33419e-15
Cw66 VSS nw 1.54513e-14
Cw67 VSS pm 1.544e-16
Cw68 VSS t 1.25294e-15
Cw69 VSS x 9.2747e-16
Cw70 XEN bp 4.8467e-16
Cw71 XEN g 1.38061e-15
Cw72 XEN m 1.32e-18
Cw73 XEN n 2.297e-17
Cw74 XEN nw 5.3678e-16
Cw75 XEN nx 2.249e-17
Cw76 XEN t 1.3409e-16
Cw77 XEN x 1.07868e-15
Cw78 bp g 3.1871e-15
Cw79 bp m 1.03677e-15
Cw80 bp n 2.3742e-16
Cw81 bp nw 2.16213e-15
Cw82 bp nx 4.2175e-16
Cw83 bp pm 1.5e-18
Cw84 bp t 3.83774e-15
Cw85 bp x 8.9742e-16
Cw86 g m 4.4879e-16
Cw87 g n 1.978e-17
Cw88 g nw 1.68579e-15
Cw89 g nx 2.011e-17
Cw90 g t 7.3533e-16
Cw91 g x 3.83906e-15
Cw92 m pm 1.9421e-16
Cw93 m x 1.08032e-15
Cw94 n nx 1.8391e-16
Cw95 n x 1.8573e-16
Cw96 nw t 2.42293e-15
Cw97 nw x 2.23288e-15
Cw98 t x 3.5589e-16
.ends sampler_half
