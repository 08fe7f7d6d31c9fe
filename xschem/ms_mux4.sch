v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA0N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 1 {name=MA0P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -30 240 -30 {}
N 20 30 240 30 {}
N 20 0 50 0 {}
C {lab_pin.sym} 50 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 240 0 210 0 {}
C {lab_pin.sym} 210 0 0 0 {name=l7 sig_type=std_logic lab=VDDH}
N -20 0 -20 -110 {}
N 280 0 280 -90 {}
N 130 -150 130 -30 {}
C {ipin.sym} 1210 -150 0 0 {name=p47 lab=IN_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MA1N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 1 {name=MA1P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 380 -30 600 -30 {}
N 380 30 600 30 {}
N 380 0 410 0 {}
C {lab_pin.sym} 410 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 600 0 570 0 {}
C {lab_pin.sym} 570 0 0 0 {name=l19 sig_type=std_logic lab=VDDH}
N 340 0 340 -90 {}
N 640 0 640 -110 {}
N 490 -150 490 -30 {}
C {ipin.sym} 850 -150 0 0 {name=p35 lab=IN_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MB0N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 0 0 1 {name=MB0P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 -30 960 -30 {}
N 740 30 960 30 {}
N 740 0 770 0 {}
C {lab_pin.sym} 770 0 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 960 0 930 0 {}
C {lab_pin.sym} 930 0 0 0 {name=l31 sig_type=std_logic lab=VDDH}
N 700 0 700 -110 {}
N 1000 0 1000 -90 {}
N 850 -150 850 -30 {}
C {ipin.sym} 490 -150 0 0 {name=p23 lab=IN_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MB1N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 0 0 1 {name=MB1P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1100 -30 1320 -30 {}
N 1100 30 1320 30 {}
N 1100 0 1130 0 {}
C {lab_pin.sym} 1130 0 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 1320 0 1290 0 {}
C {lab_pin.sym} 1290 0 0 0 {name=l43 sig_type=std_logic lab=VDDH}
N 1060 0 1060 -90 {}
N 1360 0 1360 -110 {}
N 1210 -150 1210 -30 {}
C {ipin.sym} 130 -150 0 0 {name=p11 lab=IN_0}
N 130 30 130 90 {}
N 130 90 490 90 {}
N 490 90 490 30 {}
N 850 30 850 90 {}
N 850 90 1210 90 {}
N 1210 90 1210 30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 240 0 0 {name=MOAN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 240 0 1 {name=MOAP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 200 210 420 210 {}
N 200 270 420 270 {}
N 200 240 230 240 {}
C {lab_pin.sym} 230 240 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 420 240 390 240 {}
C {lab_pin.sym} 390 240 0 0 {name=l61 sig_type=std_logic lab=VDDH}
N 160 240 160 400 {}
N 460 240 460 380 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=MOBN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 240 0 1 {name=MOBP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 210 1140 210 {}
N 920 270 1140 270 {}
N 920 240 950 240 {}
C {lab_pin.sym} 950 240 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 1140 240 1110 240 {}
C {lab_pin.sym} 1110 240 0 0 {name=l71 sig_type=std_logic lab=VDDH}
N 880 240 880 380 {}
N 1180 240 1180 400 {}
N 310 90 310 210 {}
N 1030 90 1030 210 {}
N 310 270 310 330 {}
N 310 330 1030 330 {}
N 1030 330 1030 270 {}
N 1030 330 1400 330 {}
C {opin.sym} 1400 330 0 0 {name=p80 lab=T}
C {lab_wire.sym} 220 90 0 0 {name=l81 sig_type=std_logic lab=A}
C {lab_wire.sym} 940 90 0 0 {name=l82 sig_type=std_logic lab=B}
N -120 -90 1400 -90 {}
C {ipin.sym} -120 380 0 0 {name=p88 lab=S_1}
N -120 -110 1400 -110 {}
C {ipin.sym} -120 400 0 0 {name=p90 lab=S_1B}
N -120 380 1200 380 {}
C {ipin.sym} -120 -90 0 0 {name=p84 lab=S_0}
N -120 400 1200 400 {}
C {ipin.sym} -120 -110 0 0 {name=p86 lab=S_0B}
C {iopin.sym} -120 470 0 1 {name=p91 lab=VDDH}
C {iopin.sym} -120 500 0 1 {name=p92 lab=VSS}
T {Four-way tap mux: a tree of transmission gates, the first level picked by S_0, the second by S_1} -120 -260 0 0 0.3 0.3 {}
T {NMOS 1u/0.45u: carries no DC current, minimum} -120 -220 0 0 0.2 0.2 {}
T {PMOS 1u/0.45u: conducts at 1.65 V where the NMOS is weak} -120 -195 0 0 0.2 0.2 {}
