* sampler after the stress mends, as drawn in xschem (one subcircuit per half, the phase chain and the well reference)
.param wsw=1.26 wdm={wsw/2} lsw=0.15 cb_w=5.5 cb_l=5.5 ch_w=2.17 ch_mf=4 lbi=0.5 wbi=0.42
.param lpt=0.15 wbh=0.5 wbg=1.68 wpt=0.84 wx1=0.42 lx1=0.15 wx2=0.84 wgc=1.26 wgt=0.84 wgp=0.84 ww1=0.84 lw1=0.15 ww2=1  wxp=0.42
.param wl2=0.5 wl3=0.5 wl4=1 wl5=0.7 wl6=0.7 wi1n=0.84 wi1p=1.68
.subckt nf d g s b w=1 l=0.15
xm d g s b sky130_fd_pr__nfet_01v8 w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w}
.ends
.subckt pf d g s b w=1 l=0.15
xm d g s b sky130_fd_pr__pfet_01v8 w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w}
.ends
.subckt inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss nf w={wn} l={l}
xp y a vdd vdd pf w={wp} l={l}
.ends
.subckt half vdd vss in inx out track hold pre xen bpg vref late
xsw in g out bp nf w={wsw} l={lsw}
xdd in hold in bp nf w={wdm} l={lsw}
xds out hold out bp nf w={wdm} l={lsw}
xcp inx vss out vss nf w={wsw} l={lsw}
xcd inx vss inx vss nf w={wdm} l={lsw}
xcs out vss out vss nf w={wdm} l={lsw}
xcb t bp sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l} m=1
xcw nw bp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
xpc t g vdd nw pf w=0.42 l=0.5
xw1 nw g vdd nw pf w={ww1} l={lw1}
xw2 nw vref t nw pf w={ww2} l=0.15
xpt g x t nw pf w={wpt} l={lpt}
xx1 x g t nw pf w={wx1} l={lx1}
xxp x xen vdd nw pf w={wxp} l=0.15
xx2c x vdd n bp nf w={wx2} l=0.15
xx2 n xen n2 bp nf w={wx2} l=0.15
xx3 n2 track bp bp nf w={wx2} l=0.15
xbi in g bp bp nf w={wbi} l={lbi}
xbh bp hold vss vss nf w={wbh} l=0.15
xbg bp bpg vss vss nf w={wbg} l=0.15
xgc g vdd m bp nf w={wgc} l=0.15
xgt m hold bp bp nf w={wgt} l=0.15
xgpa vdd track pm vss nf w={wgp} l=0.15
xgpb pm track m vss nf w={wgp} l=0.15
xch out vss sky130_fd_pr__cap_mim_m3_1 w={ch_w} l={ch_w} m={ch_mf}
.ends
.subckt ld n vdd vss w=1
xcn vss n vss vss nf w={w} l={w}
xcp vdd n vdd vdd pf w={w} l={w}
.ends
.subckt sampler vdd vss inp inn outp outn track
xi1 track hold vdd vss inv wn={wi1n} wp={wi1p}
xi2 hold d2 vdd vss inv wp=0.42
xl2 d2 vdd vss ld w={wl2}
xi3 d2 d3 vdd vss inv
xl3 d3 vdd vss ld w={wl3}
xi4 d3 d4 vdd vss inv
xl4 d4 vdd vss ld w={wl4}
xi5 d4 d5 vdd vss inv
xl5 d5 vdd vss ld w={wl5}
xi6 d5 d6 vdd vss inv
xl6 d6 vdd vss ld w={wl6}
xi7 d6 bpg vdd vss inv
xref vref vref vdd vdd pf w=8 l=0.15
xrs vref vdd vss vss nf w=0.42 l=18
xdec vref vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
xp vdd vss inp inn outp track hold d2 d4 bpg vref d3 half
xn vdd vss inn inp outn track hold d2 d4 bpg vref d3 half
.ends
