* thd at ss_hot: coherent 128-point record, 63/128 of fs, 0.8 Vpp differential
.include ../../common/ss_hot.inc
.include ../choice.sp
.param vcm=0.9 vhalf=0.2 tper=16.6667n fin={63/(128*tper)}

vdd vdd 0 {vsup}
vtr track 0 pulse(0 {vsup} 2n 100p 100p 2.4n {tper})
vinp inps 0 sin({vcm} {vhalf} {fin})
vinn inns 0 sin({vcm} {-vhalf} {fin})
rinp inps inp 100
rinn inns inn 100
xs vdd 0 inp inn outp outn track sampler
cop outp 0 5f
con outn 0 5f

.control
set num_threads=1
save outp outn inp inn vdd#branch
tran 1p 2.18u 0 5p
write thd.raw
.endc
.end
