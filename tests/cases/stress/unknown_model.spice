* an M card whose model does not say nfet or pfet
.subckt top A B C D
M1 A B C D mystery w=1u l=1u
.ends
