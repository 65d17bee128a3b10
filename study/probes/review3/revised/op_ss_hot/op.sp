* operating point in hold at ss_hot: capacitor values, well reference and static supply current
.include ../../common/ss_hot.inc
.include ../choice.sp

vdd vdd 0 {vsup}
vtr track 0 0
vinp inps 0 0.9
vinn inns 0 0.9
rinp inps inp 100
rinn inns inn 100
cop outp 0 5f
con outn 0 5f
xs vdd 0 inp inn outp outn track sampler

.control
set num_threads=1
op
show c : c m
print xs.vref xs.xp.nw xs.xp.t i(vdd)
.endc
.end
