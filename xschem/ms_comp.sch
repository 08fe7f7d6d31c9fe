v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier tail} 80 100 0 0 0.2 0.2 {}
T {twice the 2 uA bias diode, 2 uA a side} 500 145 0 0 0.2 0.2 {}
T {PMOS input pair} 920 100 0 0 0.2 0.2 {}
T {495 um2 for 0.2 mV sigma, weak inversion for gm} 1340 145 0 0 0.2 0.2 {}
T {as M1, own mismatch draw} 1760 145 0 0 0.2 0.2 {}
T {Cascodes against kickback} 2180 100 0 0 0.2 0.2 {}
T {holds DA still while the latch kicks OA} 80 345 0 0 0.2 0.2 {}
T {as M1C} 500 345 0 0 0.2 0.2 {}
T {quarter of the bias diode, 0.5 uA} 920 345 0 0 0.2 0.2 {}
T {about 1.2 V, tracks the diode loads} 1340 345 0 0 0.2 0.2 {}
T {Diode loads} 1760 300 0 0 0.2 0.2 {}
T {long for 0.6 V overdrive and a gain of 9, 100 um2} 2180 345 0 0 0.2 0.2 {}
T {as M3} 80 545 0 0 0.2 0.2 {}
T {Local strobe} 500 500 0 0 0.2 0.2 {}
T {drives the latch tail in about 1 ns} 920 545 0 0 0.2 0.2 {}
T {half of M5} 1340 545 0 0 0.2 0.2 {}
T {StrongARM latch} 1760 500 0 0 0.2 0.2 {}
T {small tail switch, little clock feedthrough into CS} 2180 545 0 0 0.2 0.2 {}
T {limits the tail for integration gain, strong enough to take LA or LB to the rail in 30 ns} 80 745 0 0 0.2 0.2 {}
T {48 um2 keeps the latch offset near 0.2 mV at the input} 500 745 0 0 0.2 0.2 {}
T {as M8, own mismatch draw} 920 745 0 0 0.2 0.2 {}
T {cascode, keeps the output swing off M8, 8 um2 for matching} 1340 745 0 0 0.2 0.2 {}
T {as M10} 1760 745 0 0 0.2 0.2 {}
T {16 um2, at 1 um2 it added 0.24 mV of offset} 2180 745 0 0 0.2 0.2 {}
T {as M12} 80 945 0 0 0.2 0.2 {}
T {restores the high side, size uncritical} 500 945 0 0 0.2 0.2 {}
T {as M14} 920 945 0 0 0.2 0.2 {}
T {Precharge while STROBE is low} 1340 900 0 0 0.2 0.2 {}
T {minimum, 500 ns to precharge} 1760 945 0 0 0.2 0.2 {}
T {as M16} 2180 945 0 0 0.2 0.2 {}
T {clears the cascode node too} 80 1145 0 0 0.2 0.2 {}
T {as M18} 500 1145 0 0 0.2 0.2 {}
T {Latch output buffers} 920 1100 0 0 0.2 0.2 {}
T {isolates LA from the SR latch state} 1340 1145 0 0 0.2 0.2 {}
T {minimum} 1760 1145 0 0 0.2 0.2 {}
T {as M20, equal load on LB} 2180 1145 0 0 0.2 0.2 {}
T {minimum} 80 1345 0 0 0.2 0.2 {}
T {SR latch holds the decision} 500 1300 0 0 0.2 0.2 {}
T {minimum, static logic} 920 1345 0 0 0.2 0.2 {}
T {minimum} 1340 1345 0 0 0.2 0.2 {}
T {minimum} 1760 1345 0 0 0.2 0.2 {}
T {minimum} 2180 1345 0 0 0.2 0.2 {}
T {minimum} 80 1545 0 0 0.2 0.2 {}
T {minimum} 500 1545 0 0 0.2 0.2 {}
T {minimum} 920 1545 0 0 0.2 0.2 {}
T {minimum} 1340 1545 0 0 0.2 0.2 {}
T {Output on VDDL} 1760 1500 0 0 0.2 0.2 {}
T {wide for 1.08 V gate drive at ss_cold} 2180 1545 0 0 0.2 0.2 {}
T {full 3.3 V gate drive} 80 1745 0 0 0.2 0.2 {}
C {ipin.sym} -300 100 0 0 {name=p1000 lab=INP}
C {ipin.sym} -300 120 0 0 {name=p1001 lab=INM}
C {ipin.sym} -300 140 0 0 {name=p1002 lab=PBIAS}
C {ipin.sym} -300 160 0 0 {name=p1003 lab=STROBE}
C {ipin.sym} -300 180 0 0 {name=p1004 lab=STROBEB}
C {opin.sym} -300 200 0 0 {name=p1005 lab=OUT}
C {iopin.sym} -300 220 0 0 {name=p1006 lab=VDDH}
C {iopin.sym} -300 240 0 0 {name=p1007 lab=VDDL}
C {iopin.sym} -300 260 0 0 {name=p1008 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=MT
l=4u
w=8u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=M1
l=3.3u
w=150u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 100 0 0 {name=M2
l=3.3u
w=150u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 300 0 0 {name=M1C
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 300 0 0 {name=M2C
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 300 0 0 {name=MC1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 300 0 0 {name=MC2
l=30u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=M3
l=50u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=M4
l=50u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 500 0 0 {name=M5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 500 0 0 {name=M6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 500 0 0 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 700 0 0 {name=M7L
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 700 0 0 {name=M8
l=8u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 700 0 0 {name=M9
l=8u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 700 0 0 {name=M10
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 700 0 0 {name=M11
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 700 0 0 {name=M12
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=M13
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 900 0 0 {name=M14
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 900 0 0 {name=M15
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 900 0 0 {name=M16
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 900 0 0 {name=M17
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1100 0 0 {name=M18
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1100 0 0 {name=M19
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1100 0 0 {name=M20
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 1100 0 0 {name=M21
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1100 0 0 {name=M22
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1300 0 0 {name=M23
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1300 0 0 {name=M24
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1300 0 0 {name=M25
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 1300 0 0 {name=M26
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1300 0 0 {name=M27
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1500 0 0 {name=M28
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1500 0 0 {name=M29
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1500 0 0 {name=M30
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1500 0 0 {name=M31
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1500 0 0 {name=M32
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1700 0 0 {name=M33
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 100 0 0 {name=p1 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 540 70 0 1 {name=p2 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 540 130 0 1 {name=p3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 540 100 0 1 {name=p4 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 100 0 0 {name=p5 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1380 70 0 1 {name=p6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1380 130 0 1 {name=p7 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1380 100 0 1 {name=p8 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1760 100 0 0 {name=p9 sig_type=std_logic lab=INM}
C {lab_pin.sym} 1800 70 0 1 {name=p10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1800 130 0 1 {name=p11 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1800 100 0 1 {name=p12 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 300 0 0 {name=p13 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 120 270 0 1 {name=p14 sig_type=std_logic lab=DA}
C {lab_pin.sym} 120 330 0 1 {name=p15 sig_type=std_logic lab=OA}
C {lab_pin.sym} 120 300 0 1 {name=p16 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 300 0 0 {name=p17 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 540 270 0 1 {name=p18 sig_type=std_logic lab=DB}
C {lab_pin.sym} 540 330 0 1 {name=p19 sig_type=std_logic lab=OB}
C {lab_pin.sym} 540 300 0 1 {name=p20 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 300 0 0 {name=p21 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 960 270 0 1 {name=p22 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 960 330 0 1 {name=p23 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 960 300 0 1 {name=p24 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 300 0 0 {name=p25 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1380 270 0 1 {name=p26 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1380 330 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 300 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 300 0 0 {name=p29 sig_type=std_logic lab=OA}
C {lab_pin.sym} 2220 270 0 1 {name=p30 sig_type=std_logic lab=OA}
C {lab_pin.sym} 2220 330 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 300 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 500 0 0 {name=p33 sig_type=std_logic lab=OB}
C {lab_pin.sym} 120 470 0 1 {name=p34 sig_type=std_logic lab=OB}
C {lab_pin.sym} 120 530 0 1 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 500 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=p37 sig_type=std_logic lab=STROBEB}
C {lab_pin.sym} 960 470 0 1 {name=p38 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 960 530 0 1 {name=p39 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 960 500 0 1 {name=p40 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 500 0 0 {name=p41 sig_type=std_logic lab=STROBEB}
C {lab_pin.sym} 1380 470 0 1 {name=p42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1380 530 0 1 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 500 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 500 0 0 {name=p45 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2220 470 0 1 {name=p46 sig_type=std_logic lab=CS}
C {lab_pin.sym} 2220 530 0 1 {name=p47 sig_type=std_logic lab=CT}
C {lab_pin.sym} 2220 500 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 700 0 0 {name=p49 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 670 0 1 {name=p50 sig_type=std_logic lab=CT}
C {lab_pin.sym} 120 730 0 1 {name=p51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 700 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 700 0 0 {name=p53 sig_type=std_logic lab=OA}
C {lab_pin.sym} 540 670 0 1 {name=p54 sig_type=std_logic lab=PA}
C {lab_pin.sym} 540 730 0 1 {name=p55 sig_type=std_logic lab=CS}
C {lab_pin.sym} 540 700 0 1 {name=p56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 700 0 0 {name=p57 sig_type=std_logic lab=OB}
C {lab_pin.sym} 960 670 0 1 {name=p58 sig_type=std_logic lab=PB}
C {lab_pin.sym} 960 730 0 1 {name=p59 sig_type=std_logic lab=CS}
C {lab_pin.sym} 960 700 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 700 0 0 {name=p61 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1380 670 0 1 {name=p62 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1380 730 0 1 {name=p63 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1380 700 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 700 0 0 {name=p65 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 670 0 1 {name=p66 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1800 730 0 1 {name=p67 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1800 700 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 700 0 0 {name=p69 sig_type=std_logic lab=LB}
C {lab_pin.sym} 2220 670 0 1 {name=p70 sig_type=std_logic lab=LA}
C {lab_pin.sym} 2220 730 0 1 {name=p71 sig_type=std_logic lab=XA}
C {lab_pin.sym} 2220 700 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 900 0 0 {name=p73 sig_type=std_logic lab=LA}
C {lab_pin.sym} 120 870 0 1 {name=p74 sig_type=std_logic lab=LB}
C {lab_pin.sym} 120 930 0 1 {name=p75 sig_type=std_logic lab=XB}
C {lab_pin.sym} 120 900 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 900 0 0 {name=p77 sig_type=std_logic lab=LB}
C {lab_pin.sym} 540 870 0 1 {name=p78 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 540 930 0 1 {name=p79 sig_type=std_logic lab=LA}
C {lab_pin.sym} 540 900 0 1 {name=p80 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 920 900 0 0 {name=p81 sig_type=std_logic lab=LA}
C {lab_pin.sym} 960 870 0 1 {name=p82 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 960 930 0 1 {name=p83 sig_type=std_logic lab=LB}
C {lab_pin.sym} 960 900 0 1 {name=p84 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 900 0 0 {name=p85 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1800 870 0 1 {name=p86 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 930 0 1 {name=p87 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1800 900 0 1 {name=p88 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2180 900 0 0 {name=p89 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 2220 870 0 1 {name=p90 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2220 930 0 1 {name=p91 sig_type=std_logic lab=LB}
C {lab_pin.sym} 2220 900 0 1 {name=p92 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 80 1100 0 0 {name=p93 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 120 1070 0 1 {name=p94 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 1130 0 1 {name=p95 sig_type=std_logic lab=XA}
C {lab_pin.sym} 120 1100 0 1 {name=p96 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 1100 0 0 {name=p97 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 540 1070 0 1 {name=p98 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 540 1130 0 1 {name=p99 sig_type=std_logic lab=XB}
C {lab_pin.sym} 540 1100 0 1 {name=p100 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 1100 0 0 {name=p101 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1380 1070 0 1 {name=p102 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1380 1130 0 1 {name=p103 sig_type=std_logic lab=R}
C {lab_pin.sym} 1380 1100 0 1 {name=p104 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 1100 0 0 {name=p105 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1800 1070 0 1 {name=p106 sig_type=std_logic lab=R}
C {lab_pin.sym} 1800 1130 0 1 {name=p107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 1100 0 1 {name=p108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1100 0 0 {name=p109 sig_type=std_logic lab=LB}
C {lab_pin.sym} 2220 1070 0 1 {name=p110 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2220 1130 0 1 {name=p111 sig_type=std_logic lab=S}
C {lab_pin.sym} 2220 1100 0 1 {name=p112 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 80 1300 0 0 {name=p113 sig_type=std_logic lab=LB}
C {lab_pin.sym} 120 1270 0 1 {name=p114 sig_type=std_logic lab=S}
C {lab_pin.sym} 120 1330 0 1 {name=p115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1300 0 1 {name=p116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1300 0 0 {name=p117 sig_type=std_logic lab=R}
C {lab_pin.sym} 960 1270 0 1 {name=p118 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 960 1330 0 1 {name=p119 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 960 1300 0 1 {name=p120 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1340 1300 0 0 {name=p121 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 1270 0 1 {name=p122 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 1380 1330 0 1 {name=p123 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 1300 0 1 {name=p124 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1760 1300 0 0 {name=p125 sig_type=std_logic lab=R}
C {lab_pin.sym} 1800 1270 0 1 {name=p126 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1800 1330 0 1 {name=p127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 1300 0 1 {name=p128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1300 0 0 {name=p129 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 1270 0 1 {name=p130 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2220 1330 0 1 {name=p131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1300 0 1 {name=p132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1500 0 0 {name=p133 sig_type=std_logic lab=S}
C {lab_pin.sym} 120 1470 0 1 {name=p134 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 1530 0 1 {name=p135 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 120 1500 0 1 {name=p136 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 1500 0 0 {name=p137 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 1470 0 1 {name=p138 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 540 1530 0 1 {name=p139 sig_type=std_logic lab=QB}
C {lab_pin.sym} 540 1500 0 1 {name=p140 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 920 1500 0 0 {name=p141 sig_type=std_logic lab=S}
C {lab_pin.sym} 960 1470 0 1 {name=p142 sig_type=std_logic lab=QB}
C {lab_pin.sym} 960 1530 0 1 {name=p143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1500 0 1 {name=p144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1500 0 0 {name=p145 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 1470 0 1 {name=p146 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 1530 0 1 {name=p147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1500 0 1 {name=p148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1500 0 0 {name=p149 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 1470 0 1 {name=p150 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2220 1530 0 1 {name=p151 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2220 1500 0 1 {name=p152 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 80 1700 0 0 {name=p153 sig_type=std_logic lab=QB}
C {lab_pin.sym} 120 1670 0 1 {name=p154 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 120 1730 0 1 {name=p155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1700 0 1 {name=p156 sig_type=std_logic lab=VSS}
