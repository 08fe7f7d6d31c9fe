v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Equalize enable: EQ_H high while any DAC drives ELEC} -100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -230 20 -280 {}
N 20 -200 50 -200 {}
N 50 -200 50 -280 {}
N 20 -170 20 -120 {}
N -60 -200 -20 -200 {}
C {lab_pin.sym} -60 -200 0 0 {name=l1 sig_type=std_logic lab=EN_C_HB}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -200 0 0 {name=MP2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 180 -230 180 -280 {}
N 180 -200 210 -200 {}
N 210 -200 210 -280 {}
N 180 -170 180 -120 {}
N 100 -200 140 -200 {}
C {lab_pin.sym} 100 -200 0 0 {name=l2 sig_type=std_logic lab=EN_A_HB}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -200 0 0 {name=MP3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 340 -230 340 -280 {}
N 340 -200 370 -200 {}
N 370 -200 370 -280 {}
N 340 -170 340 -120 {}
N 260 -200 300 -200 {}
C {lab_pin.sym} 260 -200 0 0 {name=l3 sig_type=std_logic lab=PULL_HB}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -200 0 0 {name=MP4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 -230 500 -280 {}
N 500 -200 530 -200 {}
N 530 -200 530 -280 {}
N 500 -170 500 -120 {}
N 420 -200 460 -200 {}
C {lab_pin.sym} 420 -200 0 0 {name=l4 sig_type=std_logic lab=PUSH_HB}
T {pull-up any input low: EQ_H rises in a few ns into its 60 fF} -100 -340 0 0 0.2 0.2 {}
N -100 -280 560 -280 {}
N 20 -120 620 -120 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -40 0 0 {name=MN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 -70 620 -120 {}
N 620 -40 660 -40 {}
C {lab_pin.sym} 660 -40 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 540 -40 580 -40 {}
C {lab_pin.sym} 540 -40 0 0 {name=l6 sig_type=std_logic lab=PUSH_HB}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 40 0 0 {name=MN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 10 620 -10 {}
N 620 40 660 40 {}
C {lab_pin.sym} 660 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 540 40 580 40 {}
C {lab_pin.sym} 540 40 0 0 {name=l8 sig_type=std_logic lab=PULL_HB}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 120 0 0 {name=MN3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 90 620 70 {}
N 620 120 660 120 {}
C {lab_pin.sym} 660 120 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 540 120 580 120 {}
C {lab_pin.sym} 540 120 0 0 {name=l10 sig_type=std_logic lab=EN_A_HB}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 170 620 150 {}
N 620 200 660 200 {}
C {lab_pin.sym} 660 200 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 540 200 580 200 {}
C {lab_pin.sym} 540 200 0 0 {name=l12 sig_type=std_logic lab=EN_C_HB}
N 620 220 620 280 {}
T {four in series: twice the pull-ups' width} 700 20 0 0 0.2 0.2 {}
N -100 280 620 280 {}
C {iopin.sym} -100 -280 0 1 {name=p1 lab=VDDH}
C {iopin.sym} -100 280 0 1 {name=p2 lab=VSS}
C {opin.sym} 800 -120 0 0 {name=p3 lab=EQ_H}
N 620 -120 800 -120 {}
C {ipin.sym} -300 -100 0 0 {name=p4 lab=EN_C_HB}
N -300 -100 -240 -100 {}
C {lab_pin.sym} -240 -100 0 1 {name=l13 sig_type=std_logic lab=EN_C_HB}
C {ipin.sym} -300 -60 0 0 {name=p5 lab=EN_A_HB}
N -300 -60 -240 -60 {}
C {lab_pin.sym} -240 -60 0 1 {name=l14 sig_type=std_logic lab=EN_A_HB}
C {ipin.sym} -300 -20 0 0 {name=p6 lab=PULL_HB}
N -300 -20 -240 -20 {}
C {lab_pin.sym} -240 -20 0 1 {name=l15 sig_type=std_logic lab=PULL_HB}
C {ipin.sym} -300 20 0 0 {name=p7 lab=PUSH_HB}
N -300 20 -240 20 {}
C {lab_pin.sym} -240 20 0 1 {name=l16 sig_type=std_logic lab=PUSH_HB}
