v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -70 -60 70 {}
L 4 -60 -70 80 0 {}
L 4 -60 70 80 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in sim_pinnumber=1}
B 5 -82.5 -2.5 -77.5 2.5 {name=REF dir=in sim_pinnumber=2}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out sim_pinnumber=3}
B 5 -82.5 37.5 -77.5 42.5 {name=VBP dir=in sim_pinnumber=4}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=5}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=6}
T {@symname} -44 14 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.25 0.25 {}
T {+} -52 -50 0 0 0.25 0.25 {}
T {-} -52 -10 0 0 0.25 0.25 {}
T {IN} -76 -56 0 0 0.15 0.15 {layer=7}
T {REF} -76 -16 0 0 0.15 0.15 {layer=7}
T {VBP} -76 24 0 0 0.15 0.15 {layer=7}
T {OUT} 84 -16 0 0 0.15 0.15 {layer=7}
T {VDD} 4 -78 0 0 0.15 0.15 {layer=7}
T {VSS} 4 64 0 0 0.15 0.15 {layer=7}
