* edges at ss_hot: square at fs/2 switching mid-hold, both dc full scales, outputs empty at start
.include ../../common/ss_hot.inc
.include ../choice.sp
.param vcm=0.9 vhalf=0.2 tper=16.6667n

vdd vdd 0 {vsup}
vtr track 0 pulse(0 {vsup} 2n 100p 100p 2.4n {tper})

* square, sample k is +fs for even k
vsqp sqps 0 pulse({vcm+vhalf} {vcm-vhalf} 11.58n 100p 100p {tper-100p} {2*tper})
vsqn sqns 0 pulse({vcm-vhalf} {vcm+vhalf} 11.58n 100p 100p {tper-100p} {2*tper})
rsqp sqps sqp 100
rsqn sqns sqn 100
xsq vdd 0 sqp sqn sqop sqon track sampler
csqp sqop 0 5f
csqn sqon 0 5f

* dc +fs
vdpp dpps 0 {vcm+vhalf}
vdpn dpns 0 {vcm-vhalf}
rdpp dpps dpp 100
rdpn dpns dpn 100
xdp vdd 0 dpp dpn dpop dpon track sampler
cdpp dpop 0 5f
cdpn dpon 0 5f

* dc -fs
vdnp dnps 0 {vcm-vhalf}
vdnn dnns 0 {vcm+vhalf}
rdnp dnps dnp 100
rdnn dnns dnn 100
xdn vdd 0 dnp dnn dnop dnon track sampler
cdnp dnop 0 5f
cdnn dnon 0 5f

.ic v(sqop)=0 v(sqon)=0 v(dpop)=0 v(dpon)=0 v(dnop)=0 v(dnon)=0

.control
set num_threads=1
tran 1p 138n 0 5p
write edges.raw
.endc
.end
