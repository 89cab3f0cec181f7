v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PFM pixel} 40 -600 0 0 0.4 0.4 {}
N 40 -520 600 -520 {lab=VDD}
N 600 -520 840 -520 {lab=VDD}
N 600 -520 600 -280 {lab=VDD}
N 840 -520 840 -290 {lab=VDD}
N 40 -480 260 -480 {lab=VR}
N 260 -480 260 -450 {lab=VR}
N 220 -420 220 -360 {lab=RST}
N 220 -360 220 -300 {lab=RST}
N 180 -360 220 -360 {lab=RST}
N 260 -390 260 -360 {lab=MID}
N 260 -360 260 -330 {lab=MID}
N 260 -360 300 -360 {lab=MID}
N 260 -270 260 -240 {lab=PD}
N 40 -240 260 -240 {lab=PD}
N 260 -240 520 -240 {lab=PD}
N 260 -240 260 -210 {lab=PD}
N 490 -200 520 -200 {lab=VTH}
N 490 -160 520 -160 {lab=VBP}
N 700 -200 740 -200 {lab=REL}
N 740 -200 800 -200 {lab=REL}
N 800 -260 800 -200 {lab=REL}
N 800 -200 800 -140 {lab=REL}
N 840 -230 840 -200 {lab=RST}
N 840 -200 1000 -200 {lab=RST}
N 1000 -200 1000 -140 {lab=RST}
N 1000 -140 1080 -140 {lab=RST}
N 1050 -280 1080 -280 {lab=ROW}
N 1120 -310 1120 -360 {lab=COL}
N 1120 -360 1280 -360 {lab=COL}
N 1120 -250 1120 -210 {lab=DRAIN}
N 1120 -210 1120 -170 {lab=DRAIN}
N 1120 -210 1160 -210 {lab=DRAIN}
N 40 0 260 0 {lab=VSS}
N 260 0 600 0 {lab=VSS}
N 600 0 840 0 {lab=VSS}
N 840 0 1120 0 {lab=VSS}
N 260 -150 260 0 {lab=VSS}
N 600 -120 600 0 {lab=VSS}
N 840 -110 840 0 {lab=VSS}
N 1120 -110 1120 0 {lab=VSS}
N 260 -420 350 -420 {lab=VSS}
N 260 -300 350 -300 {lab=VSS}
N 840 -260 930 -260 {lab=VDD}
N 840 -140 930 -140 {lab=VSS}
N 1120 -280 1210 -280 {lab=VSS}
N 1120 -140 1210 -140 {lab=VSS}
C {iopin.sym} 40 -240 0 1 {name=p1 lab=PD}
C {ipin.sym} 40 -480 0 0 {name=p2 lab=VR}
C {ipin.sym} 40 -160 0 0 {name=p3 lab=VTH}
C {ipin.sym} 40 -120 0 0 {name=p4 lab=VBP}
C {ipin.sym} 40 -80 0 0 {name=p5 lab=ROW}
C {opin.sym} 1280 -360 0 0 {name=p6 lab=COL}
C {iopin.sym} 40 -520 0 1 {name=p7 lab=VDD}
C {iopin.sym} 40 0 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -420 0 0 {name=M1A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -300 0 0 {name=M1B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/dantenna.sym} 260 -180 0 0 {name=D1
model=dantenna
l=3.60u
w=3.60u
spiceprefix=X
}
C {comparator.sym} 600 -200 0 0 {name=X1}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -260 0 0 {name=MP3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -140 0 0 {name=MN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -280 0 0 {name=M3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -140 0 0 {name=M2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -360 0 0 {name=p9 sig_type=std_logic lab=RST}
C {lab_pin.sym} 300 -360 0 1 {name=p10 sig_type=std_logic lab=MID}
C {lab_pin.sym} 490 -200 0 0 {name=p11 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 490 -160 0 0 {name=p12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 740 -200 0 0 {name=p13 sig_type=std_logic lab=REL}
C {lab_pin.sym} 1000 -200 0 0 {name=p14 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1050 -280 0 0 {name=p15 sig_type=std_logic lab=ROW}
C {lab_pin.sym} 1160 -210 0 1 {name=p16 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 350 -420 0 1 {name=p17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 -300 0 1 {name=p18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 930 -260 0 1 {name=p19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 930 -140 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1210 -280 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1210 -140 0 1 {name=p22 sig_type=std_logic lab=VSS}
T {X3: MP3 with the NMOS stack MN3, MN4 and the feedback MN5 from RST, a half Schmitt trigger} 760 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -140 0 0 {name=MN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MN5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 -170 0 1 {name=p23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1420 -170 0 1 {name=p24 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1380 -140 0 0 {name=p25 sig_type=std_logic lab=REL}
C {lab_pin.sym} 1420 -110 0 1 {name=p26 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1420 -140 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -330 0 1 {name=p28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=p29 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1420 -270 0 1 {name=p30 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1420 -300 0 1 {name=p31 sig_type=std_logic lab=VSS}
