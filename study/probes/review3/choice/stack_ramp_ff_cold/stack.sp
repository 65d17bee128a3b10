* reference sink stack alone at ff_cold: supply ramps from 0 in 100 ns, every node empty
.include ../../common/ff_cold.inc
.include ../choice.sp

vdd vdd 0 pwl(0 0 100n {vsup})
xref vref vref vdd vdd pf w=8 l=0.15
xrs vref vdd rs 0 nf w=0.42 l=8
xrs2 rs vdd rs2 0 nf w=0.42 l=8
xrs3 rs2 vdd rs3 0 nf w=0.42 l=8
xrs4 rs3 vdd 0 0 nf w=0.42 l=8

* single long device for comparison
xref1 vref1 vref1 vdd vdd pf w=8 l=0.15
xrs1 vref1 vdd 0 0 nf w=0.42 l=20

.control
set num_threads=1
tran 10p 150n 0 50p uic
meas tran rs_max max v(rs)
meas tran rs2_max max v(rs2)
meas tran rs3_max max v(rs3)
meas tran vref_end find v(vref) at=150n
meas tran vref1_end find v(vref1) at=150n
meas tran i_stack find i(vdd) at=150n
.endc
.end
