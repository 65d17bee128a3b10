* n-well loading at ss_hot: square input, n-well to substrate 0, 3 and 10 fF
.include ../../common/ss_hot.inc
.include ../choice.sp
.param vcm=0.9 vhalf=0.2 tper=16.6667n

vdd vdd 0 {vsup}
vtr track 0 pulse(0 {vsup} 2n 100p 100p 2.4n {tper})
vsqp sqps 0 pulse({vcm+vhalf} {vcm-vhalf} 11.58n 100p 100p {tper-100p} {2*tper})
vsqn sqns 0 pulse({vcm-vhalf} {vcm+vhalf} 11.58n 100p 100p {tper-100p} {2*tper})

rap sqps ainp 100
ran sqns ainn 100
xa vdd 0 ainp ainn aop aon track sampler
rbp sqps binp 100
rbn sqns binn 100
xb vdd 0 binp binn bop bon track sampler
rcp sqps cinp 100
rcn sqns cinn 100
xc vdd 0 cinp cinn cop con track sampler
ca1 aop 0 5f
ca2 aon 0 5f
cb1 bop 0 5f
cb2 bon 0 5f
cc1 cop 0 5f
cc2 con 0 5f

* well junction, reached by the flattened node name
cbp xb.xp.nw 0 3f
cbn xb.xn.nw 0 3f
ccp xc.xp.nw 0 10f
ccn xc.xn.nw 0 10f

.ic v(aop)=0 v(aon)=0 v(bop)=0 v(bon)=0 v(cop)=0 v(con)=0

.control
set num_threads=1
tran 1p 72n 0 5p
write nwcap.raw
.endc
.end
