* sampler, chosen devices for review (flat parameters, one subcircuit per half)
.param wsw=1.26 wdm={wsw/2} lsw=0.15 cb_w=5.5 cb_l=5.5 ch_w=2.17 ch_mf=4 lbi=0.5 wbi=0.42
.param wbg=0.42 lbg=0.5 wbg2=1.68 wpt=0.42 wx1=0.42 wx2=1.26 wgc=0.84 wgt=0.84 wgp=0.42 ww1=0.84 ww2=2 lref=16 cnw_w=3 wl2=0.7 wl3=0.7 wl4=1 wl5=0.7 wl6=0.7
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
.subckt half vdd vss in inx out trk trkb hold hold2 xon vref
xsw in g out bp nf w={wsw} l={lsw}
xdd in hold in bp nf w={wdm} l={lsw}
xds out hold out bp nf w={wdm} l={lsw}
xcp inx vss out vss nf w={wsw} l={lsw}
xcd inx vss inx vss nf w={wdm} l={lsw}
xcs out vss out vss nf w={wdm} l={lsw}
xcb t bp sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l} mf=1 m=1
xpc t g vdd nw pf w=0.42 l=0.5


xw1 nw t vdd nw pf w={ww1} l=0.15
xw2 nw vref t nw pf w={ww2} l=0.15
xpt g x t nw pf w={wpt} l=0.15
xx1 x g t nw pf w={wx1} l=0.15
xx2c x vdd n bp nf w={wx2} l=0.15
xx2 n xon bp bp nf w={wx2} l=0.15
xbi in g bp bp nf w={wbi} l={lbi}
xbg bp hold vss vss nf w={wbg} l={lbg}
xbg2 bp hold2 vss vss nf w={wbg2} l=0.15
xgc g vdd m bp nf w={wgc} l=0.15
xgt m hold bp bp nf w={wgt} l=0.15
xgp vdd trk m vss nf w={wgp} l=0.15
xch out vss sky130_fd_pr__cap_mim_m3_1 w={ch_w} l={ch_w} mf={ch_mf} m={ch_mf}
.ends
.subckt ld n vdd vss w=1
xcn vss n vss vss nf w={w} l={w}
xcp vdd n vdd vdd pf w={w} l={w}
.ends
.subckt sampler vdd vss inp inn outp outn track
xi1 track trkb vdd vss inv
xl1 trkb vdd vss ld
xi2 trkb trk vdd vss inv
xl2 trk vdd vss ld w={wl2}
xi3 trk d1 vdd vss inv
xl3 d1 vdd vss ld w={wl3}
xi4 d1 d2 vdd vss inv
xl4 d2 vdd vss ld w={wl4}
xi5 d2 d3 vdd vss inv
xl5 d3 vdd vss ld w={wl5}
xi6 d3 d4 vdd vss inv
xl6 d4 vdd vss ld w={wl6}
xi7 d4 d5 vdd vss inv
xl7 d5 vdd vss ld
xref vref vref vdd vdd pf w=8 l=0.15
xrs vref vdd rs vss nf w=0.42 l=8
xrs2 rs vdd rs2 vss nf w=0.42 l=8
xrs3 rs2 vdd rs3 vss nf w=0.42 l=8
xrs4 rs3 vdd vss vss nf w=0.42 l=8
xdec vref vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1 m=1
xp vdd vss inp inn outp trk trkb d1 d5 d2 vref half
xn vdd vss inn inp outn trk trkb d1 d5 d2 vref half
.ends
