* well-switch probe at ss_hot: xw2 widened to 12 um, n-well junction of 3 and 10 fF
.include ../../common/ss_hot.inc
.include ../choice.sp
.param ww2=12
.param vcm=0.9 vhalf=0.2 tper=16.6667n

vdd vdd 0 {vsup}
vtr track 0 pulse(0 {vsup} 2n 100p 100p 2.4n {tper})
vsqp sqps 0 pulse({vcm+vhalf} {vcm-vhalf} 11.58n 100p 100p {tper-100p} {2*tper})
vsqn sqns 0 pulse({vcm-vhalf} {vcm+vhalf} 11.58n 100p 100p {tper-100p} {2*tper})

rbp sqps binp 100
rbn sqns binn 100
xb vdd 0 binp binn bop bon track sampler
rcp sqps cinp 100
rcn sqns cinn 100
xc vdd 0 cinp cinn cop con track sampler
cb1 bop 0 5f
cb2 bon 0 5f
cc1 cop 0 5f
cc2 con 0 5f
cbp xb.xp.nw 0 3f
cbn xb.xn.nw 0 3f
ccp xc.xp.nw 0 10f
ccn xc.xn.nw 0 10f

.ic v(bop)=0 v(bon)=0 v(cop)=0 v(con)=0

.control
set num_threads=1
tran 1p 40n 0 5p
write wellfix.raw
.endc
.end
