v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 97.5 -42.5 102.5 -37.5 {name=PD dir=inout sim_pinnumber=1}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VR dir=in sim_pinnumber=2}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VTH dir=in sim_pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=VBP dir=in sim_pinnumber=4}
B 5 -102.5 57.5 -97.5 62.5 {name=ROW dir=in sim_pinnumber=5}
B 5 97.5 37.5 102.5 42.5 {name=COL dir=out sim_pinnumber=6}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout sim_pinnumber=7}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=8}
T {@symname} -40 -8 0 0 0.25 0.25 {}
T {@name} 10 -140 0 0 0.25 0.25 {}
T {VR} -74 -68 0 0 0.2 0.2 {}
T {VTH} -74 -28 0 0 0.2 0.2 {}
T {VBP} -74 12 0 0 0.2 0.2 {}
T {ROW} -74 52 0 0 0.2 0.2 {}
T {PD} 74 -48 0 1 0.2 0.2 {}
T {COL} 74 32 0 1 0.2 0.2 {}
T {VDD} -16 -94 0 0 0.2 0.2 {}
T {VSS} -16 78 0 0 0.2 0.2 {}
