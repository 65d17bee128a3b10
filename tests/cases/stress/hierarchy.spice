* two levels, a kit nfet and pfet, a plain M card and parts that are not MOSFETs
.subckt inner A B W
XN1 A B GND W sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
M2 B A mid W nmos_stand_in w=1u l=1u
.ends

.subckt top VDD VSS IN OUT
XI1 IN OUT VSS inner
XI2 OUT IN
+ VDD inner
XP1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 m=1
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
R1 IN mid 1k
C1 mid 0 1f
.ends
