v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Sink reference diode} 80 100 0 0 0.2 0.2 {}
T {one cascode unit, so XNR sits at the array's drain voltage} 500 145 0 0 0.2 0.2 {}
T {8 x 8 units in series and parallel, 0.3 % sigma against the array. Segments 0.8 % narrow for the extra current a stack carries in the model} 920 145 0 0 0.2 0.2 {}
T {segment of the stack, as MNR8} 1340 145 0 0 0.2 0.2 {}
T {segment of the stack, as MNR8} 1760 145 0 0 0.2 0.2 {}
T {segment of the stack, as MNR8} 2180 145 0 0 0.2 0.2 {}
T {segment of the stack, as MNR8} 2600 145 0 0 0.2 0.2 {}
T {segment of the stack, as MNR8} 3020 145 0 0 0.2 0.2 {}
T {segment of the stack, as MNR8} 80 345 0 0 0.2 0.2 {}
T {segment of the stack, as MNR8} 500 345 0 0 0.2 0.2 {}
T {Sink cascode bias} 920 300 0 0 0.2 0.2 {}
T {eighth of a source unit, 0.5 uA} 1340 345 0 0 0.2 0.2 {}
T {weak diode, VCN one cascode VGS plus 0.4 V above VSS} 1760 345 0 0 0.2 0.2 {}
T {gate capacitor, 10 pF, holds VCN while the cascode gates charge} 2180 345 0 0 0.2 0.2 {}
T {enable pass, wide so VCN_ON follows the decoupled VCN} 2600 345 0 0 0.2 0.2 {}
T {holds the bit gates off while EN_C is low} 3020 345 0 0 0.2 0.2 {}
T {Sink bits} 80 500 0 0 0.2 0.2 {}
T {bit pass, gate load only} 500 545 0 0 0.2 0.2 {}
T {turns the cascode off} 920 545 0 0 0.2 0.2 {}
T {4 uA unit, W/L 2 for VDSAT 0.23 V at 85 C, L 2 um so the output settles to 1 % within 1.2 us} 1340 545 0 0 0.2 0.2 {}
T {cascode unit, VDSAT 0.17 V at 85 C, switched by its gate} 1760 545 0 0 0.2 0.2 {}
T {bit pass, gate load only} 2180 545 0 0 0.2 0.2 {}
T {turns the cascode off} 2600 545 0 0 0.2 0.2 {}
T {2 units} 3020 545 0 0 0.2 0.2 {}
T {2 cascode units} 80 745 0 0 0.2 0.2 {}
T {bit pass, gate load only} 500 745 0 0 0.2 0.2 {}
T {turns the cascode off} 920 745 0 0 0.2 0.2 {}
T {4 units} 1340 745 0 0 0.2 0.2 {}
T {4 cascode units} 1760 745 0 0 0.2 0.2 {}
T {bit pass, gate load only} 2180 745 0 0 0.2 0.2 {}
T {turns the cascode off} 2600 745 0 0 0.2 0.2 {}
T {8 units} 3020 745 0 0 0.2 0.2 {}
T {8 cascode units} 80 945 0 0 0.2 0.2 {}
T {bit pass, gate load only} 500 945 0 0 0.2 0.2 {}
T {turns the cascode off} 920 945 0 0 0.2 0.2 {}
T {16 units} 1340 945 0 0 0.2 0.2 {}
T {16 cascode units} 1760 945 0 0 0.2 0.2 {}
T {bit pass, gate load only} 2180 945 0 0 0.2 0.2 {}
T {turns the cascode off} 2600 945 0 0 0.2 0.2 {}
T {32 units} 3020 945 0 0 0.2 0.2 {}
T {32 cascode units} 80 1145 0 0 0.2 0.2 {}
T {bit pass, gate load only} 500 1145 0 0 0.2 0.2 {}
T {turns the cascode off} 920 1145 0 0 0.2 0.2 {}
T {64 units} 1340 1145 0 0 0.2 0.2 {}
T {64 cascode units} 1760 1145 0 0 0.2 0.2 {}
T {bit pass, gate load only} 2180 1145 0 0 0.2 0.2 {}
T {turns the cascode off} 2600 1145 0 0 0.2 0.2 {}
T {128 units} 3020 1145 0 0 0.2 0.2 {}
T {128 cascode units} 80 1345 0 0 0.2 0.2 {}
T {Source reference diode} 500 1300 0 0 0.2 0.2 {}
T {one cascode unit, so XPR sits at the array's drain voltage} 920 1345 0 0 0.2 0.2 {}
T {5 x 5 units in series and parallel, 0.2 % sigma against the array. Segments 1.1 % narrow for the extra current a stack carries in the model} 1340 1345 0 0 0.2 0.2 {}
T {segment of the stack, as MPR1} 1760 1345 0 0 0.2 0.2 {}
T {segment of the stack, as MPR1} 2180 1345 0 0 0.2 0.2 {}
T {segment of the stack, as MPR1} 2600 1345 0 0 0.2 0.2 {}
T {segment of the stack, as MPR1} 3020 1345 0 0 0.2 0.2 {}
T {Source cascode bias} 80 1500 0 0 0.2 0.2 {}
T {eighth of a sink unit, 0.5 uA} 500 1545 0 0 0.2 0.2 {}
T {weak diode, VCP one cascode VSG plus 0.4 V below VDDH} 920 1545 0 0 0.2 0.2 {}
T {gate capacitor, 10 pF, holds VCP while the cascode gates charge} 1340 1545 0 0 0.2 0.2 {}
T {enable pass, wide so VCP_ON follows the decoupled VCP} 1760 1545 0 0 0.2 0.2 {}
T {holds the bit gates off while EN_A is low} 2180 1545 0 0 0.2 0.2 {}
T {Source bits} 2600 1500 0 0 0.2 0.2 {}
T {bit pass, gate load only} 3020 1545 0 0 0.2 0.2 {}
T {turns the cascode off} 80 1745 0 0 0.2 0.2 {}
T {4 uA unit, W/L 4 for VSDSAT 0.23 V at 85 C, L 1.5 um so the output settles to 1 % within 1.2 us} 500 1745 0 0 0.2 0.2 {}
T {cascode unit, VSDSAT 0.19 V at 85 C, switched by its gate} 920 1745 0 0 0.2 0.2 {}
T {bit pass, gate load only} 1340 1745 0 0 0.2 0.2 {}
T {turns the cascode off} 1760 1745 0 0 0.2 0.2 {}
T {2 units} 2180 1745 0 0 0.2 0.2 {}
T {2 cascode units} 2600 1745 0 0 0.2 0.2 {}
T {bit pass, gate load only} 3020 1745 0 0 0.2 0.2 {}
T {turns the cascode off} 80 1945 0 0 0.2 0.2 {}
T {4 units} 500 1945 0 0 0.2 0.2 {}
T {4 cascode units} 920 1945 0 0 0.2 0.2 {}
T {bit pass, gate load only} 1340 1945 0 0 0.2 0.2 {}
T {turns the cascode off} 1760 1945 0 0 0.2 0.2 {}
T {8 units} 2180 1945 0 0 0.2 0.2 {}
T {8 cascode units} 2600 1945 0 0 0.2 0.2 {}
T {bit pass, gate load only} 3020 1945 0 0 0.2 0.2 {}
T {turns the cascode off} 80 2145 0 0 0.2 0.2 {}
T {16 units} 500 2145 0 0 0.2 0.2 {}
T {16 cascode units} 920 2145 0 0 0.2 0.2 {}
T {bit pass, gate load only} 1340 2145 0 0 0.2 0.2 {}
T {turns the cascode off} 1760 2145 0 0 0.2 0.2 {}
T {32 units} 2180 2145 0 0 0.2 0.2 {}
T {32 cascode units} 2600 2145 0 0 0.2 0.2 {}
T {bit pass, gate load only} 3020 2145 0 0 0.2 0.2 {}
T {turns the cascode off} 80 2345 0 0 0.2 0.2 {}
T {64 units} 500 2345 0 0 0.2 0.2 {}
T {64 cascode units} 920 2345 0 0 0.2 0.2 {}
T {bit pass, gate load only} 1340 2345 0 0 0.2 0.2 {}
T {turns the cascode off} 1760 2345 0 0 0.2 0.2 {}
T {128 units} 2180 2345 0 0 0.2 0.2 {}
T {128 cascode units} 2600 2345 0 0 0.2 0.2 {}
T {Wire loads} 3020 2300 0 0 0.2 0.2 {}
T {output bus across both arrays} 80 2545 0 0 0.2 0.2 {}
T {sink mirror gate line} 500 2545 0 0 0.2 0.2 {}
T {source mirror gate line} 920 2545 0 0 0.2 0.2 {}
T {sink cascode gate line} 1340 2545 0 0 0.2 0.2 {}
T {source cascode gate line} 1760 2545 0 0 0.2 0.2 {}
C {iopin.sym} -300 100 0 0 {name=p1000 lab=ELEC}
C {ipin.sym} -300 120 0 0 {name=p1001 lab=IN_IDAC}
C {ipin.sym} -300 140 0 0 {name=p1002 lab=IP_IDAC}
C {ipin.sym} -300 160 0 0 {name=p1003 lab=D0}
C {ipin.sym} -300 180 0 0 {name=p1004 lab=D1}
C {ipin.sym} -300 200 0 0 {name=p1005 lab=D2}
C {ipin.sym} -300 220 0 0 {name=p1006 lab=D3}
C {ipin.sym} -300 240 0 0 {name=p1007 lab=D4}
C {ipin.sym} -300 260 0 0 {name=p1008 lab=D5}
C {ipin.sym} -300 280 0 0 {name=p1009 lab=D6}
C {ipin.sym} -300 300 0 0 {name=p1010 lab=D7}
C {ipin.sym} -300 320 0 0 {name=p1011 lab=D0B}
C {ipin.sym} -300 340 0 0 {name=p1012 lab=D1B}
C {ipin.sym} -300 360 0 0 {name=p1013 lab=D2B}
C {ipin.sym} -300 380 0 0 {name=p1014 lab=D3B}
C {ipin.sym} -300 400 0 0 {name=p1015 lab=D4B}
C {ipin.sym} -300 420 0 0 {name=p1016 lab=D5B}
C {ipin.sym} -300 440 0 0 {name=p1017 lab=D6B}
C {ipin.sym} -300 460 0 0 {name=p1018 lab=D7B}
C {ipin.sym} -300 480 0 0 {name=p1019 lab=EN_C}
C {ipin.sym} -300 500 0 0 {name=p1020 lab=EN_CB}
C {ipin.sym} -300 520 0 0 {name=p1021 lab=EN_A}
C {ipin.sym} -300 540 0 0 {name=p1022 lab=EN_AB}
C {iopin.sym} -300 560 0 0 {name=p1023 lab=VDDH}
C {iopin.sym} -300 580 0 0 {name=p1024 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=MNRC
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 100 0 0 {name=MNR8
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 100 0 0 {name=MNR7
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 100 0 0 {name=MNR6
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=MNR5
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 100 0 0 {name=MNR4
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 100 0 0 {name=MNR3
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MNR2
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 300 0 0 {name=MNR1
l=2u
w=31.744u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 300 0 0 {name=MPBN
l=1.5u
w=0.75u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 300 0 0 {name=MNB
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MCN
l=10u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 300 0 0 {name=MNEN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 300 0 0 {name=MNENB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 500 0 0 {name=MNS0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 500 0 0 {name=MND0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 500 0 0 {name=MNM0
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 500 0 0 {name=MNC0
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 500 0 0 {name=MNS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 500 0 0 {name=MND1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 500 0 0 {name=MNM1
l=2u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 700 0 0 {name=MNC1
l=0.5u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 700 0 0 {name=MNS2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 700 0 0 {name=MND2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 700 0 0 {name=MNM2
l=2u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 700 0 0 {name=MNC2
l=0.5u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 700 0 0 {name=MNS3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 700 0 0 {name=MND3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 700 0 0 {name=MNM3
l=2u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=MNC3
l=0.5u
w=16u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 900 0 0 {name=MNS4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 900 0 0 {name=MND4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 900 0 0 {name=MNM4
l=2u
w=64u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 900 0 0 {name=MNC4
l=0.5u
w=32u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 900 0 0 {name=MNS5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 900 0 0 {name=MND5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 900 0 0 {name=MNM5
l=2u
w=128u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1100 0 0 {name=MNC5
l=0.5u
w=64u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 0 {name=MNS6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1100 0 0 {name=MND6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1100 0 0 {name=MNM6
l=2u
w=256u
ng=64
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 1100 0 0 {name=MNC6
l=0.5u
w=128u
ng=64
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1100 0 0 {name=MNS7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 1100 0 0 {name=MND7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 1100 0 0 {name=MNM7
l=2u
w=512u
ng=128
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1300 0 0 {name=MNC7
l=0.5u
w=256u
ng=128
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1300 0 0 {name=MPRC
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1300 0 0 {name=MPR1
l=1.5u
w=29.67u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1300 0 0 {name=MPR2
l=1.5u
w=29.67u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1300 0 0 {name=MPR3
l=1.5u
w=29.67u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 1300 0 0 {name=MPR4
l=1.5u
w=29.67u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 1300 0 0 {name=MPR5
l=1.5u
w=29.67u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1500 0 0 {name=MNBP
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1500 0 0 {name=MPB
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1500 0 0 {name=MCP
l=10u
w=240u
ng=24
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1500 0 0 {name=MPEN
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1500 0 0 {name=MPENB
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 1500 0 0 {name=MPS0
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1700 0 0 {name=MPD0
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1700 0 0 {name=MPM0
l=1.5u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1700 0 0 {name=MPC0
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1700 0 0 {name=MPS1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1700 0 0 {name=MPD1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1700 0 0 {name=MPM1
l=1.5u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 1700 0 0 {name=MPC1
l=0.5u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 1700 0 0 {name=MPS2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1900 0 0 {name=MPD2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1900 0 0 {name=MPM2
l=1.5u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1900 0 0 {name=MPC2
l=0.5u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1900 0 0 {name=MPS3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1900 0 0 {name=MPD3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1900 0 0 {name=MPM3
l=1.5u
w=48u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 1900 0 0 {name=MPC3
l=0.5u
w=32u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 1900 0 0 {name=MPS4
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2100 0 0 {name=MPD4
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2100 0 0 {name=MPM4
l=1.5u
w=96u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 2100 0 0 {name=MPC4
l=0.5u
w=64u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 2100 0 0 {name=MPS5
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 2100 0 0 {name=MPD5
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2100 0 0 {name=MPM5
l=1.5u
w=192u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 2100 0 0 {name=MPC5
l=0.5u
w=128u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 2100 0 0 {name=MPS6
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2300 0 0 {name=MPD6
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2300 0 0 {name=MPM6
l=1.5u
w=384u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 2300 0 0 {name=MPC6
l=0.5u
w=256u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 2300 0 0 {name=MPS7
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 2300 0 0 {name=MPD7
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2300 0 0 {name=MPM7
l=1.5u
w=768u
ng=128
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 2300 0 0 {name=MPC7
l=0.5u
w=512u
ng=128
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 100 2500 0 0 {name=CW1 model=cparasitic C=200f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 2500 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 940 2500 0 0 {name=CW3 model=cparasitic C=100f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1360 2500 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1780 2500 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 500 100 0 0 {name=p1 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 540 70 0 1 {name=p2 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 540 130 0 1 {name=p3 sig_type=std_logic lab=XNR}
C {lab_pin.sym} 540 100 0 1 {name=p4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=p5 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 960 70 0 1 {name=p6 sig_type=std_logic lab=XNR}
C {lab_pin.sym} 960 130 0 1 {name=p7 sig_type=std_logic lab=NR7}
C {lab_pin.sym} 960 100 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 100 0 0 {name=p9 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 1380 70 0 1 {name=p10 sig_type=std_logic lab=NR7}
C {lab_pin.sym} 1380 130 0 1 {name=p11 sig_type=std_logic lab=NR6}
C {lab_pin.sym} 1380 100 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 100 0 0 {name=p13 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 1800 70 0 1 {name=p14 sig_type=std_logic lab=NR6}
C {lab_pin.sym} 1800 130 0 1 {name=p15 sig_type=std_logic lab=NR5}
C {lab_pin.sym} 1800 100 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 100 0 0 {name=p17 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 2220 70 0 1 {name=p18 sig_type=std_logic lab=NR5}
C {lab_pin.sym} 2220 130 0 1 {name=p19 sig_type=std_logic lab=NR4}
C {lab_pin.sym} 2220 100 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 100 0 0 {name=p21 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 2640 70 0 1 {name=p22 sig_type=std_logic lab=NR4}
C {lab_pin.sym} 2640 130 0 1 {name=p23 sig_type=std_logic lab=NR3}
C {lab_pin.sym} 2640 100 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 100 0 0 {name=p25 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 3060 70 0 1 {name=p26 sig_type=std_logic lab=NR3}
C {lab_pin.sym} 3060 130 0 1 {name=p27 sig_type=std_logic lab=NR2}
C {lab_pin.sym} 3060 100 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 300 0 0 {name=p29 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 120 270 0 1 {name=p30 sig_type=std_logic lab=NR2}
C {lab_pin.sym} 120 330 0 1 {name=p31 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 120 300 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 300 0 0 {name=p33 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 540 270 0 1 {name=p34 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 540 330 0 1 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 300 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 300 0 0 {name=p37 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 1380 270 0 1 {name=p38 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1380 330 0 1 {name=p39 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1380 300 0 1 {name=p40 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 300 0 0 {name=p41 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1800 270 0 1 {name=p42 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1800 330 0 1 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 300 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 300 0 0 {name=p45 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2220 270 0 1 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 330 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 300 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 300 0 0 {name=p49 sig_type=std_logic lab=EN_C}
C {lab_pin.sym} 2640 270 0 1 {name=p50 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2640 330 0 1 {name=p51 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 2640 300 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 300 0 0 {name=p53 sig_type=std_logic lab=EN_CB}
C {lab_pin.sym} 3060 270 0 1 {name=p54 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 3060 330 0 1 {name=p55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 300 0 1 {name=p56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 500 0 0 {name=p57 sig_type=std_logic lab=D0}
C {lab_pin.sym} 540 470 0 1 {name=p58 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 540 530 0 1 {name=p59 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 540 500 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=p61 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 960 470 0 1 {name=p62 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 960 530 0 1 {name=p63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 500 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 500 0 0 {name=p65 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 1380 470 0 1 {name=p66 sig_type=std_logic lab=XN0}
C {lab_pin.sym} 1380 530 0 1 {name=p67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 500 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 500 0 0 {name=p69 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 1800 470 0 1 {name=p70 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 1800 530 0 1 {name=p71 sig_type=std_logic lab=XN0}
C {lab_pin.sym} 1800 500 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 500 0 0 {name=p73 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2220 470 0 1 {name=p74 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 2220 530 0 1 {name=p75 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 2220 500 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 500 0 0 {name=p77 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 2640 470 0 1 {name=p78 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 2640 530 0 1 {name=p79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 500 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 500 0 0 {name=p81 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 3060 470 0 1 {name=p82 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 3060 530 0 1 {name=p83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 500 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 700 0 0 {name=p85 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 120 670 0 1 {name=p86 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 120 730 0 1 {name=p87 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 120 700 0 1 {name=p88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 700 0 0 {name=p89 sig_type=std_logic lab=D2}
C {lab_pin.sym} 540 670 0 1 {name=p90 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 540 730 0 1 {name=p91 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 540 700 0 1 {name=p92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 700 0 0 {name=p93 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 960 670 0 1 {name=p94 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 960 730 0 1 {name=p95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 700 0 1 {name=p96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 700 0 0 {name=p97 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 1380 670 0 1 {name=p98 sig_type=std_logic lab=XN2}
C {lab_pin.sym} 1380 730 0 1 {name=p99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 700 0 1 {name=p100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 700 0 0 {name=p101 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 1800 670 0 1 {name=p102 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 1800 730 0 1 {name=p103 sig_type=std_logic lab=XN2}
C {lab_pin.sym} 1800 700 0 1 {name=p104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 700 0 0 {name=p105 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2220 670 0 1 {name=p106 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 2220 730 0 1 {name=p107 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 2220 700 0 1 {name=p108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 700 0 0 {name=p109 sig_type=std_logic lab=D3B}
C {lab_pin.sym} 2640 670 0 1 {name=p110 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 2640 730 0 1 {name=p111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 700 0 1 {name=p112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 700 0 0 {name=p113 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 3060 670 0 1 {name=p114 sig_type=std_logic lab=XN3}
C {lab_pin.sym} 3060 730 0 1 {name=p115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 700 0 1 {name=p116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 900 0 0 {name=p117 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 120 870 0 1 {name=p118 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 120 930 0 1 {name=p119 sig_type=std_logic lab=XN3}
C {lab_pin.sym} 120 900 0 1 {name=p120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 900 0 0 {name=p121 sig_type=std_logic lab=D4}
C {lab_pin.sym} 540 870 0 1 {name=p122 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 540 930 0 1 {name=p123 sig_type=std_logic lab=GN4}
C {lab_pin.sym} 540 900 0 1 {name=p124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=p125 sig_type=std_logic lab=D4B}
C {lab_pin.sym} 960 870 0 1 {name=p126 sig_type=std_logic lab=GN4}
C {lab_pin.sym} 960 930 0 1 {name=p127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 900 0 1 {name=p128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 900 0 0 {name=p129 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 1380 870 0 1 {name=p130 sig_type=std_logic lab=XN4}
C {lab_pin.sym} 1380 930 0 1 {name=p131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 900 0 1 {name=p132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 900 0 0 {name=p133 sig_type=std_logic lab=GN4}
C {lab_pin.sym} 1800 870 0 1 {name=p134 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 1800 930 0 1 {name=p135 sig_type=std_logic lab=XN4}
C {lab_pin.sym} 1800 900 0 1 {name=p136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 900 0 0 {name=p137 sig_type=std_logic lab=D5}
C {lab_pin.sym} 2220 870 0 1 {name=p138 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 2220 930 0 1 {name=p139 sig_type=std_logic lab=GN5}
C {lab_pin.sym} 2220 900 0 1 {name=p140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 900 0 0 {name=p141 sig_type=std_logic lab=D5B}
C {lab_pin.sym} 2640 870 0 1 {name=p142 sig_type=std_logic lab=GN5}
C {lab_pin.sym} 2640 930 0 1 {name=p143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 900 0 1 {name=p144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 900 0 0 {name=p145 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 3060 870 0 1 {name=p146 sig_type=std_logic lab=XN5}
C {lab_pin.sym} 3060 930 0 1 {name=p147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 900 0 1 {name=p148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1100 0 0 {name=p149 sig_type=std_logic lab=GN5}
C {lab_pin.sym} 120 1070 0 1 {name=p150 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 120 1130 0 1 {name=p151 sig_type=std_logic lab=XN5}
C {lab_pin.sym} 120 1100 0 1 {name=p152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1100 0 0 {name=p153 sig_type=std_logic lab=D6}
C {lab_pin.sym} 540 1070 0 1 {name=p154 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 540 1130 0 1 {name=p155 sig_type=std_logic lab=GN6}
C {lab_pin.sym} 540 1100 0 1 {name=p156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1100 0 0 {name=p157 sig_type=std_logic lab=D6B}
C {lab_pin.sym} 960 1070 0 1 {name=p158 sig_type=std_logic lab=GN6}
C {lab_pin.sym} 960 1130 0 1 {name=p159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1100 0 1 {name=p160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1100 0 0 {name=p161 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 1380 1070 0 1 {name=p162 sig_type=std_logic lab=XN6}
C {lab_pin.sym} 1380 1130 0 1 {name=p163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1100 0 1 {name=p164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 1100 0 0 {name=p165 sig_type=std_logic lab=GN6}
C {lab_pin.sym} 1800 1070 0 1 {name=p166 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 1800 1130 0 1 {name=p167 sig_type=std_logic lab=XN6}
C {lab_pin.sym} 1800 1100 0 1 {name=p168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1100 0 0 {name=p169 sig_type=std_logic lab=D7}
C {lab_pin.sym} 2220 1070 0 1 {name=p170 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 2220 1130 0 1 {name=p171 sig_type=std_logic lab=GN7}
C {lab_pin.sym} 2220 1100 0 1 {name=p172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 1100 0 0 {name=p173 sig_type=std_logic lab=D7B}
C {lab_pin.sym} 2640 1070 0 1 {name=p174 sig_type=std_logic lab=GN7}
C {lab_pin.sym} 2640 1130 0 1 {name=p175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 1100 0 1 {name=p176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1100 0 0 {name=p177 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 3060 1070 0 1 {name=p178 sig_type=std_logic lab=XN7}
C {lab_pin.sym} 3060 1130 0 1 {name=p179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 1100 0 1 {name=p180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1300 0 0 {name=p181 sig_type=std_logic lab=GN7}
C {lab_pin.sym} 120 1270 0 1 {name=p182 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 120 1330 0 1 {name=p183 sig_type=std_logic lab=XN7}
C {lab_pin.sym} 120 1300 0 1 {name=p184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1300 0 0 {name=p185 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 960 1270 0 1 {name=p186 sig_type=std_logic lab=XPR}
C {lab_pin.sym} 960 1330 0 1 {name=p187 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 960 1300 0 1 {name=p188 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 1300 0 0 {name=p189 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 1380 1270 0 1 {name=p190 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1380 1330 0 1 {name=p191 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 1380 1300 0 1 {name=p192 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 1300 0 0 {name=p193 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 1800 1270 0 1 {name=p194 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 1800 1330 0 1 {name=p195 sig_type=std_logic lab=PR2}
C {lab_pin.sym} 1800 1300 0 1 {name=p196 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2180 1300 0 0 {name=p197 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 2220 1270 0 1 {name=p198 sig_type=std_logic lab=PR2}
C {lab_pin.sym} 2220 1330 0 1 {name=p199 sig_type=std_logic lab=PR3}
C {lab_pin.sym} 2220 1300 0 1 {name=p200 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2600 1300 0 0 {name=p201 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 2640 1270 0 1 {name=p202 sig_type=std_logic lab=PR3}
C {lab_pin.sym} 2640 1330 0 1 {name=p203 sig_type=std_logic lab=PR4}
C {lab_pin.sym} 2640 1300 0 1 {name=p204 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3020 1300 0 0 {name=p205 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 3060 1270 0 1 {name=p206 sig_type=std_logic lab=PR4}
C {lab_pin.sym} 3060 1330 0 1 {name=p207 sig_type=std_logic lab=XPR}
C {lab_pin.sym} 3060 1300 0 1 {name=p208 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 1500 0 0 {name=p209 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 540 1470 0 1 {name=p210 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 540 1530 0 1 {name=p211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1500 0 1 {name=p212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1500 0 0 {name=p213 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 960 1470 0 1 {name=p214 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 960 1530 0 1 {name=p215 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 960 1500 0 1 {name=p216 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 1500 0 0 {name=p217 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1380 1470 0 1 {name=p218 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1380 1530 0 1 {name=p219 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1380 1500 0 1 {name=p220 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 1500 0 0 {name=p221 sig_type=std_logic lab=EN_AB}
C {lab_pin.sym} 1800 1470 0 1 {name=p222 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 1800 1530 0 1 {name=p223 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1800 1500 0 1 {name=p224 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2180 1500 0 0 {name=p225 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 2220 1470 0 1 {name=p226 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2220 1530 0 1 {name=p227 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 2220 1500 0 1 {name=p228 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3020 1500 0 0 {name=p229 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 3060 1470 0 1 {name=p230 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 3060 1530 0 1 {name=p231 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 3060 1500 0 1 {name=p232 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 80 1700 0 0 {name=p233 sig_type=std_logic lab=D0}
C {lab_pin.sym} 120 1670 0 1 {name=p234 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 1730 0 1 {name=p235 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 120 1700 0 1 {name=p236 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 1700 0 0 {name=p237 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 540 1670 0 1 {name=p238 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 540 1730 0 1 {name=p239 sig_type=std_logic lab=XP0}
C {lab_pin.sym} 540 1700 0 1 {name=p240 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 920 1700 0 0 {name=p241 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 960 1670 0 1 {name=p242 sig_type=std_logic lab=XP0}
C {lab_pin.sym} 960 1730 0 1 {name=p243 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 960 1700 0 1 {name=p244 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 1700 0 0 {name=p245 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 1380 1670 0 1 {name=p246 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 1380 1730 0 1 {name=p247 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 1380 1700 0 1 {name=p248 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 1700 0 0 {name=p249 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1800 1670 0 1 {name=p250 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 1730 0 1 {name=p251 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 1800 1700 0 1 {name=p252 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2180 1700 0 0 {name=p253 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 2220 1670 0 1 {name=p254 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2220 1730 0 1 {name=p255 sig_type=std_logic lab=XP1}
C {lab_pin.sym} 2220 1700 0 1 {name=p256 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2600 1700 0 0 {name=p257 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 2640 1670 0 1 {name=p258 sig_type=std_logic lab=XP1}
C {lab_pin.sym} 2640 1730 0 1 {name=p259 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 2640 1700 0 1 {name=p260 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3020 1700 0 0 {name=p261 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 3060 1670 0 1 {name=p262 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 3060 1730 0 1 {name=p263 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 3060 1700 0 1 {name=p264 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 80 1900 0 0 {name=p265 sig_type=std_logic lab=D2}
C {lab_pin.sym} 120 1870 0 1 {name=p266 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 1930 0 1 {name=p267 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 120 1900 0 1 {name=p268 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 1900 0 0 {name=p269 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 540 1870 0 1 {name=p270 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 540 1930 0 1 {name=p271 sig_type=std_logic lab=XP2}
C {lab_pin.sym} 540 1900 0 1 {name=p272 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 920 1900 0 0 {name=p273 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 960 1870 0 1 {name=p274 sig_type=std_logic lab=XP2}
C {lab_pin.sym} 960 1930 0 1 {name=p275 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 960 1900 0 1 {name=p276 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 1900 0 0 {name=p277 sig_type=std_logic lab=D3B}
C {lab_pin.sym} 1380 1870 0 1 {name=p278 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 1380 1930 0 1 {name=p279 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 1380 1900 0 1 {name=p280 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 1900 0 0 {name=p281 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1800 1870 0 1 {name=p282 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 1930 0 1 {name=p283 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 1800 1900 0 1 {name=p284 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2180 1900 0 0 {name=p285 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 2220 1870 0 1 {name=p286 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2220 1930 0 1 {name=p287 sig_type=std_logic lab=XP3}
C {lab_pin.sym} 2220 1900 0 1 {name=p288 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2600 1900 0 0 {name=p289 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 2640 1870 0 1 {name=p290 sig_type=std_logic lab=XP3}
C {lab_pin.sym} 2640 1930 0 1 {name=p291 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 2640 1900 0 1 {name=p292 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3020 1900 0 0 {name=p293 sig_type=std_logic lab=D4B}
C {lab_pin.sym} 3060 1870 0 1 {name=p294 sig_type=std_logic lab=GP4}
C {lab_pin.sym} 3060 1930 0 1 {name=p295 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 3060 1900 0 1 {name=p296 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 80 2100 0 0 {name=p297 sig_type=std_logic lab=D4}
C {lab_pin.sym} 120 2070 0 1 {name=p298 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 2130 0 1 {name=p299 sig_type=std_logic lab=GP4}
C {lab_pin.sym} 120 2100 0 1 {name=p300 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 2100 0 0 {name=p301 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 540 2070 0 1 {name=p302 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 540 2130 0 1 {name=p303 sig_type=std_logic lab=XP4}
C {lab_pin.sym} 540 2100 0 1 {name=p304 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 920 2100 0 0 {name=p305 sig_type=std_logic lab=GP4}
C {lab_pin.sym} 960 2070 0 1 {name=p306 sig_type=std_logic lab=XP4}
C {lab_pin.sym} 960 2130 0 1 {name=p307 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 960 2100 0 1 {name=p308 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 2100 0 0 {name=p309 sig_type=std_logic lab=D5B}
C {lab_pin.sym} 1380 2070 0 1 {name=p310 sig_type=std_logic lab=GP5}
C {lab_pin.sym} 1380 2130 0 1 {name=p311 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 1380 2100 0 1 {name=p312 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 2100 0 0 {name=p313 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1800 2070 0 1 {name=p314 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 2130 0 1 {name=p315 sig_type=std_logic lab=GP5}
C {lab_pin.sym} 1800 2100 0 1 {name=p316 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2180 2100 0 0 {name=p317 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 2220 2070 0 1 {name=p318 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2220 2130 0 1 {name=p319 sig_type=std_logic lab=XP5}
C {lab_pin.sym} 2220 2100 0 1 {name=p320 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2600 2100 0 0 {name=p321 sig_type=std_logic lab=GP5}
C {lab_pin.sym} 2640 2070 0 1 {name=p322 sig_type=std_logic lab=XP5}
C {lab_pin.sym} 2640 2130 0 1 {name=p323 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 2640 2100 0 1 {name=p324 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3020 2100 0 0 {name=p325 sig_type=std_logic lab=D6B}
C {lab_pin.sym} 3060 2070 0 1 {name=p326 sig_type=std_logic lab=GP6}
C {lab_pin.sym} 3060 2130 0 1 {name=p327 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 3060 2100 0 1 {name=p328 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 80 2300 0 0 {name=p329 sig_type=std_logic lab=D6}
C {lab_pin.sym} 120 2270 0 1 {name=p330 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 2330 0 1 {name=p331 sig_type=std_logic lab=GP6}
C {lab_pin.sym} 120 2300 0 1 {name=p332 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 2300 0 0 {name=p333 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 540 2270 0 1 {name=p334 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 540 2330 0 1 {name=p335 sig_type=std_logic lab=XP6}
C {lab_pin.sym} 540 2300 0 1 {name=p336 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 920 2300 0 0 {name=p337 sig_type=std_logic lab=GP6}
C {lab_pin.sym} 960 2270 0 1 {name=p338 sig_type=std_logic lab=XP6}
C {lab_pin.sym} 960 2330 0 1 {name=p339 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 960 2300 0 1 {name=p340 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 2300 0 0 {name=p341 sig_type=std_logic lab=D7B}
C {lab_pin.sym} 1380 2270 0 1 {name=p342 sig_type=std_logic lab=GP7}
C {lab_pin.sym} 1380 2330 0 1 {name=p343 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 1380 2300 0 1 {name=p344 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 2300 0 0 {name=p345 sig_type=std_logic lab=D7}
C {lab_pin.sym} 1800 2270 0 1 {name=p346 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 2330 0 1 {name=p347 sig_type=std_logic lab=GP7}
C {lab_pin.sym} 1800 2300 0 1 {name=p348 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2180 2300 0 0 {name=p349 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 2220 2270 0 1 {name=p350 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2220 2330 0 1 {name=p351 sig_type=std_logic lab=XP7}
C {lab_pin.sym} 2220 2300 0 1 {name=p352 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2600 2300 0 0 {name=p353 sig_type=std_logic lab=GP7}
C {lab_pin.sym} 2640 2270 0 1 {name=p354 sig_type=std_logic lab=XP7}
C {lab_pin.sym} 2640 2330 0 1 {name=p355 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 2640 2300 0 1 {name=p356 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 100 2470 0 1 {name=p357 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 100 2530 0 1 {name=p358 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2470 0 1 {name=p359 sig_type=std_logic lab=IN_IDAC}
C {lab_pin.sym} 520 2530 0 1 {name=p360 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 2470 0 1 {name=p361 sig_type=std_logic lab=IP_IDAC}
C {lab_pin.sym} 940 2530 0 1 {name=p362 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 2470 0 1 {name=p363 sig_type=std_logic lab=VCN_ON}
C {lab_pin.sym} 1360 2530 0 1 {name=p364 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 2470 0 1 {name=p365 sig_type=std_logic lab=VCP_ON}
C {lab_pin.sym} 1780 2530 0 1 {name=p366 sig_type=std_logic lab=VSS}
