v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {both inputs at vcm through r_source; OUTP minus OUTN is read t_read after the third hold edge} -400 -460 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -400 200 0 0 {name=vtrack value="pulse(0 \{vdd\} \{t0\} \{tedge\} \{tedge\} \{t_track-tedge\} \{1/fs\})"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l10 sig_type=std_logic lab=TRACK}
C {devices/gnd.sym} -400 230 0 0 {name=l11 lab=0}
C {devices/vsource.sym} -300 -60 0 0 {name=vcm value="\{vcm\}"}
C {devices/lab_pin.sym} -300 -90 0 0 {name=l12 sig_type=std_logic lab=CM}
C {devices/gnd.sym} -300 -30 0 0 {name=l13 lab=0}
C {devices/res.sym} -200 -60 0 0 {name=rp value="\{r_source\}" m=1}
C {devices/lab_pin.sym} -200 -90 0 0 {name=l16 sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l17 sig_type=std_logic lab=INP}
C {devices/res.sym} -200 60 0 0 {name=rn value="\{r_source\}" m=1}
C {devices/lab_pin.sym} -200 30 0 0 {name=l18 sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} -200 90 0 0 {name=l19 sig_type=std_logic lab=INN}
C {devices/capa.sym} 250 -40 0 0 {name=clp value="\{c_load\}" m=1}
C {devices/lab_pin.sym} 250 -70 0 0 {name=l20 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} 250 -10 0 0 {name=l21 lab=0}
C {devices/capa.sym} 350 -40 0 0 {name=cln value="\{c_load\}" m=1}
C {devices/lab_pin.sym} 350 -70 0 0 {name=l22 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 350 -10 0 0 {name=l23 lab=0}
C {devices/vsource.sym} 250 200 0 0 {name=vread value="\{t0+2/fs+t_track+tedge/2+t_read\}"}
C {devices/lab_pin.sym} 250 170 0 0 {name=l24 sig_type=std_logic lab=TREAD}
C {devices/gnd.sym} 250 230 0 0 {name=l25 lab=0}
C {devices/code_shown.sym} -420 300 0 0 {name=setup only_toplevel=false value="
.param tedge=100p t0=1n
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let stop = v(tread) + 0.5n
set tstop = $&stop
tran 10p $tstop
let vos = (v(outp) - v(outn))*1e3
let read_at = v(tread)[0]
meas tran vos_mv find vos at=$&read_at
.endc
"}
