* residue of the previous sample with a slowed gate rise, 0.84 um nfet_01v8 switch, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options reltol=1e-5 vntol=1e-9

.param vcm=0.9 vnew=0.01 vold=-0.4 boost=1.6 tstart=1p trise=0.1n chold=90f
.param r_source=100 c_load=5f

* ideal bootstrap stand-in: the gate rises from 0 to input plus boost from
* tstart over trise, and gate and p-well fall together at the hold edge
vtrk trk 0 pwl(0 0 0.1n 1 2.5n 1 2.6n 0)
vramp ramp 0 pwl(0 0 {tstart} 0 {tstart+trise} 1 2.5n 1 2.6n 0)

.subckt half src out ramp trk
rs src in {r_source}
bg g 0 v = {(v(in)+boost)*v(ramp)}
bw pw 0 v = {v(in)*v(trk)}
xsw out g in pw sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ch out 0 {chold}
cl out 0 {c_load}
.ends

* new sample after the old one (s), and after the same input (d)
vps ps 0 {vcm+vnew/2}
vns ns 0 {vcm-vnew/2}
xps ps outps ramp trk half
xns ns outns ramp trk half
xpd ps outpd ramp trk half
xnd ns outnd ramp trk half
.ic v(outps)={vcm+vold/2} v(outns)={vcm-vold/2} v(outpd)={vcm+vnew/2} v(outnd)={vcm-vnew/2}

* tracking bandwidth with the gate fully up
vpa pa 0 dc {vcm} ac 0.5
vna na 0 dc {vcm} ac -0.5
vone one 0 1
xpa pa outpa one one half
xna na outna one one half

.control
set num_threads=1
ac dec 200 100meg 10g
let gain_db = db(v(outpa)-v(outna))
meas ac f3db when gain_db=-3.0103
let bw_ghz = f3db/1e9
print bw_ghz

* linear gate rise from the track edge
foreach rise 100 1000 1500 2000 2200 2400
  alterparam tstart=1p
  alterparam trise={$rise}p
  reset
  tran 2p 3.5n
  let residue = ((v(outps)-v(outns))-(v(outpd)-v(outnd)))*1e3
  let held = (v(outps)-v(outns))*1e3
  meas tran r find residue at=3.5n
  meas tran h find held at=3.5n
  echo "residue_mv_rise{$rise}ps = $&r"
  echo "held_mv_rise{$rise}ps = $&h"
end

* late gate edge, 0.1 ns rise
foreach start 1500 1800 2000 2100 2200
  alterparam tstart={$start}p
  alterparam trise=0.1n
  reset
  tran 2p 3.5n
  let residue = ((v(outps)-v(outns))-(v(outpd)-v(outnd)))*1e3
  let held = (v(outps)-v(outns))*1e3
  meas tran r find residue at=3.5n
  meas tran h find held at=3.5n
  echo "residue_mv_start{$start}ps = $&r"
  echo "held_mv_start{$start}ps = $&h"
end
.endc
.end
