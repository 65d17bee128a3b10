v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {+0.4 V DC for three periods, -0.4 V DC for three, then the full-scale square wave at fs/2 switching in mid-hold; reads 0.5 ns and 0.5 ns + t_read after each hold edge} -400 -460 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -560 -60 0 0 {name=vcm value="\{vcm\}"}
C {devices/lab_pin.sym} -560 -90 0 0 {name=l12 sig_type=std_logic lab=CM}
C {devices/gnd.sym} -560 -30 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -560 60 0 0 {name=vdiff value="pwl(0 \{full\} \{late1-ramp/2\} \{full\} \{late1+ramp/2\} \{-full\} \{late2-ramp/2\} \{-full\} \{late2+ramp/2\} \{full\} \{mid6-ramp/2\} \{full\} \{mid6+ramp/2\} \{-full\} \{mid6+period-ramp/2\} \{-full\} \{mid6+period+ramp/2\} \{full\} \{mid6+2*period-ramp/2\} \{full\} \{mid6+2*period+ramp/2\} \{-full\} \{mid6+3*period-ramp/2\} \{-full\} \{mid6+3*period+ramp/2\} \{full\})"}
C {devices/lab_pin.sym} -560 30 0 0 {name=l14 sig_type=std_logic lab=DIFF}
C {devices/gnd.sym} -560 90 0 0 {name=l15 lab=0}
C {devices/vcvs.sym} -300 -60 0 0 {name=einp value=0.5}
C {devices/lab_pin.sym} -300 -90 0 0 {name=l16 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l17 sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} -340 -80 0 0 {name=l18 sig_type=std_logic lab=DIFF}
C {devices/gnd.sym} -340 -40 0 0 {name=l19 lab=0}
C {devices/vcvs.sym} -300 60 0 0 {name=einn value=-0.5}
C {devices/lab_pin.sym} -300 30 0 0 {name=l20 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -300 90 0 0 {name=l21 sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} -340 40 0 0 {name=l22 sig_type=std_logic lab=DIFF}
C {devices/gnd.sym} -340 80 0 0 {name=l23 lab=0}
C {devices/res.sym} -200 -60 0 0 {name=rp value="\{r_source\}" m=1}
C {devices/lab_pin.sym} -200 -90 0 0 {name=l24 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l25 sig_type=std_logic lab=INP}
C {devices/res.sym} -200 60 0 0 {name=rn value="\{r_source\}" m=1}
C {devices/lab_pin.sym} -200 30 0 0 {name=l26 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -200 90 0 0 {name=l27 sig_type=std_logic lab=INN}
C {devices/capa.sym} 250 -40 0 0 {name=clp value="\{c_load\}" m=1}
C {devices/lab_pin.sym} 250 -70 0 0 {name=l28 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} 250 -10 0 0 {name=l29 lab=0}
C {devices/capa.sym} 350 -40 0 0 {name=cln value="\{c_load\}" m=1}
C {devices/lab_pin.sym} 350 -70 0 0 {name=l30 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 350 -10 0 0 {name=l31 lab=0}
C {devices/vsource.sym} 250 200 0 0 {name=vhold value="\{hold0\}"}
C {devices/lab_pin.sym} 250 170 0 0 {name=l32 sig_type=std_logic lab=THOLD}
C {devices/gnd.sym} 250 230 0 0 {name=l33 lab=0}
C {devices/vsource.sym} 350 200 0 0 {name=vperiod value="\{period\}"}
C {devices/lab_pin.sym} 350 170 0 0 {name=l34 sig_type=std_logic lab=TPERIOD}
C {devices/gnd.sym} 350 230 0 0 {name=l35 lab=0}
C {devices/vsource.sym} 450 200 0 0 {name=vread value="\{t_read\}"}
C {devices/lab_pin.sym} 450 170 0 0 {name=l36 sig_type=std_logic lab=TREAD}
C {devices/gnd.sym} 450 230 0 0 {name=l37 lab=0}
C {devices/code_shown.sym} -420 300 0 0 {name=setup only_toplevel=false value="
.param tedge=100p t0=1n ramp=100p early=0.5n full=\{vid_pp/2\} period=\{1/fs\}
.param hold0=\{t0+t_track+tedge/2\}
.param late1=\{hold0+2*period+early+t_read+1n\} late2=\{hold0+5*period+early+t_read+1n\}
.param mid6=\{hold0+6*period+(period-t_track-tedge)/2\}
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let stop = v(thold) + 9 * v(tperiod) + 0.5n + v(tread) + 0.5n
set tstop = $&stop
tran 10p $tstop 0 20p
let held = (v(outp) - v(outn)) * 1e3
let first_hold = v(thold)[0]
let spacing = v(tperiod)[0]
let window = v(tread)[0]
let early_mv = vector(10)
let late_mv = vector(10)
let p = 2
while p < 10
  let early_at = first_hold + p * spacing + 0.5n
  let late_at = early_at + window
  meas tran early_value find held at=$&early_at
  meas tran late_value find held at=$&late_at
  let early_mv[p] = early_value
  let late_mv[p] = late_value
  let p = p + 1
end
let droop_plus_mv = late_mv[2] - early_mv[2]
let droop_minus_mv = late_mv[5] - early_mv[5]
let droop_mv = abs(droop_plus_mv) gt abs(droop_minus_mv) ? abs(droop_plus_mv) : abs(droop_minus_mv)
let step_minus_mv = early_mv[7] - early_mv[5]
let step_plus_mv = early_mv[8] - early_mv[2]
let step_error_mv = abs(step_plus_mv) gt abs(step_minus_mv) ? abs(step_plus_mv) : abs(step_minus_mv)
let switched_down_mv = late_mv[8] - early_mv[8]
let switched_up_mv = late_mv[7] - early_mv[7]
let switched_mv = abs(switched_up_mv) gt abs(switched_down_mv) ? abs(switched_up_mv) : abs(switched_down_mv)
print droop_plus_mv droop_minus_mv step_plus_mv step_minus_mv switched_up_mv switched_down_mv
print droop_mv step_error_mv switched_mv
.endc
"}
