v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 -120 -40 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 100 80 120 80 {}
L 4 100 120 120 120 {}
L 4 0 -80 0 -100 {}
L 4 0 160 0 180 {}
B 4 -100 -80 100 160 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout pinnumber=1}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout pinnumber=2}
B 5 -122.5 -42.5 -117.5 -37.5 {name=TRACK dir=in pinnumber=3}
B 5 117.5 -42.5 122.5 -37.5 {name=HOLD dir=out pinnumber=4}
B 5 117.5 -2.5 122.5 2.5 {name=PRE dir=out pinnumber=5}
B 5 117.5 37.5 122.5 42.5 {name=XEN dir=out pinnumber=6}
B 5 117.5 77.5 122.5 82.5 {name=BPG dir=out pinnumber=7}
B 5 117.5 117.5 122.5 122.5 {name=VREF dir=out pinnumber=8}
T {VDD} 4 -76 0 0 0.2 0.2 {}
T {VSS} 4 142 0 0 0.2 0.2 {}
T {TRACK} -95 -46 0 0 0.2 0.2 {}
T {HOLD} 95 -46 0 1 0.2 0.2 {}
T {PRE} 95 -6 0 1 0.2 0.2 {}
T {XEN} 95 34 0 1 0.2 0.2 {}
T {BPG} 95 74 0 1 0.2 0.2 {}
T {VREF} 95 114 0 1 0.2 0.2 {}
T {@symname} -50 50 0 0 0.25 0.25 {}
T {@name} 5 -120 0 0 0.2 0.2 {}
