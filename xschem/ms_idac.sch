v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 5400 0 0 0 {name=p1 lab=ELEC}
C {ipin.sym} 100 170 0 0 {name=p2 lab=IN_IDAC}
C {ipin.sym} 100 -410 0 0 {name=p3 lab=IP_IDAC}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=D_7_H}
C {ipin.sym} -400 -180 0 0 {name=p10 lab=D_6_H}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=D_5_H}
C {ipin.sym} -400 -140 0 0 {name=p8 lab=D_4_H}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=D_3_H}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=D_2_H}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=D_1_H}
C {ipin.sym} -400 -60 0 0 {name=p4 lab=D_0_H}
C {ipin.sym} -400 -40 0 0 {name=p19 lab=D_7_HB}
C {ipin.sym} -400 -20 0 0 {name=p18 lab=D_6_HB}
C {ipin.sym} -400 0 0 0 {name=p17 lab=D_5_HB}
C {ipin.sym} -400 20 0 0 {name=p16 lab=D_4_HB}
C {ipin.sym} -400 40 0 0 {name=p15 lab=D_3_HB}
C {ipin.sym} -400 60 0 0 {name=p14 lab=D_2_HB}
C {ipin.sym} -400 80 0 0 {name=p13 lab=D_1_HB}
C {ipin.sym} -400 100 0 0 {name=p12 lab=D_0_HB}
C {ipin.sym} -400 120 0 0 {name=p20 lab=EN_C_H}
C {ipin.sym} -400 140 0 0 {name=p21 lab=EN_C_HB}
C {ipin.sym} -400 160 0 0 {name=p22 lab=EN_A_H}
C {ipin.sym} -400 180 0 0 {name=p23 lab=EN_A_HB}
C {iopin.sym} 100 -1000 0 1 {name=p24 lab=VDDH}
C {iopin.sym} 100 1000 0 1 {name=p25 lab=VSS}
N -400 -200 -340 -200 {}
C {lab_pin.sym} -340 -200 0 1 {name=l1 sig_type=std_logic lab=D_7_H}
N -400 -180 -340 -180 {}
C {lab_pin.sym} -340 -180 0 1 {name=l2 sig_type=std_logic lab=D_6_H}
N -400 -160 -340 -160 {}
C {lab_pin.sym} -340 -160 0 1 {name=l3 sig_type=std_logic lab=D_5_H}
N -400 -140 -340 -140 {}
C {lab_pin.sym} -340 -140 0 1 {name=l4 sig_type=std_logic lab=D_4_H}
N -400 -120 -340 -120 {}
C {lab_pin.sym} -340 -120 0 1 {name=l5 sig_type=std_logic lab=D_3_H}
N -400 -100 -340 -100 {}
C {lab_pin.sym} -340 -100 0 1 {name=l6 sig_type=std_logic lab=D_2_H}
N -400 -80 -340 -80 {}
C {lab_pin.sym} -340 -80 0 1 {name=l7 sig_type=std_logic lab=D_1_H}
N -400 -60 -340 -60 {}
C {lab_pin.sym} -340 -60 0 1 {name=l8 sig_type=std_logic lab=D_0_H}
N -400 -40 -340 -40 {}
C {lab_pin.sym} -340 -40 0 1 {name=l9 sig_type=std_logic lab=D_7_HB}
N -400 -20 -340 -20 {}
C {lab_pin.sym} -340 -20 0 1 {name=l10 sig_type=std_logic lab=D_6_HB}
N -400 0 -340 0 {}
C {lab_pin.sym} -340 0 0 1 {name=l11 sig_type=std_logic lab=D_5_HB}
N -400 20 -340 20 {}
C {lab_pin.sym} -340 20 0 1 {name=l12 sig_type=std_logic lab=D_4_HB}
N -400 40 -340 40 {}
C {lab_pin.sym} -340 40 0 1 {name=l13 sig_type=std_logic lab=D_3_HB}
N -400 60 -340 60 {}
C {lab_pin.sym} -340 60 0 1 {name=l14 sig_type=std_logic lab=D_2_HB}
N -400 80 -340 80 {}
C {lab_pin.sym} -340 80 0 1 {name=l15 sig_type=std_logic lab=D_1_HB}
N -400 100 -340 100 {}
C {lab_pin.sym} -340 100 0 1 {name=l16 sig_type=std_logic lab=D_0_HB}
N -400 120 -340 120 {}
C {lab_pin.sym} -340 120 0 1 {name=l17 sig_type=std_logic lab=EN_C_H}
N -400 140 -340 140 {}
C {lab_pin.sym} -340 140 0 1 {name=l18 sig_type=std_logic lab=EN_C_HB}
N -400 160 -340 160 {}
C {lab_pin.sym} -340 160 0 1 {name=l19 sig_type=std_logic lab=EN_A_H}
N -400 180 -340 180 {}
C {lab_pin.sym} -340 180 0 1 {name=l20 sig_type=std_logic lab=EN_A_HB}
N 100 -1000 5160 -1000 {}
N 100 1000 5160 1000 {}
T {Source reference diode} 200 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=MNRC
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {5 x 5 units in series and parallel, 0.2 % sigma
against the array. Segments 1.1 % narrow for the
extra current a stack carries in the model} 390 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 320 0 0 {name=MNR8
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of the stack, as MPR1} 390 -805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MNR7
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of the stack, as MPR1} 390 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 480 0 0 {name=MNR6
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of the stack, as MPR1} 390 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 560 0 0 {name=MNR5
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of the stack, as MPR1} 390 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 640 0 0 {name=MNR4
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {one cascode unit, so XPR sits at the array's drain voltage} 390 -485 0 0 0.2 0.2 {}
N 320 -910 320 -1000 {}
N 320 -850 320 -830 {}
C {lab_wire.sym} 320 -830 0 0 {name=l21 sig_type=std_logic lab=PR1}
N 320 -770 320 -750 {}
C {lab_wire.sym} 320 -750 0 0 {name=l22 sig_type=std_logic lab=PR2}
N 320 -690 320 -670 {}
C {lab_wire.sym} 320 -670 0 0 {name=l23 sig_type=std_logic lab=PR3}
N 320 -610 320 -590 {}
C {lab_wire.sym} 320 -590 0 0 {name=l24 sig_type=std_logic lab=PR4}
N 320 -530 320 -510 {}
C {lab_wire.sym} 320 -510 0 0 {name=l25 sig_type=std_logic lab=XPR}
N 320 -450 320 -410 {}
N 320 -410 240 -410 {}
N 240 -410 100 -410 {}
N 240 -410 240 -560 {}
N 240 -560 240 -640 {}
N 240 -640 240 -720 {}
N 240 -720 240 -800 {}
N 240 -800 240 -880 {}
N 240 -880 240 -960 {}
N 280 -560 240 -560 {}
N 280 -640 240 -640 {}
N 280 -720 240 -720 {}
N 280 -800 240 -800 {}
N 280 -880 240 -880 {}
N 240 -960 5300 -960 {}
N 280 -480 280 -430 {}
N 280 -430 1140 -430 {}
N 1140 -430 1500 -430 {}
C {lab_wire.sym} 1140 -430 0 0 {name=l26 sig_type=std_logic lab=VCP}
N 320 -480 360 -480 {}
N 320 -560 360 -560 {}
N 320 -640 360 -640 {}
N 320 -720 360 -720 {}
N 320 -800 360 -800 {}
N 320 -880 360 -880 {}
N 360 -480 360 -560 {}
N 360 -560 360 -640 {}
N 360 -640 360 -720 {}
N 360 -720 360 -800 {}
N 360 -800 360 -880 {}
N 360 -880 360 -1000 {}
T {Source cascode bias} 820 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 720 0 0 {name=MNR3
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {weak diode, VCP one cascode VSG
plus 0.4 V below VDDH} 970 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MNR2
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {eighth of a sink unit, 0.5 uA} 970 -535 0 0 0.2 0.2 {}
N 900 -710 900 -1000 {}
N 900 -680 940 -680 {}
N 940 -680 940 -1000 {}
N 900 -650 900 -600 {}
N 900 -600 900 -550 {}
N 860 -680 840 -680 {}
N 840 -680 840 -600 {}
N 840 -600 900 -600 {}
N 900 -600 1140 -600 {}
N 860 -520 820 -520 {}
C {lab_pin.sym} 820 -520 0 0 {name=l27 sig_type=std_logic lab=IN_IDAC}
N 900 -490 900 -470 {}
N 900 -520 940 -520 {}
N 940 -520 940 -470 {}
N 940 -470 900 -470 {}
C {lab_pin.sym} 900 -470 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 880 0 0 {name=MNR1
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {gate capacitor, 10 pF, holds VCP
while the cascode gates charge} 1290 -755 0 0 0.2 0.2 {}
N 1140 -600 1140 -430 {}
N 1140 -600 1140 -680 {}
N 1140 -680 1180 -680 {}
N 1220 -710 1220 -1000 {}
N 1220 -680 1260 -680 {}
N 1220 -650 1260 -650 {}
N 1260 -650 1260 -680 {}
N 1260 -680 1260 -1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 280 0 0 {name=MPBN
l=1.5u
w=0.75u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {enable pass, wide so VCP_ON
follows the decoupled VCP} 1570 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 440 0 0 {name=MNB
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {holds the bit gates off
while EN_A is low} 1570 -655 0 0 0.2 0.2 {}
N 1500 -450 1500 -430 {}
N 1500 -510 1500 -520 {}
N 1500 -520 1500 -610 {}
N 1500 -670 1500 -1000 {}
N 1500 -520 5300 -520 {}
C {lab_wire.sym} 1500 -520 0 0 {name=l29 sig_type=std_logic lab=VCP_ON}
N 1460 -480 1420 -480 {}
C {lab_pin.sym} 1420 -480 0 0 {name=l30 sig_type=std_logic lab=EN_A_HB}
N 1460 -640 1420 -640 {}
C {lab_pin.sym} 1420 -640 0 0 {name=l31 sig_type=std_logic lab=EN_A_H}
N 1500 -480 1540 -480 {}
N 1540 -480 1540 -640 {}
N 1500 -640 1540 -640 {}
N 1540 -640 1540 -1000 {}
T {Sink reference diode} 200 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 440 0 0 {name=MCN
l=10u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {one cascode unit, so XNR sits at the array's drain voltage} 390 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 260 0 0 {name=MNEN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {8 x 8 units in series and parallel, 0.3 % sigma
against the array. Segments 0.8 % narrow for the
extra current a stack carries in the model} 390 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 640 0 0 {name=MNENB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of the stack, as MNR8} 390 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 560 0 0 {name=MNS0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of the stack, as MNR8} 390 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 660 0 0 {name=MND0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of the stack, as MNR8} 390 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 880 0 0 {name=MNM0
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of the stack, as MNR8} 390 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 760 0 0 {name=MNC0
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of the stack, as MNR8} 390 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 560 0 0 {name=MNS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of the stack, as MNR8} 390 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 660 0 0 {name=MND1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of the stack, as MNR8} 390 875 0 0 0.2 0.2 {}
N 320 210 320 170 {}
N 320 170 240 170 {}
N 240 170 100 170 {}
N 320 270 320 290 {}
C {lab_wire.sym} 320 290 0 0 {name=l32 sig_type=std_logic lab=XNR}
N 320 350 320 370 {}
C {lab_wire.sym} 320 370 0 0 {name=l33 sig_type=std_logic lab=NR7}
N 320 430 320 450 {}
C {lab_wire.sym} 320 450 0 0 {name=l34 sig_type=std_logic lab=NR6}
N 320 510 320 530 {}
C {lab_wire.sym} 320 530 0 0 {name=l35 sig_type=std_logic lab=NR5}
N 320 590 320 610 {}
C {lab_wire.sym} 320 610 0 0 {name=l36 sig_type=std_logic lab=NR4}
N 320 670 320 690 {}
C {lab_wire.sym} 320 690 0 0 {name=l37 sig_type=std_logic lab=NR3}
N 320 750 320 770 {}
C {lab_wire.sym} 320 770 0 0 {name=l38 sig_type=std_logic lab=NR2}
N 320 830 320 850 {}
C {lab_wire.sym} 320 850 0 0 {name=l39 sig_type=std_logic lab=NR1}
N 320 910 320 1000 {}
N 240 170 240 320 {}
N 240 320 240 400 {}
N 240 400 240 480 {}
N 240 480 240 560 {}
N 240 560 240 640 {}
N 240 640 240 720 {}
N 240 720 240 800 {}
N 240 800 240 880 {}
N 240 880 240 960 {}
N 280 320 240 320 {}
N 280 400 240 400 {}
N 280 480 240 480 {}
N 280 560 240 560 {}
N 280 640 240 640 {}
N 280 720 240 720 {}
N 280 800 240 800 {}
N 280 880 240 880 {}
N 240 960 5300 960 {}
N 280 240 280 190 {}
N 280 190 1140 190 {}
N 1140 190 1500 190 {}
C {lab_wire.sym} 1140 190 0 0 {name=l40 sig_type=std_logic lab=VCN}
N 320 240 360 240 {}
N 320 320 360 320 {}
N 320 400 360 400 {}
N 320 480 360 480 {}
N 320 560 360 560 {}
N 320 640 360 640 {}
N 320 720 360 720 {}
N 320 800 360 800 {}
N 320 880 360 880 {}
N 360 240 360 320 {}
N 360 320 360 400 {}
N 360 400 360 480 {}
N 360 480 360 560 {}
N 360 560 360 640 {}
N 360 640 360 720 {}
N 360 720 360 800 {}
N 360 800 360 880 {}
N 360 880 360 1000 {}
T {Sink cascode bias} 820 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 880 0 0 {name=MNM1
l=2u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {eighth of a source unit, 0.5 uA} 970 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 760 0 0 {name=MNC1
l=0.5u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {weak diode, VCN one cascode VGS
plus 0.4 V above VSS} 970 425 0 0 0.2 0.2 {}
N 900 250 900 230 {}
N 900 280 940 280 {}
N 940 280 940 230 {}
N 940 230 900 230 {}
C {lab_pin.sym} 900 230 0 0 {name=l41 sig_type=std_logic lab=VDDH}
N 860 280 820 280 {}
C {lab_pin.sym} 820 280 0 0 {name=l42 sig_type=std_logic lab=IP_IDAC}
N 900 310 900 360 {}
N 900 360 900 410 {}
N 860 440 840 440 {}
N 840 440 840 360 {}
N 840 360 900 360 {}
N 900 360 1140 360 {}
N 900 470 900 1000 {}
N 900 440 940 440 {}
N 940 440 940 1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 560 0 0 {name=MNS2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {gate capacitor, 10 pF, holds VCN
while the cascode gates charge} 1290 425 0 0 0.2 0.2 {}
N 1140 360 1140 190 {}
N 1140 360 1140 440 {}
N 1140 440 1180 440 {}
N 1220 410 1260 410 {}
N 1220 440 1260 440 {}
N 1260 410 1260 440 {}
N 1260 440 1260 1000 {}
N 1220 470 1220 1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 660 0 0 {name=MND2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {enable pass, wide so VCN_ON
follows the decoupled VCN} 1570 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 880 0 0 {name=MNM2
l=2u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {holds the bit gates off
while EN_C is low} 1570 625 0 0 0.2 0.2 {}
N 1500 230 1500 190 {}
N 1500 290 1500 520 {}
N 1500 520 1500 610 {}
N 1500 670 1500 1000 {}
N 1500 520 5300 520 {}
C {lab_wire.sym} 1500 520 0 0 {name=l43 sig_type=std_logic lab=VCN_ON}
N 1460 260 1420 260 {}
C {lab_pin.sym} 1420 260 0 0 {name=l44 sig_type=std_logic lab=EN_C_H}
N 1460 640 1420 640 {}
C {lab_pin.sym} 1420 640 0 0 {name=l45 sig_type=std_logic lab=EN_C_HB}
N 1500 260 1540 260 {}
N 1540 260 1540 640 {}
N 1500 640 1540 640 {}
N 1540 640 1540 1000 {}
T {Source bits} 1800 -1100 0 0 0.3 0.3 {}
T {Sink bits} 1800 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 760 0 0 {name=MNC2
l=0.5u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {turns the cascode off} 1740 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 560 0 0 {name=MNS3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {bit pass, gate load only} 1740 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 660 0 0 {name=MND3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {4 uA unit, W/L 4 for VSDSAT 0.23 V at 85 C,
L 1.5 um so the output settles to 1 % within 1.2 us} 2050 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 880 0 0 {name=MNM3
l=2u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {cascode unit, VSDSAT 0.19 V at 85 C,
switched by its gate} 2050 -775 0 0 0.2 0.2 {}
N 1820 -530 1820 -520 {}
N 1820 -590 1820 -610 {}
N 1820 -610 1820 -630 {}
N 1820 -610 1900 -610 {}
N 1900 -610 1900 -760 {}
N 1900 -760 1940 -760 {}
C {lab_wire.sym} 1900 -610 0 0 {name=l51 sig_type=std_logic lab=GP0}
N 1780 -660 1740 -660 {}
C {lab_pin.sym} 1740 -660 0 0 {name=l52 sig_type=std_logic lab=D_0_H}
N 1780 -560 1740 -560 {}
C {lab_pin.sym} 1740 -560 0 0 {name=l53 sig_type=std_logic lab=D_0_HB}
N 1820 -690 1820 -710 {}
N 1820 -710 1860 -710 {}
N 1820 -710 1780 -710 {}
C {lab_pin.sym} 1780 -710 0 0 {name=l54 sig_type=std_logic lab=VDDH}
N 1820 -560 1860 -560 {}
N 1860 -560 1860 -660 {}
N 1820 -660 1860 -660 {}
N 1860 -660 1860 -710 {}
N 1980 -730 1980 0 {}
N 1980 -850 1980 -790 {}
C {lab_wire.sym} 1980 -790 0 0 {name=l55 sig_type=std_logic lab=XP0}
N 1980 -910 1980 -1000 {}
N 1940 -880 1940 -960 {}
N 1980 -760 2000 -760 {}
N 1980 -880 2000 -880 {}
N 2000 -760 2000 -880 {}
N 2000 -880 2000 -1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 760 0 0 {name=MNC3
l=0.5u
w=16u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {bit pass, gate load only} 1740 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 560 0 0 {name=MNS4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {turns the cascode off} 1740 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 660 0 0 {name=MND4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {cascode unit, VDSAT 0.17 V at 85 C,
switched by its gate} 2050 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3860 880 0 0 {name=MNM4
l=2u
w=64u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {4 uA unit, W/L 2 for VDSAT 0.23 V at 85 C,
L 2 um so the output settles to 1 % within 1.2 us} 2050 865 0 0 0.2 0.2 {}
N 1820 530 1820 520 {}
N 1820 590 1820 610 {}
N 1820 610 1820 630 {}
N 1820 610 1900 610 {}
N 1900 610 1900 760 {}
N 1900 760 1940 760 {}
C {lab_wire.sym} 1900 610 0 0 {name=l56 sig_type=std_logic lab=GN0}
N 1780 560 1740 560 {}
C {lab_pin.sym} 1740 560 0 0 {name=l57 sig_type=std_logic lab=D_0_H}
N 1780 660 1740 660 {}
C {lab_pin.sym} 1740 660 0 0 {name=l58 sig_type=std_logic lab=D_0_HB}
N 1820 690 1820 710 {}
N 1820 710 1860 710 {}
N 1820 710 1780 710 {}
C {lab_pin.sym} 1780 710 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 1820 560 1860 560 {}
N 1860 560 1860 660 {}
N 1820 660 1860 660 {}
N 1860 660 1860 710 {}
N 1980 730 1980 0 {}
N 1980 790 1980 850 {}
C {lab_wire.sym} 1980 790 0 0 {name=l60 sig_type=std_logic lab=XN0}
N 1980 910 1980 1000 {}
N 1940 880 1940 960 {}
N 1980 760 2000 760 {}
N 1980 880 2000 880 {}
N 2000 760 2000 880 {}
N 2000 880 2000 1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3860 760 0 0 {name=MNC4
l=0.5u
w=32u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {turns the cascode off} 2380 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4120 560 0 0 {name=MNS5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {bit pass, gate load only} 2380 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4120 660 0 0 {name=MND5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {2 units} 2690 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 880 0 0 {name=MNM5
l=2u
w=128u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {2 cascode units} 2690 -775 0 0 0.2 0.2 {}
N 2460 -530 2460 -520 {}
N 2460 -590 2460 -610 {}
N 2460 -610 2460 -630 {}
N 2460 -610 2540 -610 {}
N 2540 -610 2540 -760 {}
N 2540 -760 2580 -760 {}
C {lab_wire.sym} 2540 -610 0 0 {name=l61 sig_type=std_logic lab=GP1}
N 2420 -660 2380 -660 {}
C {lab_pin.sym} 2380 -660 0 0 {name=l62 sig_type=std_logic lab=D_1_H}
N 2420 -560 2380 -560 {}
C {lab_pin.sym} 2380 -560 0 0 {name=l63 sig_type=std_logic lab=D_1_HB}
N 2460 -690 2460 -710 {}
N 2460 -710 2500 -710 {}
N 2460 -710 2420 -710 {}
C {lab_pin.sym} 2420 -710 0 0 {name=l64 sig_type=std_logic lab=VDDH}
N 2460 -560 2500 -560 {}
N 2500 -560 2500 -660 {}
N 2460 -660 2500 -660 {}
N 2500 -660 2500 -710 {}
N 2620 -730 2620 0 {}
N 2620 -850 2620 -790 {}
C {lab_wire.sym} 2620 -790 0 0 {name=l65 sig_type=std_logic lab=XP1}
N 2620 -910 2620 -1000 {}
N 2580 -880 2580 -960 {}
N 2620 -760 2640 -760 {}
N 2620 -880 2640 -880 {}
N 2640 -760 2640 -880 {}
N 2640 -880 2640 -1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 760 0 0 {name=MNC5
l=0.5u
w=64u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {bit pass, gate load only} 2380 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4540 560 0 0 {name=MNS6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {turns the cascode off} 2380 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4540 660 0 0 {name=MND6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {2 cascode units} 2690 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 880 0 0 {name=MNM6
l=2u
w=256u
ng=64
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {2 units} 2690 865 0 0 0.2 0.2 {}
N 2460 530 2460 520 {}
N 2460 590 2460 610 {}
N 2460 610 2460 630 {}
N 2460 610 2540 610 {}
N 2540 610 2540 760 {}
N 2540 760 2580 760 {}
C {lab_wire.sym} 2540 610 0 0 {name=l66 sig_type=std_logic lab=GN1}
N 2420 560 2380 560 {}
C {lab_pin.sym} 2380 560 0 0 {name=l67 sig_type=std_logic lab=D_1_H}
N 2420 660 2380 660 {}
C {lab_pin.sym} 2380 660 0 0 {name=l68 sig_type=std_logic lab=D_1_HB}
N 2460 690 2460 710 {}
N 2460 710 2500 710 {}
N 2460 710 2420 710 {}
C {lab_pin.sym} 2420 710 0 0 {name=l69 sig_type=std_logic lab=VSS}
N 2460 560 2500 560 {}
N 2500 560 2500 660 {}
N 2460 660 2500 660 {}
N 2500 660 2500 710 {}
N 2620 730 2620 0 {}
N 2620 790 2620 850 {}
C {lab_wire.sym} 2620 790 0 0 {name=l70 sig_type=std_logic lab=XN1}
N 2620 910 2620 1000 {}
N 2580 880 2580 960 {}
N 2620 760 2640 760 {}
N 2620 880 2640 880 {}
N 2640 760 2640 880 {}
N 2640 880 2640 1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 760 0 0 {name=MNC6
l=0.5u
w=128u
ng=64
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {turns the cascode off} 2800 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4960 560 0 0 {name=MNS7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {bit pass, gate load only} 2800 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4960 660 0 0 {name=MND7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {4 units} 3110 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 880 0 0 {name=MNM7
l=2u
w=512u
ng=128
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {4 cascode units} 3110 -775 0 0 0.2 0.2 {}
N 2880 -530 2880 -520 {}
N 2880 -590 2880 -610 {}
N 2880 -610 2880 -630 {}
N 2880 -610 2960 -610 {}
N 2960 -610 2960 -760 {}
N 2960 -760 3000 -760 {}
C {lab_wire.sym} 2960 -610 0 0 {name=l71 sig_type=std_logic lab=GP2}
N 2840 -660 2800 -660 {}
C {lab_pin.sym} 2800 -660 0 0 {name=l72 sig_type=std_logic lab=D_2_H}
N 2840 -560 2800 -560 {}
C {lab_pin.sym} 2800 -560 0 0 {name=l73 sig_type=std_logic lab=D_2_HB}
N 2880 -690 2880 -710 {}
N 2880 -710 2920 -710 {}
N 2880 -710 2840 -710 {}
C {lab_pin.sym} 2840 -710 0 0 {name=l74 sig_type=std_logic lab=VDDH}
N 2880 -560 2920 -560 {}
N 2920 -560 2920 -660 {}
N 2880 -660 2920 -660 {}
N 2920 -660 2920 -710 {}
N 3040 -730 3040 0 {}
N 3040 -850 3040 -790 {}
C {lab_wire.sym} 3040 -790 0 0 {name=l75 sig_type=std_logic lab=XP2}
N 3040 -910 3040 -1000 {}
N 3000 -880 3000 -960 {}
N 3040 -760 3060 -760 {}
N 3040 -880 3060 -880 {}
N 3060 -760 3060 -880 {}
N 3060 -880 3060 -1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 760 0 0 {name=MNC7
l=0.5u
w=256u
ng=128
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {bit pass, gate load only} 2800 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -480 0 0 {name=MPRC
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {turns the cascode off} 2800 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -880 0 0 {name=MPR1
l=1.5u
w=29.67u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {4 cascode units} 3110 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -800 0 0 {name=MPR2
l=1.5u
w=29.67u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {4 units} 3110 865 0 0 0.2 0.2 {}
N 2880 530 2880 520 {}
N 2880 590 2880 610 {}
N 2880 610 2880 630 {}
N 2880 610 2960 610 {}
N 2960 610 2960 760 {}
N 2960 760 3000 760 {}
C {lab_wire.sym} 2960 610 0 0 {name=l76 sig_type=std_logic lab=GN2}
N 2840 560 2800 560 {}
C {lab_pin.sym} 2800 560 0 0 {name=l77 sig_type=std_logic lab=D_2_H}
N 2840 660 2800 660 {}
C {lab_pin.sym} 2800 660 0 0 {name=l78 sig_type=std_logic lab=D_2_HB}
N 2880 690 2880 710 {}
N 2880 710 2920 710 {}
N 2880 710 2840 710 {}
C {lab_pin.sym} 2840 710 0 0 {name=l79 sig_type=std_logic lab=VSS}
N 2880 560 2920 560 {}
N 2920 560 2920 660 {}
N 2880 660 2920 660 {}
N 2920 660 2920 710 {}
N 3040 730 3040 0 {}
N 3040 790 3040 850 {}
C {lab_wire.sym} 3040 790 0 0 {name=l80 sig_type=std_logic lab=XN2}
N 3040 910 3040 1000 {}
N 3000 880 3000 960 {}
N 3040 760 3060 760 {}
N 3040 880 3060 880 {}
N 3060 760 3060 880 {}
N 3060 880 3060 1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -720 0 0 {name=MPR3
l=1.5u
w=29.67u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {turns the cascode off} 3220 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -640 0 0 {name=MPR4
l=1.5u
w=29.67u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {bit pass, gate load only} 3220 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -560 0 0 {name=MPR5
l=1.5u
w=29.67u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {8 units} 3530 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -520 0 0 {name=MNBP
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {8 cascode units} 3530 -775 0 0 0.2 0.2 {}
N 3300 -530 3300 -520 {}
N 3300 -590 3300 -610 {}
N 3300 -610 3300 -630 {}
N 3300 -610 3380 -610 {}
N 3380 -610 3380 -760 {}
N 3380 -760 3420 -760 {}
C {lab_wire.sym} 3380 -610 0 0 {name=l81 sig_type=std_logic lab=GP3}
N 3260 -660 3220 -660 {}
C {lab_pin.sym} 3220 -660 0 0 {name=l82 sig_type=std_logic lab=D_3_H}
N 3260 -560 3220 -560 {}
C {lab_pin.sym} 3220 -560 0 0 {name=l83 sig_type=std_logic lab=D_3_HB}
N 3300 -690 3300 -710 {}
N 3300 -710 3340 -710 {}
N 3300 -710 3260 -710 {}
C {lab_pin.sym} 3260 -710 0 0 {name=l84 sig_type=std_logic lab=VDDH}
N 3300 -560 3340 -560 {}
N 3340 -560 3340 -660 {}
N 3300 -660 3340 -660 {}
N 3340 -660 3340 -710 {}
N 3460 -730 3460 0 {}
N 3460 -850 3460 -790 {}
C {lab_wire.sym} 3460 -790 0 0 {name=l85 sig_type=std_logic lab=XP3}
N 3460 -910 3460 -1000 {}
N 3420 -880 3420 -960 {}
N 3460 -760 3480 -760 {}
N 3460 -880 3480 -880 {}
N 3480 -760 3480 -880 {}
N 3480 -880 3480 -1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -680 0 0 {name=MPB
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {bit pass, gate load only} 3220 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -680 0 0 {name=MCP
l=10u
w=240u
ng=24
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {turns the cascode off} 3220 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -480 0 0 {name=MPEN
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {8 cascode units} 3530 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -640 0 0 {name=MPENB
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {8 units} 3530 865 0 0 0.2 0.2 {}
N 3300 530 3300 520 {}
N 3300 590 3300 610 {}
N 3300 610 3300 630 {}
N 3300 610 3380 610 {}
N 3380 610 3380 760 {}
N 3380 760 3420 760 {}
C {lab_wire.sym} 3380 610 0 0 {name=l86 sig_type=std_logic lab=GN3}
N 3260 560 3220 560 {}
C {lab_pin.sym} 3220 560 0 0 {name=l87 sig_type=std_logic lab=D_3_H}
N 3260 660 3220 660 {}
C {lab_pin.sym} 3220 660 0 0 {name=l88 sig_type=std_logic lab=D_3_HB}
N 3300 690 3300 710 {}
N 3300 710 3340 710 {}
N 3300 710 3260 710 {}
C {lab_pin.sym} 3260 710 0 0 {name=l89 sig_type=std_logic lab=VSS}
N 3300 560 3340 560 {}
N 3340 560 3340 660 {}
N 3300 660 3340 660 {}
N 3340 660 3340 710 {}
N 3460 730 3460 0 {}
N 3460 790 3460 850 {}
C {lab_wire.sym} 3460 790 0 0 {name=l90 sig_type=std_logic lab=XN3}
N 3460 910 3460 1000 {}
N 3420 880 3420 960 {}
N 3460 760 3480 760 {}
N 3460 880 3480 880 {}
N 3480 760 3480 880 {}
N 3480 880 3480 1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -560 0 0 {name=MPS0
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {turns the cascode off} 3640 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -660 0 0 {name=MPD0
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {bit pass, gate load only} 3640 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -880 0 0 {name=MPM0
l=1.5u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {16 units} 3950 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -760 0 0 {name=MPC0
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {16 cascode units} 3950 -775 0 0 0.2 0.2 {}
N 3720 -530 3720 -520 {}
N 3720 -590 3720 -610 {}
N 3720 -610 3720 -630 {}
N 3720 -610 3800 -610 {}
N 3800 -610 3800 -760 {}
N 3800 -760 3840 -760 {}
C {lab_wire.sym} 3800 -610 0 0 {name=l91 sig_type=std_logic lab=GP4}
N 3680 -660 3640 -660 {}
C {lab_pin.sym} 3640 -660 0 0 {name=l92 sig_type=std_logic lab=D_4_H}
N 3680 -560 3640 -560 {}
C {lab_pin.sym} 3640 -560 0 0 {name=l93 sig_type=std_logic lab=D_4_HB}
N 3720 -690 3720 -710 {}
N 3720 -710 3760 -710 {}
N 3720 -710 3680 -710 {}
C {lab_pin.sym} 3680 -710 0 0 {name=l94 sig_type=std_logic lab=VDDH}
N 3720 -560 3760 -560 {}
N 3760 -560 3760 -660 {}
N 3720 -660 3760 -660 {}
N 3760 -660 3760 -710 {}
N 3880 -730 3880 0 {}
N 3880 -850 3880 -790 {}
C {lab_wire.sym} 3880 -790 0 0 {name=l95 sig_type=std_logic lab=XP4}
N 3880 -910 3880 -1000 {}
N 3840 -880 3840 -960 {}
N 3880 -760 3900 -760 {}
N 3880 -880 3900 -880 {}
N 3900 -760 3900 -880 {}
N 3900 -880 3900 -1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -560 0 0 {name=MPS1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {bit pass, gate load only} 3640 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -660 0 0 {name=MPD1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {turns the cascode off} 3640 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -880 0 0 {name=MPM1
l=1.5u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {16 cascode units} 3950 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -760 0 0 {name=MPC1
l=0.5u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {16 units} 3950 865 0 0 0.2 0.2 {}
N 3720 530 3720 520 {}
N 3720 590 3720 610 {}
N 3720 610 3720 630 {}
N 3720 610 3800 610 {}
N 3800 610 3800 760 {}
N 3800 760 3840 760 {}
C {lab_wire.sym} 3800 610 0 0 {name=l96 sig_type=std_logic lab=GN4}
N 3680 560 3640 560 {}
C {lab_pin.sym} 3640 560 0 0 {name=l97 sig_type=std_logic lab=D_4_H}
N 3680 660 3640 660 {}
C {lab_pin.sym} 3640 660 0 0 {name=l98 sig_type=std_logic lab=D_4_HB}
N 3720 690 3720 710 {}
N 3720 710 3760 710 {}
N 3720 710 3680 710 {}
C {lab_pin.sym} 3680 710 0 0 {name=l99 sig_type=std_logic lab=VSS}
N 3720 560 3760 560 {}
N 3760 560 3760 660 {}
N 3720 660 3760 660 {}
N 3760 660 3760 710 {}
N 3880 730 3880 0 {}
N 3880 790 3880 850 {}
C {lab_wire.sym} 3880 790 0 0 {name=l100 sig_type=std_logic lab=XN4}
N 3880 910 3880 1000 {}
N 3840 880 3840 960 {}
N 3880 760 3900 760 {}
N 3880 880 3900 880 {}
N 3900 760 3900 880 {}
N 3900 880 3900 1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 -560 0 0 {name=MPS2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {turns the cascode off} 4060 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 -660 0 0 {name=MPD2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {bit pass, gate load only} 4060 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 -880 0 0 {name=MPM2
l=1.5u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {32 units} 4370 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 -760 0 0 {name=MPC2
l=0.5u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {32 cascode units} 4370 -775 0 0 0.2 0.2 {}
N 4140 -530 4140 -520 {}
N 4140 -590 4140 -610 {}
N 4140 -610 4140 -630 {}
N 4140 -610 4220 -610 {}
N 4220 -610 4220 -760 {}
N 4220 -760 4260 -760 {}
C {lab_wire.sym} 4220 -610 0 0 {name=l101 sig_type=std_logic lab=GP5}
N 4100 -660 4060 -660 {}
C {lab_pin.sym} 4060 -660 0 0 {name=l102 sig_type=std_logic lab=D_5_H}
N 4100 -560 4060 -560 {}
C {lab_pin.sym} 4060 -560 0 0 {name=l103 sig_type=std_logic lab=D_5_HB}
N 4140 -690 4140 -710 {}
N 4140 -710 4180 -710 {}
N 4140 -710 4100 -710 {}
C {lab_pin.sym} 4100 -710 0 0 {name=l104 sig_type=std_logic lab=VDDH}
N 4140 -560 4180 -560 {}
N 4180 -560 4180 -660 {}
N 4140 -660 4180 -660 {}
N 4180 -660 4180 -710 {}
N 4300 -730 4300 0 {}
N 4300 -850 4300 -790 {}
C {lab_wire.sym} 4300 -790 0 0 {name=l105 sig_type=std_logic lab=XP5}
N 4300 -910 4300 -1000 {}
N 4260 -880 4260 -960 {}
N 4300 -760 4320 -760 {}
N 4300 -880 4320 -880 {}
N 4320 -760 4320 -880 {}
N 4320 -880 4320 -1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -560 0 0 {name=MPS3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {bit pass, gate load only} 4060 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -660 0 0 {name=MPD3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {turns the cascode off} 4060 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 -880 0 0 {name=MPM3
l=1.5u
w=48u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {32 cascode units} 4370 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 -760 0 0 {name=MPC3
l=0.5u
w=32u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {32 units} 4370 865 0 0 0.2 0.2 {}
N 4140 530 4140 520 {}
N 4140 590 4140 610 {}
N 4140 610 4140 630 {}
N 4140 610 4220 610 {}
N 4220 610 4220 760 {}
N 4220 760 4260 760 {}
C {lab_wire.sym} 4220 610 0 0 {name=l106 sig_type=std_logic lab=GN5}
N 4100 560 4060 560 {}
C {lab_pin.sym} 4060 560 0 0 {name=l107 sig_type=std_logic lab=D_5_H}
N 4100 660 4060 660 {}
C {lab_pin.sym} 4060 660 0 0 {name=l108 sig_type=std_logic lab=D_5_HB}
N 4140 690 4140 710 {}
N 4140 710 4180 710 {}
N 4140 710 4100 710 {}
C {lab_pin.sym} 4100 710 0 0 {name=l109 sig_type=std_logic lab=VSS}
N 4140 560 4180 560 {}
N 4180 560 4180 660 {}
N 4140 660 4180 660 {}
N 4180 660 4180 710 {}
N 4300 730 4300 0 {}
N 4300 790 4300 850 {}
C {lab_wire.sym} 4300 790 0 0 {name=l110 sig_type=std_logic lab=XN5}
N 4300 910 4300 1000 {}
N 4260 880 4260 960 {}
N 4300 760 4320 760 {}
N 4300 880 4320 880 {}
N 4320 760 4320 880 {}
N 4320 880 4320 1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -560 0 0 {name=MPS4
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {turns the cascode off} 4480 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -660 0 0 {name=MPD4
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {bit pass, gate load only} 4480 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3860 -880 0 0 {name=MPM4
l=1.5u
w=96u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {64 units} 4790 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3860 -760 0 0 {name=MPC4
l=0.5u
w=64u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {64 cascode units} 4790 -775 0 0 0.2 0.2 {}
N 4560 -530 4560 -520 {}
N 4560 -590 4560 -610 {}
N 4560 -610 4560 -630 {}
N 4560 -610 4640 -610 {}
N 4640 -610 4640 -760 {}
N 4640 -760 4680 -760 {}
C {lab_wire.sym} 4640 -610 0 0 {name=l111 sig_type=std_logic lab=GP6}
N 4520 -660 4480 -660 {}
C {lab_pin.sym} 4480 -660 0 0 {name=l112 sig_type=std_logic lab=D_6_H}
N 4520 -560 4480 -560 {}
C {lab_pin.sym} 4480 -560 0 0 {name=l113 sig_type=std_logic lab=D_6_HB}
N 4560 -690 4560 -710 {}
N 4560 -710 4600 -710 {}
N 4560 -710 4520 -710 {}
C {lab_pin.sym} 4520 -710 0 0 {name=l114 sig_type=std_logic lab=VDDH}
N 4560 -560 4600 -560 {}
N 4600 -560 4600 -660 {}
N 4560 -660 4600 -660 {}
N 4600 -660 4600 -710 {}
N 4720 -730 4720 0 {}
N 4720 -850 4720 -790 {}
C {lab_wire.sym} 4720 -790 0 0 {name=l115 sig_type=std_logic lab=XP6}
N 4720 -910 4720 -1000 {}
N 4680 -880 4680 -960 {}
N 4720 -760 4740 -760 {}
N 4720 -880 4740 -880 {}
N 4740 -760 4740 -880 {}
N 4740 -880 4740 -1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4120 -560 0 0 {name=MPS5
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {bit pass, gate load only} 4480 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4120 -660 0 0 {name=MPD5
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {turns the cascode off} 4480 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -880 0 0 {name=MPM5
l=1.5u
w=192u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {64 cascode units} 4790 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -760 0 0 {name=MPC5
l=0.5u
w=128u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {64 units} 4790 865 0 0 0.2 0.2 {}
N 4560 530 4560 520 {}
N 4560 590 4560 610 {}
N 4560 610 4560 630 {}
N 4560 610 4640 610 {}
N 4640 610 4640 760 {}
N 4640 760 4680 760 {}
C {lab_wire.sym} 4640 610 0 0 {name=l116 sig_type=std_logic lab=GN6}
N 4520 560 4480 560 {}
C {lab_pin.sym} 4480 560 0 0 {name=l117 sig_type=std_logic lab=D_6_H}
N 4520 660 4480 660 {}
C {lab_pin.sym} 4480 660 0 0 {name=l118 sig_type=std_logic lab=D_6_HB}
N 4560 690 4560 710 {}
N 4560 710 4600 710 {}
N 4560 710 4520 710 {}
C {lab_pin.sym} 4520 710 0 0 {name=l119 sig_type=std_logic lab=VSS}
N 4560 560 4600 560 {}
N 4600 560 4600 660 {}
N 4560 660 4600 660 {}
N 4600 660 4600 710 {}
N 4720 730 4720 0 {}
N 4720 790 4720 850 {}
C {lab_wire.sym} 4720 790 0 0 {name=l120 sig_type=std_logic lab=XN6}
N 4720 910 4720 1000 {}
N 4680 880 4680 960 {}
N 4720 760 4740 760 {}
N 4720 880 4740 880 {}
N 4740 760 4740 880 {}
N 4740 880 4740 1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4540 -560 0 0 {name=MPS6
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {turns the cascode off} 4900 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4540 -660 0 0 {name=MPD6
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {bit pass, gate load only} 4900 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -880 0 0 {name=MPM6
l=1.5u
w=384u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {128 units} 5210 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -760 0 0 {name=MPC6
l=0.5u
w=256u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {128 cascode units} 5210 -775 0 0 0.2 0.2 {}
N 4980 -530 4980 -520 {}
N 4980 -590 4980 -610 {}
N 4980 -610 4980 -630 {}
N 4980 -610 5060 -610 {}
N 5060 -610 5060 -760 {}
N 5060 -760 5100 -760 {}
C {lab_wire.sym} 5060 -610 0 0 {name=l121 sig_type=std_logic lab=GP7}
N 4940 -660 4900 -660 {}
C {lab_pin.sym} 4900 -660 0 0 {name=l122 sig_type=std_logic lab=D_7_H}
N 4940 -560 4900 -560 {}
C {lab_pin.sym} 4900 -560 0 0 {name=l123 sig_type=std_logic lab=D_7_HB}
N 4980 -690 4980 -710 {}
N 4980 -710 5020 -710 {}
N 4980 -710 4940 -710 {}
C {lab_pin.sym} 4940 -710 0 0 {name=l124 sig_type=std_logic lab=VDDH}
N 4980 -560 5020 -560 {}
N 5020 -560 5020 -660 {}
N 4980 -660 5020 -660 {}
N 5020 -660 5020 -710 {}
N 5140 -730 5140 0 {}
N 5140 -850 5140 -790 {}
C {lab_wire.sym} 5140 -790 0 0 {name=l125 sig_type=std_logic lab=XP7}
N 5140 -910 5140 -1000 {}
N 5100 -880 5100 -960 {}
N 5140 -760 5160 -760 {}
N 5140 -880 5160 -880 {}
N 5160 -760 5160 -880 {}
N 5160 -880 5160 -1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4960 -560 0 0 {name=MPS7
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {bit pass, gate load only} 4900 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4960 -660 0 0 {name=MPD7
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {turns the cascode off} 4900 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5120 -880 0 0 {name=MPM7
l=1.5u
w=768u
ng=128
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {128 cascode units} 5210 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5120 -760 0 0 {name=MPC7
l=0.5u
w=512u
ng=128
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {128 units} 5210 865 0 0 0.2 0.2 {}
N 4980 530 4980 520 {}
N 4980 590 4980 610 {}
N 4980 610 4980 630 {}
N 4980 610 5060 610 {}
N 5060 610 5060 760 {}
N 5060 760 5100 760 {}
C {lab_wire.sym} 5060 610 0 0 {name=l126 sig_type=std_logic lab=GN7}
N 4940 560 4900 560 {}
C {lab_pin.sym} 4900 560 0 0 {name=l127 sig_type=std_logic lab=D_7_H}
N 4940 660 4900 660 {}
C {lab_pin.sym} 4900 660 0 0 {name=l128 sig_type=std_logic lab=D_7_HB}
N 4980 690 4980 710 {}
N 4980 710 5020 710 {}
N 4980 710 4940 710 {}
C {lab_pin.sym} 4940 710 0 0 {name=l129 sig_type=std_logic lab=VSS}
N 4980 560 5020 560 {}
N 5020 560 5020 660 {}
N 4980 660 5020 660 {}
N 5020 660 5020 710 {}
N 5140 730 5140 0 {}
N 5140 790 5140 850 {}
C {lab_wire.sym} 5140 790 0 0 {name=l130 sig_type=std_logic lab=XN7}
N 5140 910 5140 1000 {}
N 5100 880 5100 960 {}
N 5140 760 5160 760 {}
N 5140 880 5160 880 {}
N 5160 760 5160 880 {}
N 5160 880 5160 1000 {}
N 1980 0 2620 0 {}
N 2620 0 3040 0 {}
N 3040 0 3460 0 {}
N 3460 0 3880 0 {}
N 3880 0 4300 0 {}
N 4300 0 4720 0 {}
N 4720 0 5140 0 {}
N 5140 0 5300 0 {}
N 5300 0 5400 0 {}
T {Wire loads} 5240 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 5300 30 0 0 {name=CW1 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 5300 60 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {output bus across both arrays} 5320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5300 930 2 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 5300 900 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {sink mirror gate line} 5320 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5300 -930 0 0 {name=CW3 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 5300 -900 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {source mirror gate line} 5320 -915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5300 550 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 5300 580 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {sink cascode gate line} 5320 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5300 -490 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 5300 -460 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {source cascode gate line} 5320 -475 0 0 0.2 0.2 {}
