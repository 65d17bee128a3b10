v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {two normal periods, then one track window of twin with a 10 mVpp differential tone; the control loop applies the tones in turn} -400 -460 0 0 0.3 0.3 {}
C {sampler.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 0 100 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -120 0 0 0 {name=l4 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -120 40 0 0 {name=l5 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l6 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 120 0 0 1 {name=l7 sig_type=std_logic lab=OUTN}
C {devices/vsource.sym} -400 -200 0 0 {name=vvdd value="\{vdd\}"}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -400 -170 0 0 {name=l9 lab=0}
C {devices/vsource.sym} -400 200 0 0 {name=vtrack value="pwl(0 0 \{t0\} 0 \{t0+tedge\} \{vdd\} \{t0+t_track\} \{vdd\} \{t0+t_track+tedge\} 0
+ \{t0+per\} 0 \{t0+per+tedge\} \{vdd\} \{t0+per+t_track\} \{vdd\} \{t0+per+t_track+tedge\} 0
+ \{tw\} 0 \{tw+tedge\} \{vdd\} \{tw+twin\} \{vdd\} \{tw+twin+tedge\} 0)"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l10 sig_type=std_logic lab=TRACK}
C {devices/gnd.sym} -400 230 0 0 {name=l11 lab=0}
C {devices/vsource.sym} -300 -60 0 0 {name=vsp value="sin(\{vcm\} \{amp\} \{ftone_mhz*1e6\} \{tw+tedge\})"}
C {devices/lab_pin.sym} -300 -90 0 0 {name=l12 sig_type=std_logic lab=SP}
C {devices/gnd.sym} -300 -30 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -300 60 0 0 {name=vsn value="sin(\{vcm\} \{-amp\} \{ftone_mhz*1e6\} \{tw+tedge\})"}
C {devices/lab_pin.sym} -300 30 0 0 {name=l14 sig_type=std_logic lab=SN}
C {devices/gnd.sym} -300 90 0 0 {name=l15 lab=0}
C {devices/res.sym} -200 -60 0 0 {name=rp value="\{r_source\}" m=1}
C {devices/lab_pin.sym} -200 -90 0 0 {name=l16 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l17 sig_type=std_logic lab=INP}
C {devices/res.sym} -200 60 0 0 {name=rn value="\{r_source\}" m=1}
C {devices/lab_pin.sym} -200 30 0 0 {name=l18 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -200 90 0 0 {name=l19 sig_type=std_logic lab=INN}
C {devices/capa.sym} 250 -40 0 0 {name=clp value="\{c_load\}" m=1}
C {devices/lab_pin.sym} 250 -70 0 0 {name=l20 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} 250 -10 0 0 {name=l21 lab=0}
C {devices/capa.sym} 350 -40 0 0 {name=cln value="\{c_load\}" m=1}
C {devices/lab_pin.sym} 350 -70 0 0 {name=l22 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 350 -10 0 0 {name=l23 lab=0}
C {devices/vsource.sym} 250 200 0 0 {name=vend value="\{tw+twin\}"}
C {devices/lab_pin.sym} 250 170 0 0 {name=l24 sig_type=std_logic lab=TEND}
C {devices/gnd.sym} 250 230 0 0 {name=l25 lab=0}
C {devices/vsource.sym} 350 200 0 0 {name=vamp value="\{amp\}"}
C {devices/lab_pin.sym} 350 170 0 0 {name=l26 sig_type=std_logic lab=AMP}
C {devices/gnd.sym} 350 230 0 0 {name=l27 lab=0}
C {devices/code_shown.sym} -420 300 0 0 {name=setup only_toplevel=false value="
.param tedge=100p t0=1n twin=10n amp=2.5e-3 ftone_mhz=1000
.param per=\{1/fs\} tw=\{t0+2*per\}
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let stop = v(tend) + 1n
set tstop = $&stop
shell rm -f track_gains.txt
foreach f 800 900 1000 1100 1250 1500 2000
  alterparam ftone_mhz = $f
  reset
  tran 5p $tstop
  let t2 = v(tend)[0] - 0.2n
  let t1 = t2 - 5/($f*1e6)
  let w = 2*pi*$f*1e6
  let vd = v(outp) - v(outn)
  let swing = vd*sin(w*time)
  let cosine = vd*cos(w*time)
  meas tran in_phase integ swing from=$&t1 to=$&t2
  meas tran quadrature integ cosine from=$&t1 to=$&t2
  let gain = sqrt(in_phase^2 + quadrature^2)*2/(t2 - t1)/(2*v(amp)[0])
  let bst = v(xdut.xhp.g) - v(xdut.xhp.bp)
  meas tran boost find bst at=$&t2
  echo \{$f\}e6 $&gain $&boost >> track_gains.txt
  echo boost_\{$f\}mhz_v = $&boost
end
.endc
"}
