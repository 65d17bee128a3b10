* off-state feedthrough of a 0.84 um nfet_01v8 switch with two 0.42 um dummies, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* tolerances are tight because the model-only feedthrough is near 10 nV
.options reltol=1e-6 vntol=1e-10 abstol=1e-16

.param vcm=0.9 vstep=0.4 chold_ff=45 cxt_af=0

* cxt is the source-to-drain coupling that Magic extracts for the drawn
* 0.84 um device alone (141 aF), the models themselves give almost none

* hold state: gate and p-well with the grounded bottom plate, dummy gates high
.subckt half in out pw gb vdd
xsw out gb in pw sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1 out vdd out pw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2 out vdd out pw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cxt in out {cxt_af*1e-18}
.ends

vdd vdd 0 1.8
vgnd gb 0 0

* small-signal: output held at vcm by a source, input at vcm
vac inac 0 dc {vcm} ac 1
vout outac 0 dc {vcm}
xac inac outac gb gb vdd half

* transient: held +0.4 V then input to -0.4 V (a), and the reverse (b)
vpa inpa 0 pwl(0 {vcm+vstep/2} 1n {vcm+vstep/2} 1.1n {vcm-vstep/2})
vna inna 0 pwl(0 {vcm-vstep/2} 1n {vcm-vstep/2} 1.1n {vcm+vstep/2})
xpa inpa outpa gb gb vdd half
xna inna outna gb gb vdd half
cpa outpa 0 {chold_ff*1e-15}
cna outna 0 {chold_ff*1e-15}
vpb inpb 0 pwl(0 {vcm-vstep/2} 1n {vcm-vstep/2} 1.1n {vcm+vstep/2})
vnb innb 0 pwl(0 {vcm+vstep/2} 1n {vcm+vstep/2} 1.1n {vcm-vstep/2})
xpb inpb outpb gb gb vdd half
xnb innb outnb gb gb vdd half
cpb outpb 0 {chold_ff*1e-15}
cnb outnb 0 {chold_ff*1e-15}
.ic v(outpa)={vcm+vstep/2} v(outna)={vcm-vstep/2} v(outpb)={vcm-vstep/2} v(outnb)={vcm+vstep/2}

.control
set num_threads=1
op
ac lin 1 100meg 100meg
let cds_ff = abs(imag(i(vout)))/(2*pi*100e6)*1e15
print cds_ff

* held +0.4 V, input to -0.4 V (down) and the reverse (up)
foreach coupling 0 141
  foreach hold 45 100
    alterparam chold_ff=$hold
    alterparam cxt_af=$coupling
    reset
    tran 2p 1.6n
    let dva = (v(outpa)-v(outna)-0.4)*1e3
    let dvb = (v(outpb)-v(outnb)+0.4)*1e3
    meas tran a0 find dva at=0.95n
    meas tran a1 find dva at=1.5n
    meas tran b0 find dvb at=0.95n
    meas tran b1 find dvb at=1.5n
    let down = a1-a0
    let up = b1-b0
    echo "held_down_mv_c{$hold}_x{$coupling} = $&down"
    echo "held_up_mv_c{$hold}_x{$coupling} = $&up"
  end
end
.endc
.end
