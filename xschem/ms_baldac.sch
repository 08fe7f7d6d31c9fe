v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Pull reference diode} 80 100 0 0 0.2 0.2 {}
T {one cascode unit, XNR at the array's drain voltage} 500 145 0 0 0.2 0.2 {}
T {one 1 uA unit} 920 145 0 0 0.2 0.2 {}
T {Pull cascode bias} 1340 100 0 0 0.2 0.2 {}
T {quarter of a push unit, 0.25 uA} 1760 145 0 0 0.2 0.2 {}
T {weak diode, VCN a cascode VGS plus 0.4 V up} 2180 145 0 0 0.2 0.2 {}
T {gate capacitor, 1.3 pF, holds VCN while the cascode gates charge} 2600 145 0 0 0.2 0.2 {}
T {enable pass, gate load only} 3020 145 0 0 0.2 0.2 {}
T {holds the bit gates off while PULL is low} 80 345 0 0 0.2 0.2 {}
T {Pull bits} 500 300 0 0 0.2 0.2 {}
T {the constant unit, W/L 0.5, short L for a small gate charge} 920 345 0 0 0.2 0.2 {}
T {cascode of the constant unit, switched by its gate} 1340 345 0 0 0.2 0.2 {}
T {bit pass, gate load only} 1760 345 0 0 0.2 0.2 {}
T {turns the cascode off} 2180 345 0 0 0.2 0.2 {}
T {1 unit, W/L 0.5, short L for a small gate charge} 2600 345 0 0 0.2 0.2 {}
T {cascode of 1 unit, switched by its gate} 3020 345 0 0 0.2 0.2 {}
T {bit pass, gate load only} 80 545 0 0 0.2 0.2 {}
T {turns the cascode off} 500 545 0 0 0.2 0.2 {}
T {2 units, W/L 0.5, short L for a small gate charge} 920 545 0 0 0.2 0.2 {}
T {cascode of 2 units, switched by its gate} 1340 545 0 0 0.2 0.2 {}
T {bit pass, gate load only} 1760 545 0 0 0.2 0.2 {}
T {turns the cascode off} 2180 545 0 0 0.2 0.2 {}
T {4 units, W/L 0.5, short L for a small gate charge} 2600 545 0 0 0.2 0.2 {}
T {cascode of 4 units, switched by its gate} 3020 545 0 0 0.2 0.2 {}
T {bit pass, gate load only} 80 745 0 0 0.2 0.2 {}
T {turns the cascode off} 500 745 0 0 0.2 0.2 {}
T {8 units, W/L 0.5, short L for a small gate charge} 920 745 0 0 0.2 0.2 {}
T {cascode of 8 units, switched by its gate} 1340 745 0 0 0.2 0.2 {}
T {Push reference diode} 1760 700 0 0 0.2 0.2 {}
T {one cascode unit, XPR at the array's drain voltage} 2180 745 0 0 0.2 0.2 {}
T {one 1 uA unit} 2600 745 0 0 0.2 0.2 {}
T {Push cascode bias} 3020 700 0 0 0.2 0.2 {}
T {quarter of a pull unit, 0.25 uA} 80 945 0 0 0.2 0.2 {}
T {weak diode, VCP a cascode VSG plus 0.4 V down} 500 945 0 0 0.2 0.2 {}
T {gate capacitor, 1.3 pF, holds VCP while the cascode gates charge} 920 945 0 0 0.2 0.2 {}
T {enable pass, gate load only} 1340 945 0 0 0.2 0.2 {}
T {holds the bit gates off while PUSH is low} 1760 945 0 0 0.2 0.2 {}
T {Push bits} 2180 900 0 0 0.2 0.2 {}
T {the constant unit, W/L 1, short L for a small gate charge} 2600 945 0 0 0.2 0.2 {}
T {cascode of the constant unit, switched by its gate} 3020 945 0 0 0.2 0.2 {}
T {bit pass, gate load only} 80 1145 0 0 0.2 0.2 {}
T {turns the cascode off} 500 1145 0 0 0.2 0.2 {}
T {1 unit, W/L 1, short L for a small gate charge} 920 1145 0 0 0.2 0.2 {}
T {cascode of 1 unit, switched by its gate} 1340 1145 0 0 0.2 0.2 {}
T {bit pass, gate load only} 1760 1145 0 0 0.2 0.2 {}
T {turns the cascode off} 2180 1145 0 0 0.2 0.2 {}
T {2 units, W/L 1, short L for a small gate charge} 2600 1145 0 0 0.2 0.2 {}
T {cascode of 2 units, switched by its gate} 3020 1145 0 0 0.2 0.2 {}
T {bit pass, gate load only} 80 1345 0 0 0.2 0.2 {}
T {turns the cascode off} 500 1345 0 0 0.2 0.2 {}
T {4 units, W/L 1, short L for a small gate charge} 920 1345 0 0 0.2 0.2 {}
T {cascode of 4 units, switched by its gate} 1340 1345 0 0 0.2 0.2 {}
T {bit pass, gate load only} 1760 1345 0 0 0.2 0.2 {}
T {turns the cascode off} 2180 1345 0 0 0.2 0.2 {}
T {8 units, W/L 1, short L for a small gate charge} 2600 1345 0 0 0.2 0.2 {}
T {cascode of 8 units, switched by its gate} 3020 1345 0 0 0.2 0.2 {}
T {Wire loads} 80 1500 0 0 0.2 0.2 {}
T {output line to the electrode bus} 500 1545 0 0 0.2 0.2 {}
T {pull cascode gate line} 920 1545 0 0 0.2 0.2 {}
T {push cascode gate line} 1340 1545 0 0 0.2 0.2 {}
C {iopin.sym} -300 100 0 0 {name=p1000 lab=ELEC}
C {ipin.sym} -300 120 0 0 {name=p1001 lab=IN_BAL}
C {ipin.sym} -300 140 0 0 {name=p1002 lab=IP_BAL}
C {ipin.sym} -300 160 0 0 {name=p1003 lab=B0}
C {ipin.sym} -300 180 0 0 {name=p1004 lab=B1}
C {ipin.sym} -300 200 0 0 {name=p1005 lab=B2}
C {ipin.sym} -300 220 0 0 {name=p1006 lab=B3}
C {ipin.sym} -300 240 0 0 {name=p1007 lab=B0B}
C {ipin.sym} -300 260 0 0 {name=p1008 lab=B1B}
C {ipin.sym} -300 280 0 0 {name=p1009 lab=B2B}
C {ipin.sym} -300 300 0 0 {name=p1010 lab=B3B}
C {ipin.sym} -300 320 0 0 {name=p1011 lab=PUSH}
C {ipin.sym} -300 340 0 0 {name=p1012 lab=PUSHB}
C {ipin.sym} -300 360 0 0 {name=p1013 lab=PULL}
C {ipin.sym} -300 380 0 0 {name=p1014 lab=PULLB}
C {iopin.sym} -300 400 0 0 {name=p1015 lab=VDDH}
C {iopin.sym} -300 420 0 0 {name=p1016 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=MNRC
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 100 0 0 {name=MNR
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 100 0 0 {name=MPBN
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=MNB
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 100 0 0 {name=MCN
l=10u
w=30u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 100 0 0 {name=MNEN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MNENB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 300 0 0 {name=MNMU
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 300 0 0 {name=MNCU
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 300 0 0 {name=MNS0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MND0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 300 0 0 {name=MNM0
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 300 0 0 {name=MNC0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=MNS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 500 0 0 {name=MND1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 500 0 0 {name=MNM1
l=2u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 500 0 0 {name=MNC1
l=1u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 500 0 0 {name=MNS2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 500 0 0 {name=MND2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 500 0 0 {name=MNM2
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 500 0 0 {name=MNC2
l=1u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 700 0 0 {name=MNS3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 700 0 0 {name=MND3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 700 0 0 {name=MNM3
l=2u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 700 0 0 {name=MNC3
l=1u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 700 0 0 {name=MPRC
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 700 0 0 {name=MPR
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=MNBP
l=2u
w=0.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 900 0 0 {name=MPB
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 900 0 0 {name=MCP
l=10u
w=30u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 900 0 0 {name=MPEN
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 900 0 0 {name=MPENB
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 900 0 0 {name=MPMU
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 900 0 0 {name=MPCU
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1100 0 0 {name=MPS0
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1100 0 0 {name=MPD0
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1100 0 0 {name=MPM0
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1100 0 0 {name=MPC0
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1100 0 0 {name=MPS1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1100 0 0 {name=MPD1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 1100 0 0 {name=MPM1
l=2u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 1100 0 0 {name=MPC1
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1300 0 0 {name=MPS2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1300 0 0 {name=MPD2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1300 0 0 {name=MPM2
l=2u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1300 0 0 {name=MPC2
l=1u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1300 0 0 {name=MPS3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1300 0 0 {name=MPD3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 1300 0 0 {name=MPM3
l=2u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 1300 0 0 {name=MPC3
l=1u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 520 1500 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 940 1500 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1360 1500 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 100 0 0 {name=p1 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 540 70 0 1 {name=p2 sig_type=std_logic lab=IN_BAL}
C {lab_pin.sym} 540 130 0 1 {name=p3 sig_type=std_logic lab=XNR}
C {lab_pin.sym} 540 100 0 1 {name=p4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=p5 sig_type=std_logic lab=IN_BAL}
C {lab_pin.sym} 960 70 0 1 {name=p6 sig_type=std_logic lab=XNR}
C {lab_pin.sym} 960 130 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 100 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 100 0 0 {name=p9 sig_type=std_logic lab=IP_BAL}
C {lab_pin.sym} 1800 70 0 1 {name=p10 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 130 0 1 {name=p11 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1800 100 0 1 {name=p12 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2180 100 0 0 {name=p13 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2220 70 0 1 {name=p14 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2220 130 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 100 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 100 0 0 {name=p17 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2640 70 0 1 {name=p18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 130 0 1 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 100 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 100 0 0 {name=p21 sig_type=std_logic lab=PULL}
C {lab_pin.sym} 3060 70 0 1 {name=p22 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3060 130 0 1 {name=p23 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 3060 100 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 300 0 0 {name=p25 sig_type=std_logic lab=PULLB}
C {lab_pin.sym} 120 270 0 1 {name=p26 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 120 330 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=p29 sig_type=std_logic lab=IN_BAL}
C {lab_pin.sym} 960 270 0 1 {name=p30 sig_type=std_logic lab=XNU}
C {lab_pin.sym} 960 330 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 300 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 300 0 0 {name=p33 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 1380 270 0 1 {name=p34 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 1380 330 0 1 {name=p35 sig_type=std_logic lab=XNU}
C {lab_pin.sym} 1380 300 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 300 0 0 {name=p37 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1800 270 0 1 {name=p38 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 1800 330 0 1 {name=p39 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 1800 300 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 300 0 0 {name=p41 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 2220 270 0 1 {name=p42 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 2220 330 0 1 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 300 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 300 0 0 {name=p45 sig_type=std_logic lab=IN_BAL}
C {lab_pin.sym} 2640 270 0 1 {name=p46 sig_type=std_logic lab=XN0}
C {lab_pin.sym} 2640 330 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 300 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 300 0 0 {name=p49 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 3060 270 0 1 {name=p50 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 3060 330 0 1 {name=p51 sig_type=std_logic lab=XN0}
C {lab_pin.sym} 3060 300 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 500 0 0 {name=p53 sig_type=std_logic lab=B1}
C {lab_pin.sym} 120 470 0 1 {name=p54 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 120 530 0 1 {name=p55 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 120 500 0 1 {name=p56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 500 0 0 {name=p57 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 540 470 0 1 {name=p58 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 540 530 0 1 {name=p59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 500 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=p61 sig_type=std_logic lab=IN_BAL}
C {lab_pin.sym} 960 470 0 1 {name=p62 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 960 530 0 1 {name=p63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 500 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 500 0 0 {name=p65 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 1380 470 0 1 {name=p66 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 1380 530 0 1 {name=p67 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 1380 500 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 500 0 0 {name=p69 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1800 470 0 1 {name=p70 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 1800 530 0 1 {name=p71 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 1800 500 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 500 0 0 {name=p73 sig_type=std_logic lab=B2B}
C {lab_pin.sym} 2220 470 0 1 {name=p74 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 2220 530 0 1 {name=p75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 500 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 500 0 0 {name=p77 sig_type=std_logic lab=IN_BAL}
C {lab_pin.sym} 2640 470 0 1 {name=p78 sig_type=std_logic lab=XN2}
C {lab_pin.sym} 2640 530 0 1 {name=p79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 500 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 500 0 0 {name=p81 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 3060 470 0 1 {name=p82 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 3060 530 0 1 {name=p83 sig_type=std_logic lab=XN2}
C {lab_pin.sym} 3060 500 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 700 0 0 {name=p85 sig_type=std_logic lab=B3}
C {lab_pin.sym} 120 670 0 1 {name=p86 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 120 730 0 1 {name=p87 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 120 700 0 1 {name=p88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 700 0 0 {name=p89 sig_type=std_logic lab=B3B}
C {lab_pin.sym} 540 670 0 1 {name=p90 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 540 730 0 1 {name=p91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 700 0 1 {name=p92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 700 0 0 {name=p93 sig_type=std_logic lab=IN_BAL}
C {lab_pin.sym} 960 670 0 1 {name=p94 sig_type=std_logic lab=XN3}
C {lab_pin.sym} 960 730 0 1 {name=p95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 700 0 1 {name=p96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 700 0 0 {name=p97 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 1380 670 0 1 {name=p98 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 1380 730 0 1 {name=p99 sig_type=std_logic lab=XN3}
C {lab_pin.sym} 1380 700 0 1 {name=p100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 700 0 0 {name=p101 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2220 670 0 1 {name=p102 sig_type=std_logic lab=XPR}
C {lab_pin.sym} 2220 730 0 1 {name=p103 sig_type=std_logic lab=IP_BAL}
C {lab_pin.sym} 2220 700 0 1 {name=p104 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2600 700 0 0 {name=p105 sig_type=std_logic lab=IP_BAL}
C {lab_pin.sym} 2640 670 0 1 {name=p106 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2640 730 0 1 {name=p107 sig_type=std_logic lab=XPR}
C {lab_pin.sym} 2640 700 0 1 {name=p108 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 80 900 0 0 {name=p109 sig_type=std_logic lab=IN_BAL}
C {lab_pin.sym} 120 870 0 1 {name=p110 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 120 930 0 1 {name=p111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 900 0 1 {name=p112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 900 0 0 {name=p113 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 540 870 0 1 {name=p114 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 540 930 0 1 {name=p115 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 540 900 0 1 {name=p116 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 920 900 0 0 {name=p117 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 960 870 0 1 {name=p118 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 960 930 0 1 {name=p119 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 960 900 0 1 {name=p120 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 900 0 0 {name=p121 sig_type=std_logic lab=PUSHB}
C {lab_pin.sym} 1380 870 0 1 {name=p122 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 1380 930 0 1 {name=p123 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1380 900 0 1 {name=p124 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 900 0 0 {name=p125 sig_type=std_logic lab=PUSH}
C {lab_pin.sym} 1800 870 0 1 {name=p126 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 930 0 1 {name=p127 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 1800 900 0 1 {name=p128 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2600 900 0 0 {name=p129 sig_type=std_logic lab=IP_BAL}
C {lab_pin.sym} 2640 870 0 1 {name=p130 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2640 930 0 1 {name=p131 sig_type=std_logic lab=XPU}
C {lab_pin.sym} 2640 900 0 1 {name=p132 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3020 900 0 0 {name=p133 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 3060 870 0 1 {name=p134 sig_type=std_logic lab=XPU}
C {lab_pin.sym} 3060 930 0 1 {name=p135 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 3060 900 0 1 {name=p136 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 80 1100 0 0 {name=p137 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 120 1070 0 1 {name=p138 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 120 1130 0 1 {name=p139 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 120 1100 0 1 {name=p140 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 1100 0 0 {name=p141 sig_type=std_logic lab=B0}
C {lab_pin.sym} 540 1070 0 1 {name=p142 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 540 1130 0 1 {name=p143 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 540 1100 0 1 {name=p144 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 920 1100 0 0 {name=p145 sig_type=std_logic lab=IP_BAL}
C {lab_pin.sym} 960 1070 0 1 {name=p146 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 960 1130 0 1 {name=p147 sig_type=std_logic lab=XP0}
C {lab_pin.sym} 960 1100 0 1 {name=p148 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 1100 0 0 {name=p149 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 1380 1070 0 1 {name=p150 sig_type=std_logic lab=XP0}
C {lab_pin.sym} 1380 1130 0 1 {name=p151 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 1380 1100 0 1 {name=p152 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 1100 0 0 {name=p153 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 1800 1070 0 1 {name=p154 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 1800 1130 0 1 {name=p155 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 1800 1100 0 1 {name=p156 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2180 1100 0 0 {name=p157 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2220 1070 0 1 {name=p158 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2220 1130 0 1 {name=p159 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 2220 1100 0 1 {name=p160 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2600 1100 0 0 {name=p161 sig_type=std_logic lab=IP_BAL}
C {lab_pin.sym} 2640 1070 0 1 {name=p162 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2640 1130 0 1 {name=p163 sig_type=std_logic lab=XP1}
C {lab_pin.sym} 2640 1100 0 1 {name=p164 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3020 1100 0 0 {name=p165 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 3060 1070 0 1 {name=p166 sig_type=std_logic lab=XP1}
C {lab_pin.sym} 3060 1130 0 1 {name=p167 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 3060 1100 0 1 {name=p168 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 80 1300 0 0 {name=p169 sig_type=std_logic lab=B2B}
C {lab_pin.sym} 120 1270 0 1 {name=p170 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 120 1330 0 1 {name=p171 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 120 1300 0 1 {name=p172 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 1300 0 0 {name=p173 sig_type=std_logic lab=B2}
C {lab_pin.sym} 540 1270 0 1 {name=p174 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 540 1330 0 1 {name=p175 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 540 1300 0 1 {name=p176 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 920 1300 0 0 {name=p177 sig_type=std_logic lab=IP_BAL}
C {lab_pin.sym} 960 1270 0 1 {name=p178 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 960 1330 0 1 {name=p179 sig_type=std_logic lab=XP2}
C {lab_pin.sym} 960 1300 0 1 {name=p180 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 1300 0 0 {name=p181 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 1380 1270 0 1 {name=p182 sig_type=std_logic lab=XP2}
C {lab_pin.sym} 1380 1330 0 1 {name=p183 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 1380 1300 0 1 {name=p184 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 1300 0 0 {name=p185 sig_type=std_logic lab=B3B}
C {lab_pin.sym} 1800 1270 0 1 {name=p186 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 1800 1330 0 1 {name=p187 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 1800 1300 0 1 {name=p188 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2180 1300 0 0 {name=p189 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2220 1270 0 1 {name=p190 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2220 1330 0 1 {name=p191 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 2220 1300 0 1 {name=p192 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2600 1300 0 0 {name=p193 sig_type=std_logic lab=IP_BAL}
C {lab_pin.sym} 2640 1270 0 1 {name=p194 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2640 1330 0 1 {name=p195 sig_type=std_logic lab=XP3}
C {lab_pin.sym} 2640 1300 0 1 {name=p196 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3020 1300 0 0 {name=p197 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 3060 1270 0 1 {name=p198 sig_type=std_logic lab=XP3}
C {lab_pin.sym} 3060 1330 0 1 {name=p199 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 3060 1300 0 1 {name=p200 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 520 1470 0 1 {name=p201 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 520 1530 0 1 {name=p202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1470 0 1 {name=p203 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 940 1530 0 1 {name=p204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1470 0 1 {name=p205 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 1360 1530 0 1 {name=p206 sig_type=std_logic lab=VSS}
