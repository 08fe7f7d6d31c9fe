v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Equalize enable: EQ_H high while any DAC drives ELEC, and for about 130 ns after the last one stops} -100 -420 0 0 0.3 0.3 {}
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
T {NAND4 of the complements: X rises in a few ns when any enable rises} -100 -340 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 620 -120 0 1 {name=l17 sig_type=std_logic lab=X}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -240 0 0 {name=MDP
l=30u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 -270 1020 -300 {}
C {lab_pin.sym} 1020 -300 0 1 {name=l20 sig_type=std_logic lab=VDDH}
N 1020 -210 1020 -180 {}
C {lab_pin.sym} 1020 -180 0 1 {name=l21 sig_type=std_logic lab=Y}
N 980 -240 940 -240 {}
C {lab_pin.sym} 940 -240 0 0 {name=l22 sig_type=std_logic lab=X}
N 1020 -240 1060 -240 {}
C {lab_pin.sym} 1060 -240 0 1 {name=l23 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -20 0 0 {name=MDN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 -50 1020 -80 {}
C {lab_pin.sym} 1020 -80 0 1 {name=l24 sig_type=std_logic lab=Y}
N 1020 10 1020 40 {}
C {lab_pin.sym} 1020 40 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 980 -20 940 -20 {}
C {lab_pin.sym} 940 -20 0 0 {name=l26 sig_type=std_logic lab=X}
N 1020 -20 1060 -20 {}
C {lab_pin.sym} 1060 -20 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -130 0 0 {name=CD
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
N 1200 -160 1200 -190 {}
C {lab_pin.sym} 1200 -190 0 1 {name=l28 sig_type=std_logic lab=Y}
N 1200 -100 1200 -70 {}
C {lab_pin.sym} 1200 -70 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -240 0 0 {name=MOP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1420 -270 1420 -300 {}
C {lab_pin.sym} 1420 -300 0 1 {name=l30 sig_type=std_logic lab=VDDH}
N 1420 -210 1420 -180 {}
C {lab_pin.sym} 1420 -180 0 1 {name=l31 sig_type=std_logic lab=EQ_H}
N 1380 -240 1340 -240 {}
C {lab_pin.sym} 1340 -240 0 0 {name=l32 sig_type=std_logic lab=Y}
N 1420 -240 1460 -240 {}
C {lab_pin.sym} 1460 -240 0 1 {name=l33 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -20 0 0 {name=MON
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 -50 1420 -80 {}
C {lab_pin.sym} 1420 -80 0 1 {name=l34 sig_type=std_logic lab=EQ_H}
N 1420 10 1420 40 {}
C {lab_pin.sym} 1420 40 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1380 -20 1340 -20 {}
C {lab_pin.sym} 1340 -20 0 0 {name=l36 sig_type=std_logic lab=Y}
N 1420 -20 1460 -20 {}
C {lab_pin.sym} 1460 -20 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {opin.sym} 1700 -130 0 0 {name=p3 lab=EQ_H}
N 1600 -130 1700 -130 {}
C {lab_pin.sym} 1600 -130 0 0 {name=l38 sig_type=std_logic lab=EQ_H}
T {release delay: the 0.5u/30u pull-up charges Y (CD 8u x 8u MIM, about 0.1 pF) to the output
inverter's threshold: 117 to 155 ns at ff_hot to ss_cold (eq bench), long enough for ELEC and the first
stage's tail to settle after a DAC stops and short enough to leave 0.3 us to STROBE} 900 -460 0 0 0.2 0.2 {}
T {MDN 1u/0.45u: Y falls in about 1 ns, so EQ_H rises with the enable} 900 80 0 0 0.2 0.2 {}
T {MOP 2u/0.45u, MON 1u/0.45u: a sharp EQ_H edge into the eight switch gates and 30 fF of wire} 1300 80 0 0 0.2 0.2 {}
