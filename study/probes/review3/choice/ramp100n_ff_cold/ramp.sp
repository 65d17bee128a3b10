* power-up at ff_cold: supply ramps from 0 in 100n with every node empty, then the first track edges
.include ../../common/ff_cold.inc
.include ../choice.sp
.param vcm=0.9 vhalf=0.2 tper=16.6667n

vdd vdd 0 pwl(0 0 100n {vsup})
vtr track 0 pulse(0 {vsup} 150n 100p 100p 2.4n {tper})
vinp inps 0 {vcm+vhalf}
vinn inns 0 {vcm-vhalf}
rinp inps inp 100
rinn inns inn 100
xs vdd 0 inp inn outp outn track sampler
cop outp 0 5f
con outn 0 5f

.control
set num_threads=1
tran 1p 185n 0 5p uic
write ramp.raw
.endc
.end
