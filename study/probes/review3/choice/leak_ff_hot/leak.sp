* top-plate pfet leakage at ff_hot in track: top plate, gate and well at the input plus the boost
.include ../../common/ff_hot.inc
.include ../choice.sp
.param vin=1.1 vboost=1.7

vdd vdd 0 {vsup}
vtop top 0 {vin+vboost}
vbp bp 0 {vin}

* charging pfet, current drawn from the top plate
vpc tpc top 0
xpc tpc top vdd top pf w=0.42 l=0.5

* well pair, nw held at the top plate
vw1 tw1 top 0
xw1 tw1 top vdd tw1 pf w=0.84 l=0.15

* x keeper, drain on the bottom plate through the x pull-down
vx1 tx1 top 0
xx1 bp top tx1 tx1 pf w=0.42 l=0.15

.control
set num_threads=1
op
print i(vpc) i(vw1) i(vx1)
.endc
.end
