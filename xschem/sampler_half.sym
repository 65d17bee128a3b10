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
L 4 -100 -60 -120 -60 {}
L 4 -100 -20 -120 -20 {}
L 4 -100 20 -120 20 {}
L 4 -100 60 -120 60 {}
L 4 -100 140 -120 140 {}
L 4 -100 180 -120 180 {}
L 4 -100 220 -120 220 {}
L 4 100 -60 120 -60 {}
L 4 0 -100 0 -120 {}
L 4 0 260 0 280 {}
B 4 -100 -100 100 260 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout pinnumber=1}
B 5 -2.5 277.5 2.5 282.5 {name=VSS dir=inout pinnumber=2}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IN dir=in pinnumber=3}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INX dir=in pinnumber=4}
B 5 117.5 -62.5 122.5 -57.5 {name=OUT dir=out pinnumber=5}
B 5 -122.5 17.5 -117.5 22.5 {name=TRACK dir=in pinnumber=6}
B 5 -122.5 57.5 -117.5 62.5 {name=HOLD dir=in pinnumber=7}
B 5 -122.5 137.5 -117.5 142.5 {name=XEN dir=in pinnumber=8}
B 5 -122.5 177.5 -117.5 182.5 {name=BPG dir=in pinnumber=9}
B 5 -122.5 217.5 -117.5 222.5 {name=VREF dir=in pinnumber=10}
T {VDD} 4 -96 0 0 0.2 0.2 {}
T {VSS} 4 242 0 0 0.2 0.2 {}
T {IN} -95 -64 0 0 0.2 0.2 {}
T {INX} -95 -24 0 0 0.2 0.2 {}
T {TRACK} -95 16 0 0 0.2 0.2 {}
T {HOLD} -95 56 0 0 0.2 0.2 {}
T {XEN} -95 136 0 0 0.2 0.2 {}
T {BPG} -95 176 0 0 0.2 0.2 {}
T {VREF} -95 216 0 0 0.2 0.2 {}
T {OUT} 95 -66 0 1 0.2 0.2 {}
T {@symname} -40 80 0 0 0.25 0.25 {}
T {@name} 5 -140 0 0 0.2 0.2 {}
