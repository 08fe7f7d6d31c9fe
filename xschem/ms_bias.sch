v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Input diode at 10 uA} 80 100 0 0 0.2 0.2 {}
T {cascode at 10 uA density, VDS 0.5 V for the stack} 500 145 0 0 0.2 0.2 {}
T {10 uA, L 30 um in three segments for 0.15 % sigma at 4 uA} 920 145 0 0 0.2 0.2 {}
T {segment of MN0, as MN0C} 1340 145 0 0 0.2 0.2 {}
T {segment of MN0, as MN0C} 1760 145 0 0 0.2 0.2 {}
T {Cascode bias voltages} 2180 100 0 0 0.2 0.2 {}
T {1 uA from the input, uncascoded} 2600 145 0 0 0.2 0.2 {}
T {weak diode, VCP a cascode VSG plus 0.5 V down} 3020 145 0 0 0.2 0.2 {}
T {copies the 1 uA of MPB} 80 345 0 0 0.2 0.2 {}
T {weak diode, VCN a cascode VGS plus 0.5 V up} 500 345 0 0 0.2 0.2 {}
T {NMOS outputs and PMOS feed} 920 300 0 0 0.2 0.2 {}
T {cascode, 4 uA} 1340 345 0 0 0.2 0.2 {}
T {IDAC source reference, 4 uA} 1760 345 0 0 0.2 0.2 {}
T {segment of MN1, as MN1C} 2180 345 0 0 0.2 0.2 {}
T {segment of MN1, as MN1C} 2600 345 0 0 0.2 0.2 {}
T {cascode, 1 uA} 3020 345 0 0 0.2 0.2 {}
T {balancing source reference, 1 uA} 80 545 0 0 0.2 0.2 {}
T {segment of MN2, as MN2C} 500 545 0 0 0.2 0.2 {}
T {segment of MN2, as MN2C} 920 545 0 0 0.2 0.2 {}
T {cascode, 2 uA} 1340 545 0 0 0.2 0.2 {}
T {quantizer reference, 2 uA} 1760 545 0 0 0.2 0.2 {}
T {segment of MN3, as MN3C} 2180 545 0 0 0.2 0.2 {}
T {segment of MN3, as MN3C} 2600 545 0 0 0.2 0.2 {}
T {cascode, 4 uA} 3020 545 0 0 0.2 0.2 {}
T {feeds the PMOS diode, matched to MN1 for the gain ratio} 80 745 0 0 0.2 0.2 {}
T {segment of MN4, as MN4C} 500 745 0 0 0.2 0.2 {}
T {segment of MN4, as MN4C} 920 745 0 0 0.2 0.2 {}
T {PMOS diode and outputs} 1340 700 0 0 0.2 0.2 {}
T {cascode at 4 uA density} 1760 745 0 0 0.2 0.2 {}
T {4 uA, L 20 um in two segments for 0.1 % sigma} 2180 745 0 0 0.2 0.2 {}
T {segment of MP0, as MP0A} 2600 745 0 0 0.2 0.2 {}
T {cascode, 4 uA} 3020 745 0 0 0.2 0.2 {}
T {IDAC sink reference, 4 uA} 80 945 0 0 0.2 0.2 {}
T {segment of MP1, as MP1A} 500 945 0 0 0.2 0.2 {}
T {cascode, 1 uA} 920 945 0 0 0.2 0.2 {}
T {balancing sink reference, 1 uA} 1340 945 0 0 0.2 0.2 {}
T {segment of MP2, as MP2A} 1760 945 0 0 0.2 0.2 {}
T {Wire loads} 2180 900 0 0 0.2 0.2 {}
T {reference line to its block} 2600 945 0 0 0.2 0.2 {}
T {reference line to its block} 3020 945 0 0 0.2 0.2 {}
T {reference line to its block} 80 1145 0 0 0.2 0.2 {}
T {reference line to its block} 500 1145 0 0 0.2 0.2 {}
T {reference line to its block} 920 1145 0 0 0.2 0.2 {}
C {ipin.sym} -300 100 0 0 {name=p1000 lab=IBIAS}
C {opin.sym} -300 120 0 0 {name=p1001 lab=IN_IDAC}
C {opin.sym} -300 140 0 0 {name=p1002 lab=IP_IDAC}
C {opin.sym} -300 160 0 0 {name=p1003 lab=IN_BAL}
C {opin.sym} -300 180 0 0 {name=p1004 lab=IP_BAL}
C {opin.sym} -300 200 0 0 {name=p1005 lab=IP_Q}
C {iopin.sym} -300 220 0 0 {name=p1006 lab=VDDH}
C {iopin.sym} -300 240 0 0 {name=p1007 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=MNC0
l=1u
w=12u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 100 0 0 {name=MN0C
l=10u
w=30u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 100 0 0 {name=MN0B
l=10u
w=30u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 100 0 0 {name=MN0A
l=10u
w=30u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 100 0 0 {name=MNB
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 100 0 0 {name=MPB
l=10u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 300 0 0 {name=MPB2
l=10u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 300 0 0 {name=MNB2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 300 0 0 {name=MNC1
l=1u
w=4.8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 300 0 0 {name=MN1C
l=10u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MN1B
l=10u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 300 0 0 {name=MN1A
l=10u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 300 0 0 {name=MNC2
l=1u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=MN2C
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 500 0 0 {name=MN2B
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 500 0 0 {name=MN2A
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 500 0 0 {name=MNC3
l=1u
w=2.4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 500 0 0 {name=MN3C
l=10u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 500 0 0 {name=MN3B
l=10u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 500 0 0 {name=MN3A
l=10u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 500 0 0 {name=MNC4
l=1u
w=4.8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 700 0 0 {name=MN4C
l=10u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 700 0 0 {name=MN4B
l=10u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 700 0 0 {name=MN4A
l=10u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 700 0 0 {name=MPC0
l=1u
w=14u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 700 0 0 {name=MP0A
l=10u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 700 0 0 {name=MP0B
l=10u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 700 0 0 {name=MPC1
l=1u
w=14u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 900 0 0 {name=MP1A
l=10u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 900 0 0 {name=MP1B
l=10u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 900 0 0 {name=MPC2
l=1u
w=3.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 900 0 0 {name=MP2A
l=10u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 900 0 0 {name=MP2B
l=10u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2620 900 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3040 900 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 1100 0 0 {name=CW3 model=cparasitic C=100f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 1100 0 0 {name=CW4 model=cparasitic C=100f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 940 1100 0 0 {name=CW5 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 500 100 0 0 {name=p1 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 540 70 0 1 {name=p2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 130 0 1 {name=p3 sig_type=std_logic lab=XN0}
C {lab_pin.sym} 540 100 0 1 {name=p4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=p5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 960 70 0 1 {name=p6 sig_type=std_logic lab=XN0}
C {lab_pin.sym} 960 130 0 1 {name=p7 sig_type=std_logic lab=MN0_2}
C {lab_pin.sym} 960 100 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 100 0 0 {name=p9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1380 70 0 1 {name=p10 sig_type=std_logic lab=MN0_2}
C {lab_pin.sym} 1380 130 0 1 {name=p11 sig_type=std_logic lab=MN0_1}
C {lab_pin.sym} 1380 100 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 100 0 0 {name=p13 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1800 70 0 1 {name=p14 sig_type=std_logic lab=MN0_1}
C {lab_pin.sym} 1800 130 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 100 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 100 0 0 {name=p17 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2640 70 0 1 {name=p18 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2640 130 0 1 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 100 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 100 0 0 {name=p21 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3060 70 0 1 {name=p22 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3060 130 0 1 {name=p23 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3060 100 0 1 {name=p24 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 80 300 0 0 {name=p25 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 120 270 0 1 {name=p26 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 330 0 1 {name=p27 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 120 300 0 1 {name=p28 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 300 0 0 {name=p29 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 540 270 0 1 {name=p30 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 540 330 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 300 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 300 0 0 {name=p33 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1380 270 0 1 {name=p34 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 1380 330 0 1 {name=p35 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 1380 300 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 300 0 0 {name=p37 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1800 270 0 1 {name=p38 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 1800 330 0 1 {name=p39 sig_type=std_logic lab=MN1_2}
C {lab_pin.sym} 1800 300 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 300 0 0 {name=p41 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2220 270 0 1 {name=p42 sig_type=std_logic lab=MN1_2}
C {lab_pin.sym} 2220 330 0 1 {name=p43 sig_type=std_logic lab=MN1_1}
C {lab_pin.sym} 2220 300 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 300 0 0 {name=p45 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2640 270 0 1 {name=p46 sig_type=std_logic lab=MN1_1}
C {lab_pin.sym} 2640 330 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 300 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 300 0 0 {name=p49 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3060 270 0 1 {name=p50 sig_type=std_logic lab=IP_BAL}
C {lab_pin.sym} 3060 330 0 1 {name=p51 sig_type=std_logic lab=XN2}
C {lab_pin.sym} 3060 300 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 500 0 0 {name=p53 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 470 0 1 {name=p54 sig_type=std_logic lab=XN2}
C {lab_pin.sym} 120 530 0 1 {name=p55 sig_type=std_logic lab=MN2_2}
C {lab_pin.sym} 120 500 0 1 {name=p56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 500 0 0 {name=p57 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 470 0 1 {name=p58 sig_type=std_logic lab=MN2_2}
C {lab_pin.sym} 540 530 0 1 {name=p59 sig_type=std_logic lab=MN2_1}
C {lab_pin.sym} 540 500 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=p61 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 960 470 0 1 {name=p62 sig_type=std_logic lab=MN2_1}
C {lab_pin.sym} 960 530 0 1 {name=p63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 500 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 500 0 0 {name=p65 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1380 470 0 1 {name=p66 sig_type=std_logic lab=IP_Q}
C {lab_pin.sym} 1380 530 0 1 {name=p67 sig_type=std_logic lab=XN3}
C {lab_pin.sym} 1380 500 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 500 0 0 {name=p69 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1800 470 0 1 {name=p70 sig_type=std_logic lab=XN3}
C {lab_pin.sym} 1800 530 0 1 {name=p71 sig_type=std_logic lab=MN3_2}
C {lab_pin.sym} 1800 500 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 500 0 0 {name=p73 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2220 470 0 1 {name=p74 sig_type=std_logic lab=MN3_2}
C {lab_pin.sym} 2220 530 0 1 {name=p75 sig_type=std_logic lab=MN3_1}
C {lab_pin.sym} 2220 500 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 500 0 0 {name=p77 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2640 470 0 1 {name=p78 sig_type=std_logic lab=MN3_1}
C {lab_pin.sym} 2640 530 0 1 {name=p79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 500 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 500 0 0 {name=p81 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3060 470 0 1 {name=p82 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3060 530 0 1 {name=p83 sig_type=std_logic lab=XN4}
C {lab_pin.sym} 3060 500 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 700 0 0 {name=p85 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 670 0 1 {name=p86 sig_type=std_logic lab=XN4}
C {lab_pin.sym} 120 730 0 1 {name=p87 sig_type=std_logic lab=MN4_2}
C {lab_pin.sym} 120 700 0 1 {name=p88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 700 0 0 {name=p89 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 670 0 1 {name=p90 sig_type=std_logic lab=MN4_2}
C {lab_pin.sym} 540 730 0 1 {name=p91 sig_type=std_logic lab=MN4_1}
C {lab_pin.sym} 540 700 0 1 {name=p92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 700 0 0 {name=p93 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 960 670 0 1 {name=p94 sig_type=std_logic lab=MN4_1}
C {lab_pin.sym} 960 730 0 1 {name=p95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 700 0 1 {name=p96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 700 0 0 {name=p97 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1800 670 0 1 {name=p98 sig_type=std_logic lab=XP0}
C {lab_pin.sym} 1800 730 0 1 {name=p99 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1800 700 0 1 {name=p100 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2180 700 0 0 {name=p101 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2220 670 0 1 {name=p102 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2220 730 0 1 {name=p103 sig_type=std_logic lab=MP0_1}
C {lab_pin.sym} 2220 700 0 1 {name=p104 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2600 700 0 0 {name=p105 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2640 670 0 1 {name=p106 sig_type=std_logic lab=MP0_1}
C {lab_pin.sym} 2640 730 0 1 {name=p107 sig_type=std_logic lab=XP0}
C {lab_pin.sym} 2640 700 0 1 {name=p108 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3020 700 0 0 {name=p109 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3060 670 0 1 {name=p110 sig_type=std_logic lab=XP1}
C {lab_pin.sym} 3060 730 0 1 {name=p111 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 3060 700 0 1 {name=p112 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 80 900 0 0 {name=p113 sig_type=std_logic lab=PG}
C {lab_pin.sym} 120 870 0 1 {name=p114 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 930 0 1 {name=p115 sig_type=std_logic lab=MP1_1}
C {lab_pin.sym} 120 900 0 1 {name=p116 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 900 0 0 {name=p117 sig_type=std_logic lab=PG}
C {lab_pin.sym} 540 870 0 1 {name=p118 sig_type=std_logic lab=MP1_1}
C {lab_pin.sym} 540 930 0 1 {name=p119 sig_type=std_logic lab=XP1}
C {lab_pin.sym} 540 900 0 1 {name=p120 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 920 900 0 0 {name=p121 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 960 870 0 1 {name=p122 sig_type=std_logic lab=XP2}
C {lab_pin.sym} 960 930 0 1 {name=p123 sig_type=std_logic lab=IN_BAL}
C {lab_pin.sym} 960 900 0 1 {name=p124 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 900 0 0 {name=p125 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1380 870 0 1 {name=p126 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1380 930 0 1 {name=p127 sig_type=std_logic lab=MP2_1}
C {lab_pin.sym} 1380 900 0 1 {name=p128 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 900 0 0 {name=p129 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1800 870 0 1 {name=p130 sig_type=std_logic lab=MP2_1}
C {lab_pin.sym} 1800 930 0 1 {name=p131 sig_type=std_logic lab=XP2}
C {lab_pin.sym} 1800 900 0 1 {name=p132 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2620 870 0 1 {name=p133 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 2620 930 0 1 {name=p134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3040 870 0 1 {name=p135 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 3040 930 0 1 {name=p136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1070 0 1 {name=p137 sig_type=std_logic lab=IN_BAL}
C {lab_pin.sym} 100 1130 0 1 {name=p138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1070 0 1 {name=p139 sig_type=std_logic lab=IP_BAL}
C {lab_pin.sym} 520 1130 0 1 {name=p140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1070 0 1 {name=p141 sig_type=std_logic lab=IP_Q}
C {lab_pin.sym} 940 1130 0 1 {name=p142 sig_type=std_logic lab=VSS}
