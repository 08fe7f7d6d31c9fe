v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Input complement on VDDL} 80 100 0 0 0.2 0.2 {}
T {complement for the right-hand pull-down} 500 145 0 0 0.2 0.2 {}
T {half the PMOS width for a centred trip point} 920 145 0 0 0.2 0.2 {}
T {Cross-coupled latch on VDDH} 1340 100 0 0 0.2 0.2 {}
T {overpowers M5 by 10x at 1.08 V gate drive, ss_cold} 1760 145 0 0 0.2 0.2 {}
T {matches M3 so rise and fall skew stays small} 2180 145 0 0 0.2 0.2 {}
T {weak keeper, long so that M3 wins} 80 345 0 0 0.2 0.2 {}
T {matches M5} 500 345 0 0 0.2 0.2 {}
T {Default low without VDDL} 920 300 0 0 0.2 0.2 {}
T {always-on pull-down, about 0.1 uA only while X is high} 1340 345 0 0 0.2 0.2 {}
T {stacked with M7, overpowered by M6 by about 20x} 1760 345 0 0 0.2 0.2 {}
T {Output buffers} 2180 300 0 0 0.2 0.2 {}
T {drives the cascode switch gates, about 50 fF} 80 545 0 0 0.2 0.2 {}
T {half of M9, PMOS mobility} 500 545 0 0 0.2 0.2 {}
T {as M9} 920 545 0 0 0.2 0.2 {}
T {as M10} 1340 545 0 0 0.2 0.2 {}
C {ipin.sym} -300 100 0 0 {name=p1000 lab=IN}
C {opin.sym} -300 120 0 0 {name=p1001 lab=OUT}
C {opin.sym} -300 140 0 0 {name=p1002 lab=OUTB}
C {iopin.sym} -300 160 0 0 {name=p1003 lab=VDDH}
C {iopin.sym} -300 180 0 0 {name=p1004 lab=VDDL}
C {iopin.sym} -300 200 0 0 {name=p1005 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 100 0 0 {name=M3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=M4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 300 0 0 {name=M5
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 300 0 0 {name=M6
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 300 0 0 {name=M7
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 300 0 0 {name=M8
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 500 0 0 {name=M9
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 500 0 0 {name=M10
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 500 0 0 {name=M11
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 500 0 0 {name=M12
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 100 0 0 {name=p1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 540 70 0 1 {name=p2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 540 130 0 1 {name=p3 sig_type=std_logic lab=INB}
C {lab_pin.sym} 540 100 0 1 {name=p4 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 920 100 0 0 {name=p5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 960 70 0 1 {name=p6 sig_type=std_logic lab=INB}
C {lab_pin.sym} 960 130 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 100 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 100 0 0 {name=p9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1800 70 0 1 {name=p10 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1800 130 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 100 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 100 0 0 {name=p13 sig_type=std_logic lab=INB}
C {lab_pin.sym} 2220 70 0 1 {name=p14 sig_type=std_logic lab=X}
C {lab_pin.sym} 2220 130 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 100 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 300 0 0 {name=p17 sig_type=std_logic lab=X}
C {lab_pin.sym} 120 270 0 1 {name=p18 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 330 0 1 {name=p19 sig_type=std_logic lab=XB}
C {lab_pin.sym} 120 300 0 1 {name=p20 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 300 0 0 {name=p21 sig_type=std_logic lab=XB}
C {lab_pin.sym} 540 270 0 1 {name=p22 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 540 330 0 1 {name=p23 sig_type=std_logic lab=X}
C {lab_pin.sym} 540 300 0 1 {name=p24 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 300 0 0 {name=p25 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1380 270 0 1 {name=p26 sig_type=std_logic lab=X_PD}
C {lab_pin.sym} 1380 330 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 300 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 300 0 0 {name=p29 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 270 0 1 {name=p30 sig_type=std_logic lab=X}
C {lab_pin.sym} 1800 330 0 1 {name=p31 sig_type=std_logic lab=X_PD}
C {lab_pin.sym} 1800 300 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 500 0 0 {name=p33 sig_type=std_logic lab=X}
C {lab_pin.sym} 120 470 0 1 {name=p34 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 530 0 1 {name=p35 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 120 500 0 1 {name=p36 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 500 0 0 {name=p37 sig_type=std_logic lab=X}
C {lab_pin.sym} 540 470 0 1 {name=p38 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 540 530 0 1 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 500 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=p41 sig_type=std_logic lab=XB}
C {lab_pin.sym} 960 470 0 1 {name=p42 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 960 530 0 1 {name=p43 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 960 500 0 1 {name=p44 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 500 0 0 {name=p45 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1380 470 0 1 {name=p46 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1380 530 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 500 0 1 {name=p48 sig_type=std_logic lab=VSS}
