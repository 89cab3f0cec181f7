v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VBP dir=inout sim_pinnumber=1}
B 5 77.5 17.5 82.5 22.5 {name=VBN dir=out sim_pinnumber=2}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=3}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=4}
T {@symname} -40 -8 0 0 0.25 0.25 {}
T {@name} 10 -100 0 0 0.25 0.25 {}
T {VBP} 54 -28 0 1 0.2 0.2 {}
T {VBN} 54 12 0 1 0.2 0.2 {}
T {VDD} -16 -54 0 0 0.2 0.2 {}
T {VSS} -16 38 0 0 0.2 0.2 {}
