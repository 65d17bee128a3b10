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
L 4 -100 0 -120 0 {}
L 4 -100 40 -120 40 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 0 -80 0 -100 {}
L 4 0 80 0 100 {}
B 4 -100 -80 100 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout pinnumber=2}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in pinnumber=3}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=in pinnumber=4}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTP dir=out pinnumber=5}
B 5 117.5 -2.5 122.5 2.5 {name=OUTN dir=out pinnumber=6}
B 5 -122.5 37.5 -117.5 42.5 {name=TRACK dir=in pinnumber=7}
T {VDD} 4 -76 0 0 0.2 0.2 {}
T {VSS} 4 62 0 0 0.2 0.2 {}
T {INP} -95 -46 0 0 0.2 0.2 {}
T {INN} -95 -6 0 0 0.2 0.2 {}
T {TRACK} -95 34 0 0 0.2 0.2 {}
T {OUTP} 95 -46 0 1 0.2 0.2 {}
T {OUTN} 95 -6 0 1 0.2 0.2 {}
T {@symname} -40 50 0 0 0.25 0.25 {}
T {@name} 5 -120 0 0 0.2 0.2 {}
