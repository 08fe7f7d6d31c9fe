v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 680 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 2960 420 0 0 {name=p2 lab=IN_IDAC}
C {opin.sym} 2960 500 0 0 {name=p3 lab=IP_IDAC}
C {opin.sym} 2960 340 0 0 {name=p4 lab=IN_BAL}
C {opin.sym} 2960 580 0 0 {name=p5 lab=IP_BAL}
C {opin.sym} 2960 660 0 0 {name=p6 lab=IP_Q}
C {iopin.sym} 0 -40 0 1 {name=p7 lab=VDDH}
C {iopin.sym} 0 1200 0 1 {name=p8 lab=VSS}
T {Cascode bias voltages} 560 -140 0 0 0.3 0.3 {}
T {PMOS diode and outputs} 1320 -140 0 0 0.3 0.3 {}
T {Input diode at 10 uA} 100 1240 0 0 0.3 0.3 {}
T {NMOS outputs and PMOS feed} 1320 1240 0 0 0.3 0.3 {}
T {Wire loads} 2660 250 0 0 0.3 0.3 {}
N 0 -40 2280 -40 {}
N 0 1200 2480 1200 {}
N 60 680 120 680 {}
N 120 680 220 680 {}
N 120 680 120 1120 {}
N 120 1120 2420 1120 {}
N 180 740 1040 740 {}
N 1040 740 2420 740 {}
C {lab_wire.sym} 1040 740 0 0 {name=l1 sig_type=std_logic lab=VCN}
N 660 300 2220 300 {}
C {lab_wire.sym} 660 300 0 0 {name=l2 sig_type=std_logic lab=VCP}
N 1340 20 2220 20 {}
C {lab_wire.sym} 1340 20 0 0 {name=l3 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MNC0
l=1u
w=12u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {cascode at 10 uA density, VDS 0.5 V for the stack} 290 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 880 0 0 {name=MN0C
l=10u
w=30u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {10 uA, L 30 um in three segments for 0.15 % sigma at 4 uA} 290 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 960 0 0 {name=MN0B
l=10u
w=30u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of MN0, as MN0C} 290 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1040 0 0 {name=MN0A
l=10u
w=30u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of MN0, as MN0C} 290 1025 0 0 0.2 0.2 {}
N 220 680 220 770 {}
N 180 800 180 740 {}
N 220 830 220 850 {}
C {lab_wire.sym} 220 850 0 0 {name=l4 sig_type=std_logic lab=XN0}
N 220 910 220 930 {}
C {lab_wire.sym} 220 930 0 0 {name=l5 sig_type=std_logic lab=MN0_2}
N 220 990 220 1010 {}
C {lab_wire.sym} 220 1010 0 0 {name=l6 sig_type=std_logic lab=MN0_1}
N 220 1070 220 1200 {}
N 180 880 180 960 {}
N 180 960 180 1040 {}
N 180 1040 180 1120 {}
N 220 800 240 800 {}
N 220 880 240 880 {}
N 220 960 240 960 {}
N 220 1040 240 1040 {}
N 240 800 240 880 {}
N 240 880 240 960 {}
N 240 960 240 1040 {}
N 240 1040 240 1200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=MNB
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1 uA from the input, uncascoded} 750 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 80 0 0 {name=MPB
l=10u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {weak diode, VCP a cascode VSG plus 0.5 V down} 750 65 0 0 0.2 0.2 {}
N 660 50 660 -40 {}
N 660 80 680 80 {}
N 680 80 680 -40 {}
N 620 80 620 140 {}
N 620 140 660 140 {}
N 660 110 660 140 {}
N 660 140 660 300 {}
N 660 300 660 1010 {}
N 620 1040 620 1120 {}
N 660 1070 660 1200 {}
N 660 1040 680 1040 {}
N 680 1040 680 1200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 80 0 0 {name=MPB2
l=10u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {copies the 1 uA of MPB} 1130 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1040 0 0 {name=MNB2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {weak diode, VCN a cascode VGS plus 0.5 V up} 1130 1025 0 0 0.2 0.2 {}
N 1040 50 1040 -40 {}
N 1040 80 1060 80 {}
N 1060 80 1060 -40 {}
N 1000 80 1000 300 {}
N 1040 110 1040 740 {}
N 1040 740 1040 1000 {}
N 1000 1040 1000 1000 {}
N 1000 1000 1040 1000 {}
N 1040 1000 1040 1010 {}
N 1040 1070 1040 1200 {}
N 1040 1040 1060 1040 {}
N 1060 1040 1060 1200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 800 0 0 {name=MNC1
l=1u
w=4.8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {4 uA, L 20 um in two segments for 0.1 % sigma} 1490 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 880 0 0 {name=MN1C
l=10u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of MP0, as MP0A} 1490 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 960 0 0 {name=MN1B
l=10u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {cascode at 4 uA density} 1490 225 0 0 0.2 0.2 {}
N 1420 50 1420 -40 {}
N 1420 110 1420 130 {}
C {lab_wire.sym} 1420 130 0 0 {name=l7 sig_type=std_logic lab=MP0_1}
N 1420 190 1420 210 {}
C {lab_wire.sym} 1420 210 0 0 {name=l8 sig_type=std_logic lab=XP0}
N 1420 270 1420 340 {}
N 1420 340 1420 770 {}
N 1420 340 1340 340 {}
N 1340 340 1340 20 {}
N 1380 20 1380 80 {}
N 1380 80 1380 160 {}
N 1380 240 1380 300 {}
N 1420 80 1440 80 {}
N 1420 160 1440 160 {}
N 1420 240 1440 240 {}
N 1440 240 1440 160 {}
N 1440 160 1440 80 {}
N 1440 80 1440 -40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 1040 0 0 {name=MN1A
l=10u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {cascode, 4 uA} 1490 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 800 0 0 {name=MNC2
l=1u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {feeds the PMOS diode, matched to MN1 for the gain ratio} 1490 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 880 0 0 {name=MN2C
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of MN4, as MN4C} 1490 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 960 0 0 {name=MN2B
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of MN4, as MN4C} 1490 1025 0 0 0.2 0.2 {}
N 1380 800 1380 740 {}
N 1420 830 1420 850 {}
C {lab_wire.sym} 1420 850 0 0 {name=l9 sig_type=std_logic lab=XN4}
N 1420 910 1420 930 {}
C {lab_wire.sym} 1420 930 0 0 {name=l10 sig_type=std_logic lab=MN4_2}
N 1420 990 1420 1010 {}
C {lab_wire.sym} 1420 1010 0 0 {name=l11 sig_type=std_logic lab=MN4_1}
N 1420 1070 1420 1200 {}
N 1380 880 1380 960 {}
N 1380 960 1380 1040 {}
N 1380 1040 1380 1120 {}
N 1420 800 1440 800 {}
N 1420 880 1440 880 {}
N 1420 960 1440 960 {}
N 1420 1040 1440 1040 {}
N 1440 800 1440 880 {}
N 1440 880 1440 960 {}
N 1440 960 1440 1040 {}
N 1440 1040 1440 1200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 1040 0 0 {name=MN2A
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {cascode, 4 uA} 1930 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 800 0 0 {name=MNC3
l=1u
w=2.4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {IDAC source reference, 4 uA} 1930 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 880 0 0 {name=MN3C
l=10u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of MN1, as MN1C} 1930 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 960 0 0 {name=MN3B
l=10u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of MN1, as MN1C} 1930 1025 0 0 0.2 0.2 {}
N 1820 800 1820 740 {}
N 1860 770 1860 500 {}
N 1860 500 2720 500 {}
N 1860 830 1860 850 {}
C {lab_wire.sym} 1860 850 0 0 {name=l12 sig_type=std_logic lab=XN1}
N 1860 910 1860 930 {}
C {lab_wire.sym} 1860 930 0 0 {name=l13 sig_type=std_logic lab=MN1_2}
N 1860 990 1860 1010 {}
C {lab_wire.sym} 1860 1010 0 0 {name=l14 sig_type=std_logic lab=MN1_1}
N 1860 1070 1860 1200 {}
N 1820 880 1820 960 {}
N 1820 960 1820 1040 {}
N 1820 1040 1820 1120 {}
N 1860 800 1880 800 {}
N 1860 880 1880 880 {}
N 1860 960 1880 960 {}
N 1860 1040 1880 1040 {}
N 1880 800 1880 880 {}
N 1880 880 1880 960 {}
N 1880 960 1880 1040 {}
N 1880 1040 1880 1200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 1040 0 0 {name=MN3A
l=10u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {cascode, 1 uA} 2210 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MNC4
l=1u
w=4.8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {balancing source reference, 1 uA} 2210 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 880 0 0 {name=MN4C
l=10u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of MN2, as MN2C} 2210 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 960 0 0 {name=MN4B
l=10u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment of MN2, as MN2C} 2210 1025 0 0 0.2 0.2 {}
N 2100 800 2100 740 {}
N 2140 770 2140 580 {}
N 2140 580 2720 580 {}
N 2140 830 2140 850 {}
C {lab_wire.sym} 2140 850 0 0 {name=l15 sig_type=std_logic lab=XN2}
N 2140 910 2140 930 {}
C {lab_wire.sym} 2140 930 0 0 {name=l16 sig_type=std_logic lab=MN2_2}
N 2140 990 2140 1010 {}
C {lab_wire.sym} 2140 1010 0 0 {name=l17 sig_type=std_logic lab=MN2_1}
N 2140 1070 2140 1200 {}
N 2100 880 2100 960 {}
N 2100 960 2100 1040 {}
N 2100 1040 2100 1120 {}
N 2140 800 2160 800 {}
N 2140 880 2160 880 {}
N 2140 960 2160 960 {}
N 2140 1040 2160 1040 {}
N 2160 800 2160 880 {}
N 2160 880 2160 960 {}
N 2160 960 2160 1040 {}
N 2160 1040 2160 1200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1040 0 0 {name=MN4A
l=10u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {cascode, 2 uA} 2530 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 240 0 0 {name=MPC0
l=1u
w=14u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {quantizer reference, 2 uA} 2530 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 80 0 0 {name=MP0A
l=10u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {segment of MN3, as MN3C} 2530 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 160 0 0 {name=MP0B
l=10u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {segment of MN3, as MN3C} 2530 1025 0 0 0.2 0.2 {}
N 2420 800 2420 740 {}
N 2460 770 2460 660 {}
N 2460 660 2720 660 {}
N 2460 830 2460 850 {}
C {lab_wire.sym} 2460 850 0 0 {name=l18 sig_type=std_logic lab=XN3}
N 2460 910 2460 930 {}
C {lab_wire.sym} 2460 930 0 0 {name=l19 sig_type=std_logic lab=MN3_2}
N 2460 990 2460 1010 {}
C {lab_wire.sym} 2460 1010 0 0 {name=l20 sig_type=std_logic lab=MN3_1}
N 2460 1070 2460 1200 {}
N 2420 880 2420 960 {}
N 2420 960 2420 1040 {}
N 2420 1040 2420 1120 {}
N 2460 800 2480 800 {}
N 2460 880 2480 880 {}
N 2460 960 2480 960 {}
N 2460 1040 2480 1040 {}
N 2480 800 2480 880 {}
N 2480 880 2480 960 {}
N 2480 960 2480 1040 {}
N 2480 1040 2480 1200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 240 0 0 {name=MPC1
l=1u
w=14u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {IDAC sink reference, 4 uA} 2010 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 80 0 0 {name=MP1A
l=10u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {segment of MP1, as MP1A} 2010 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 160 0 0 {name=MP1B
l=10u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {cascode, 4 uA} 2010 225 0 0 0.2 0.2 {}
N 1940 50 1940 -40 {}
N 1940 110 1940 130 {}
C {lab_wire.sym} 1940 130 0 0 {name=l21 sig_type=std_logic lab=MP1_1}
N 1940 190 1940 210 {}
C {lab_wire.sym} 1940 210 0 0 {name=l22 sig_type=std_logic lab=XP1}
N 1940 270 1940 420 {}
N 1940 420 2720 420 {}
N 1900 20 1900 80 {}
N 1900 80 1900 160 {}
N 1900 240 1900 300 {}
N 1940 80 1960 80 {}
N 1940 160 1960 160 {}
N 1940 240 1960 240 {}
N 1960 240 1960 160 {}
N 1960 160 1960 80 {}
N 1960 80 1960 -40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 240 0 0 {name=MPC2
l=1u
w=3.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {balancing sink reference, 1 uA} 2330 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 80 0 0 {name=MP2A
l=10u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {segment of MP2, as MP2A} 2330 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 160 0 0 {name=MP2B
l=10u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {cascode, 1 uA} 2330 225 0 0 0.2 0.2 {}
N 2260 50 2260 -40 {}
N 2260 110 2260 130 {}
C {lab_wire.sym} 2260 130 0 0 {name=l23 sig_type=std_logic lab=MP2_1}
N 2260 190 2260 210 {}
C {lab_wire.sym} 2260 210 0 0 {name=l24 sig_type=std_logic lab=XP2}
N 2260 270 2260 340 {}
N 2260 340 2720 340 {}
N 2220 20 2220 80 {}
N 2220 80 2220 160 {}
N 2220 240 2220 300 {}
N 2260 80 2280 80 {}
N 2260 160 2280 160 {}
N 2260 240 2280 240 {}
N 2280 240 2280 160 {}
N 2280 160 2280 80 {}
N 2280 80 2280 -40 {}
C {sg13g2_pr/cap_cpara.sym} 2720 450 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2720 400 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {reference line to its block} 2800 385 0 0 0.2 0.2 {}
N 2720 340 2960 340 {}
C {sg13g2_pr/cap_cpara.sym} 2720 530 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2720 480 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {reference line to its block} 2800 465 0 0 0.2 0.2 {}
N 2720 420 2960 420 {}
C {sg13g2_pr/cap_cpara.sym} 2720 370 0 0 {name=CW3 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2720 560 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {reference line to its block} 2800 545 0 0 0.2 0.2 {}
N 2720 500 2960 500 {}
C {sg13g2_pr/cap_cpara.sym} 2720 610 0 0 {name=CW4 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2720 640 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {reference line to its block} 2800 625 0 0 0.2 0.2 {}
N 2720 580 2960 580 {}
C {sg13g2_pr/cap_cpara.sym} 2720 690 0 0 {name=CW5 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2720 720 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {reference line to its block} 2800 705 0 0 0.2 0.2 {}
N 2720 660 2960 660 {}
