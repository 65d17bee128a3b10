* body-to-drain forward bias of the sampling switch at the track edge, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options reltol=1e-5

.param vin=1.1 vold=0.7 boost=1.6 trise=0.1n chold=90f
.param r_source=100 c_load=5f rbottom=300

* ideal bootstrap stand-in: at the track edge the bottom plate and p-well are
* pulled to the input through rbottom, and the gate rises to input plus boost
vtrk trk 0 pwl(0 0 0.1n 1)
vramp ramp 0 pwl(0 0 {trise} 1)

vs src 0 {vin}
rs src in {r_source}
bbp bp 0 v = {v(in)*v(trk)}
rbp bp pw {rbottom}
bg g 0 v = {(v(in)+boost)*v(ramp)}
vib pw pwb 0
xsw out g in pwb sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ch out 0 {chold}
cl out 0 {c_load}
.ic v(out)={vold}

.control
set num_threads=1

* old sample 0.7 V and empty hold capacitor, fast and slowed gate
foreach old 700 0
  foreach rise 100 1000
    alterparam vold={$old}m
    alterparam trise={$rise}p
    reset
    tran 1p 2.5n
    let vbd = v(pw)-v(out)
    let ibody = i(vib)*1e6
    meas tran vbd_max max vbd
    meas tran ib_max max ibody
    let over = (vbd gt 0.3)*1e12
    meas tran t_over integ over
    echo "vbd_max_v_old{$old}mv_rise{$rise}ps = $&vbd_max"
    echo "body_current_max_ua_old{$old}mv_rise{$rise}ps = $&ib_max"
    echo "time_above_0v3_ps_old{$old}mv_rise{$rise}ps = $&t_over"
  end
end
.endc
.end
