v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {coherent 128-point record at 63/128 of fs, 0.8 Vpp differential; samples read t_read after each hold edge go to thd_samples.txt} -400 -460 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -300 -60 0 0 {name=vinp value="sin(\{vcm\} \{vid_pp/4\} \{bin/points*fs\})"}
C {devices/lab_pin.sym} -300 -90 0 0 {name=l12 sig_type=std_logic lab=SP}
C {devices/gnd.sym} -300 -30 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -300 60 0 0 {name=vinn value="sin(\{vcm\} \{-vid_pp/4\} \{bin/points*fs\})"}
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
C {devices/vsource.sym} 250 200 0 0 {name=vfs value="\{fs\}"}
C {devices/lab_pin.sym} 250 170 0 0 {name=l24 sig_type=std_logic lab=FSAMPLE}
C {devices/gnd.sym} 250 230 0 0 {name=l25 lab=0}
C {devices/vsource.sym} 350 200 0 0 {name=vfin value="\{bin/points*fs\}"}
C {devices/lab_pin.sym} 350 170 0 0 {name=l26 sig_type=std_logic lab=FIN}
C {devices/gnd.sym} 350 230 0 0 {name=l27 lab=0}
C {devices/vsource.sym} 550 200 0 0 {name=vrecord value="\{t0+warmup/fs\}"}
C {devices/lab_pin.sym} 550 170 0 0 {name=l30 sig_type=std_logic lab=TRECORD}
C {devices/gnd.sym} 550 230 0 0 {name=l31 lab=0}
C {devices/vsource.sym} 650 200 0 0 {name=vclock value="pulse(0 1 \{t0+warmup/fs+t_track+tedge/2+t_read-50p\} 100p 100p \{1/(2*fs)\} \{1/fs\})"}
C {devices/lab_pin.sym} 650 170 0 0 {name=l32 sig_type=std_logic lab=READ}
C {devices/gnd.sym} 650 230 0 0 {name=l33 lab=0}
C {devices/code_shown.sym} -420 300 0 0 {name=setup only_toplevel=false value="
.param tedge=100p t0=1n warmup=2 points=128 bin=63
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let record_stop = v(trecord) + 128 / v(fsample)
set tstop = $&record_stop
tran 10p $tstop 0 50p
let rate = v(fsample)[0]
let tone = v(fin)[0]
let record_start = v(trecord)[0]
let record_stop = record_start + 128 / rate
let vdiff = v(outp) - v(outn)
let samples = vector(128)
let k = 0
while k < 128
  let edge = k + 1
  meas tran value find vdiff when v(read)=0.5 rise=$&edge
  let samples[k] = value
  let k = k + 1
end
meas tran supply avg i(vvdd) from=$&record_start to=$&record_stop
let idd_ua = -supply * 1e6
print idd_ua
echo \\"# points 128 fs $&rate fin $&tone\\" > thd_samples.txt
set record = $curplot
setplot new
let index = vector(128)
let held = \{$record\}.samples
setscale index
set appendwrite
wrdata thd_samples.txt held
.endc
"}
