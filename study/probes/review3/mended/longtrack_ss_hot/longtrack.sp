* long track phase at ss_hot: 10 mV differential step 4 ns into a 12 ns track, boost watched throughout
.include ../../common/ss_hot.inc
.include ../choice.sp
.param vcm=0.9 vstep=5m

vdd vdd 0 {vsup}
vtr track 0 pwl(0 0 2n 0 2.1n {vsup} 14.1n {vsup} 14.2n 0)
vinp inps 0 pwl(0 {vcm} 6n {vcm} 6.001n {vcm+vstep})
vinn inns 0 pwl(0 {vcm} 6n {vcm} 6.001n {vcm-vstep})
rinp inps inp 100
rinn inns inn 100
xs vdd 0 inp inn outp outn track sampler
cop outp 0 5f
con outn 0 5f

.control
set num_threads=1
tran 1p 16n 0 1p
write longtrack.raw
.endc
.end
