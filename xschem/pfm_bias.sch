v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias of the PFM pixel array, with MOS decoupling on VBP and VBN} 40 -380 0 0 0.4 0.4 {}
N 40 -300 220 -300 {lab=VDD}
N 220 -300 460 -300 {lab=VDD}
N 220 -300 220 -250 {lab=VDD}
N 460 -300 460 -250 {lab=VDD}
N 260 -220 340 -220 {lab=VBP}
N 340 -220 420 -220 {lab=VBP}
N 340 -220 340 -160 {lab=VBP}
N 220 -190 220 -160 {lab=VBP}
N 40 -160 220 -160 {lab=VBP}
N 220 -160 340 -160 {lab=VBP}
N 460 -190 460 -150 {lab=VBN}
N 460 -150 460 -120 {lab=VBN}
N 460 -120 460 -90 {lab=VBN}
N 420 -120 460 -120 {lab=VBN}
N 420 -120 420 -60 {lab=VBN}
N 460 -150 640 -150 {lab=VBN}
N 40 0 460 0 {lab=VSS}
N 460 -30 460 0 {lab=VSS}
N 130 -220 220 -220 {lab=VDD}
N 460 -220 550 -220 {lab=VDD}
N 460 -60 550 -60 {lab=VSS}
N 100 -80 140 -80 {lab=VBP}
N 180 -110 180 -80 {lab=VDD}
N 180 -80 180 -50 {lab=VDD}
N 180 -80 230 -80 {lab=VDD}
N 700 -60 740 -60 {lab=VBN}
N 780 -90 780 -60 {lab=VSS}
N 780 -60 780 -30 {lab=VSS}
N 780 -60 830 -60 {lab=VSS}
C {iopin.sym} 40 -160 0 1 {name=p1 lab=VBP}
C {opin.sym} 640 -150 0 0 {name=p2 lab=VBN}
C {iopin.sym} 40 -300 0 1 {name=p3 lab=VDD}
C {iopin.sym} 40 0 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -220 0 1 {name=MBP
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -220 0 0 {name=MBC
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -60 0 0 {name=MBN
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 130 -220 0 0 {name=p5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 550 -220 0 1 {name=p6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 550 -60 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -80 0 0 {name=MCP
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -60 0 0 {name=MCN
l=2.5u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -80 0 0 {name=p8 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 230 -80 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -60 0 0 {name=p10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 830 -60 0 1 {name=p11 sig_type=std_logic lab=VSS}
