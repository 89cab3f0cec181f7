v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator with hysteresis} 40 -500 0 0 0.4 0.4 {}
N 40 -420 580 -420 {lab=VDD}
N 580 -420 1220 -420 {lab=VDD}
N 580 -420 580 -390 {lab=VDD}
N 1220 -420 1220 -270 {lab=VDD}
N 40 -360 540 -360 {lab=VBP}
N 580 -330 580 -300 {lab=TAIL}
N 400 -300 580 -300 {lab=TAIL}
N 580 -300 760 -300 {lab=TAIL}
N 400 -300 400 -270 {lab=TAIL}
N 760 -300 760 -270 {lab=TAIL}
N 40 -240 360 -240 {lab=IN}
N 800 -240 830 -240 {lab=REF}
N 400 -210 400 -150 {lab=A}
N 400 -150 400 -110 {lab=A}
N 360 -150 400 -150 {lab=A}
N 360 -150 360 -80 {lab=A}
N 180 -150 360 -150 {lab=A}
N 180 -150 180 -110 {lab=A}
N 110 -80 140 -80 {lab=B}
N 760 -210 760 -150 {lab=B}
N 760 -150 760 -110 {lab=B}
N 760 -150 800 -150 {lab=B}
N 800 -150 800 -80 {lab=B}
N 800 -150 980 -150 {lab=B}
N 980 -150 980 -110 {lab=B}
N 1020 -80 1050 -80 {lab=A}
N 1150 -80 1180 -80 {lab=A}
N 1150 -240 1180 -240 {lab=VBP}
N 1220 -210 1220 -150 {lab=OUT}
N 1220 -150 1220 -110 {lab=OUT}
N 1220 -150 1360 -150 {lab=OUT}
N 40 0 180 0 {lab=VSS}
N 180 0 400 0 {lab=VSS}
N 400 0 760 0 {lab=VSS}
N 760 0 980 0 {lab=VSS}
N 980 0 1220 0 {lab=VSS}
N 180 -50 180 0 {lab=VSS}
N 400 -50 400 0 {lab=VSS}
N 760 -50 760 0 {lab=VSS}
N 980 -50 980 0 {lab=VSS}
N 1220 -50 1220 0 {lab=VSS}
N 580 -360 670 -360 {lab=VDD}
N 400 -240 490 -240 {lab=VDD}
N 670 -240 760 -240 {lab=VDD}
N 1220 -240 1310 -240 {lab=VDD}
N 180 -80 270 -80 {lab=VSS}
N 400 -80 490 -80 {lab=VSS}
N 670 -80 760 -80 {lab=VSS}
N 890 -80 980 -80 {lab=VSS}
N 1220 -80 1310 -80 {lab=VSS}
C {ipin.sym} 40 -240 0 0 {name=p1 lab=IN}
C {ipin.sym} 40 -200 0 0 {name=p2 lab=REF}
C {opin.sym} 1360 -150 0 0 {name=p3 lab=OUT}
C {ipin.sym} 40 -360 0 0 {name=p4 lab=VBP}
C {iopin.sym} 40 -420 0 1 {name=p5 lab=VDD}
C {iopin.sym} 40 0 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -360 0 0 {name=MT
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -240 0 0 {name=MI
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -240 0 1 {name=MR
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -80 0 0 {name=MXA
l=1.75u
w=0.9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -80 0 0 {name=MDA
l=1.75u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -80 0 1 {name=MDB
l=1.75u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -80 0 1 {name=MXB
l=1.75u
w=0.9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=MO
l=1.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MS
l=3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 -300 0 0 {name=p7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -150 0 0 {name=p8 sig_type=std_logic lab=A}
C {lab_pin.sym} 980 -150 0 1 {name=p9 sig_type=std_logic lab=B}
C {lab_pin.sym} 110 -80 0 0 {name=p10 sig_type=std_logic lab=B}
C {lab_pin.sym} 1050 -80 0 1 {name=p11 sig_type=std_logic lab=A}
C {lab_pin.sym} 1150 -80 0 0 {name=p12 sig_type=std_logic lab=A}
C {lab_pin.sym} 830 -240 0 1 {name=p13 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1150 -240 0 0 {name=p14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 670 -360 0 1 {name=p15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 490 -240 0 1 {name=p16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 670 -240 0 0 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 -240 0 1 {name=p18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -80 0 1 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 490 -80 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 -80 0 0 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 890 -80 0 0 {name=p22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 -80 0 1 {name=p23 sig_type=std_logic lab=VSS}
