v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -540 0 1 {name=p1 lab=VDDH}
C {iopin.sym} 40 540 0 1 {name=p2 lab=VSS}
T {Preamplifier} 120 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -460 0 0 {name=MT
l=4u
w=8u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
T {MT: 4 uA, twice the ladder diode} 240 -600 0 0 0.2 0.2 {}
C {ipin.sym} 40 -460 0 0 {name=p3 lab=PBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -320 0 0 {name=M1
l=3.3u
w=150u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -320 0 1 {name=M2
l=3.3u
w=150u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {495 um2: 0.2 mV a device} 40 -300 0 0 0.2 0.2 {}
C {ipin.sym} 40 -320 0 0 {name=p4 lab=INP}
C {ipin.sym} 560 -320 0 1 {name=p5 lab=INM}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -220 0 0 {name=M1C
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -220 0 1 {name=M2C
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {cascodes hold DA, DB} 470 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -460 0 0 {name=MC1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5 uA} 700 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 550 -460 0 0 {name=l6 sig_type=std_logic lab=PBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MC2
l=30u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {long: VCAS near 1.2 V} 630 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 400 0 0 {name=M3
l=50u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 400 0 1 {name=M4
l=50u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {long: gain 9.4; 100 um2 a load} 230 470 0 0 0.2 0.2 {}
T {Second preamplifier} 740 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -460 0 0 {name=MT2
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {2 uA} 990 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 830 -460 0 0 {name=l7 sig_type=std_logic lab=PBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -320 0 0 {name=M5
l=2.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -320 0 1 {name=M6
l=2.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {50 um2: 0.07 mV} 800 -255 0 0 0.2 0.2 {}
T {shields OA, OB} 800 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 400 0 0 {name=M5L
l=50u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 1 {name=M6L
l=50u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {long: gain 7.5} 810 470 0 0 0.2 0.2 {}
T {Integrator} 1220 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -460 0 0 {name=M10
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -460 0 1 {name=M11
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {minimum: little charge} 1320 -420 0 0 0.2 0.2 {}
T {kicked into FA, FB} 1320 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1230 -460 0 0 {name=l8 sig_type=std_logic lab=STROBE_H}
C {lab_pin.sym} 1550 -460 0 1 {name=l9 sig_type=std_logic lab=STROBE_H}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -100 0 0 {name=M8
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 1 {name=M9
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {8 um2 behind gain 70} 1320 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1330 -100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1450 -100 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -300 0 0 {name=l12 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1520 -300 0 1 {name=l13 sig_type=std_logic lab=FB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1370 20 0 0 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {minimum switch} 1460 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 20 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1370 120 0 0 {name=M7L
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {limiter: FA, FB fall in 2 ns} 1420 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 120 0 0 {name=l15 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 100 0 0 {name=MS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 200 0 0 {name=MS2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {minimum: CLK one gate after STROBE_HB} 1020 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 50 0 1 {name=l16 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1200 250 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 150 0 0 {name=l18 sig_type=std_logic lab=STROBE_HB}
T {Regenerative latch} 1660 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -460 0 0 {name=M12
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {long: limits the crowbar at the start} 1860 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1710 -460 0 0 {name=l19 sig_type=std_logic lab=STROBE_HB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -300 0 0 {name=M13
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -300 0 1 {name=M14
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -330 0 0 {name=M12N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {minimum, drains} 2035 -255 0 0 0.2 0.2 {}
T {LT in reset} 2035 -235 0 0 0.2 0.2 {}
C {lab_pin.sym} 1950 -330 0 0 {name=l20 sig_type=std_logic lab=STROBE_HB}
C {lab_pin.sym} 2020 -270 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1730 -300 0 1 {name=l22 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1830 -300 0 0 {name=l23 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -120 0 0 {name=M15
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -120 0 1 {name=M16
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1950 -300 0 1 {name=l24 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1610 -300 0 0 {name=l25 sig_type=std_logic lab=LB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 20 0 0 {name=M17
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 20 0 1 {name=M18
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {5 mV behind a gain of 400} 1600 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1550 20 0 0 {name=l26 sig_type=std_logic lab=FA}
C {lab_pin.sym} 2010 20 0 1 {name=l27 sig_type=std_logic lab=FB}
T {light LA, LB: fast regeneration} 1720 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1730 -120 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1830 -120 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1650 20 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1910 20 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {SR latch holds the decision} 2140 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -460 0 0 {name=M20
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -360 0 0 {name=M21
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -200 0 0 {name=M22
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 -200 0 0 {name=M23
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2250 -360 0 1 {name=l32 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2220 -110 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 -200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 -200 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 120 0 0 {name=M24
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 220 0 0 {name=M25
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 380 0 0 {name=M26
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 380 0 0 {name=M27
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 70 0 1 {name=l36 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2250 220 0 1 {name=l37 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2240 380 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 380 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {minimum, static logic} 2300 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -300 0 0 {name=l40 sig_type=std_logic lab=LA}
C {lab_pin.sym} 2100 240 0 0 {name=l41 sig_type=std_logic lab=LB}
T {Output on VDDL} 2500 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -120 0 0 {name=M32
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 20 0 0 {name=M33
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {wide for 1.08 V at ss_cold} 2650 -130 0 0 0.2 0.2 {}
T {full 3.3 V gate drive} 2650 10 0 0 0.2 0.2 {}
C {iopin.sym} 2560 -200 0 0 {name=p42 lab=VDDL}
C {opin.sym} 2640 -50 0 0 {name=p43 lab=OUT}
C {ipin.sym} 40 640 0 0 {name=p44 lab=STROBE_H}
C {lab_pin.sym} 100 640 0 1 {name=l45 sig_type=std_logic lab=STROBE_H}
C {ipin.sym} 40 680 0 0 {name=p46 lab=STROBE_HB}
C {lab_pin.sym} 100 680 0 1 {name=l47 sig_type=std_logic lab=STROBE_HB}
C {lab_wire.sym} 700 -60 0 0 {name=l48 sig_type=std_logic lab=OA}
C {lab_wire.sym} 1060 -20 0 0 {name=l49 sig_type=std_logic lab=OB}
C {lab_wire.sym} 620 -140 0 0 {name=l50 sig_type=std_logic lab=VCAS}
C {lab_wire.sym} 1220 -160 0 0 {name=l51 sig_type=std_logic lab=PA}
C {lab_wire.sym} 1560 300 0 0 {name=l52 sig_type=std_logic lab=PB}
C {lab_wire.sym} 1310 150 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {lab_wire.sym} 2470 -270 0 0 {name=l54 sig_type=std_logic lab=QB}
C {lab_wire.sym} 2400 310 0 0 {name=l55 sig_type=std_logic lab=Q}
N 40 -540 2260 -540 {}
N 40 540 2660 540 {}
N 320 -490 320 -540 {}
N 320 -460 340 -460 {}
N 340 -460 340 -490 {}
N 340 -490 320 -490 {}
N 40 -460 280 -460 {}
N 320 -430 320 -380 {}
N 200 -350 200 -380 {}
N 200 -380 240 -380 {}
N 240 -380 320 -380 {}
N 320 -380 380 -380 {}
N 380 -380 420 -380 {}
N 420 -380 420 -350 {}
N 200 -320 240 -320 {}
N 240 -320 240 -380 {}
N 420 -320 380 -320 {}
N 380 -320 380 -380 {}
N 40 -320 160 -320 {}
N 460 -320 560 -320 {}
N 200 -290 200 -250 {}
N 420 -290 420 -250 {}
N 200 -220 240 -220 {}
N 240 -220 240 -320 {}
N 420 -220 380 -220 {}
N 380 -220 380 -320 {}
N 160 -220 130 -220 {}
N 130 -220 130 -140 {}
N 130 -140 490 -140 {}
N 460 -220 490 -220 {}
N 490 -220 490 -140 {}
N 490 -140 620 -140 {}
N 620 -490 620 -540 {}
N 620 -460 640 -460 {}
N 640 -460 640 -490 {}
N 640 -490 620 -490 {}
N 580 -460 550 -460 {}
N 620 -430 620 -140 {}
N 620 -140 620 370 {}
N 580 400 580 370 {}
N 580 370 620 370 {}
N 620 430 620 540 {}
N 620 400 640 400 {}
N 640 400 640 430 {}
N 640 430 620 430 {}
N 200 430 200 540 {}
N 200 400 220 400 {}
N 220 400 220 430 {}
N 220 430 200 430 {}
N 420 430 420 540 {}
N 420 400 400 400 {}
N 400 400 400 430 {}
N 400 430 420 430 {}
N 200 -190 200 340 {}
N 200 340 200 370 {}
N 160 400 160 340 {}
N 160 340 200 340 {}
N 420 -190 420 340 {}
N 420 340 420 370 {}
N 460 400 460 340 {}
N 460 340 420 340 {}
N 900 -490 900 -540 {}
N 900 -460 920 -460 {}
N 920 -460 920 -490 {}
N 920 -490 900 -490 {}
N 860 -460 830 -460 {}
N 900 -430 900 -380 {}
N 780 -350 780 -380 {}
N 780 -380 820 -380 {}
N 820 -380 900 -380 {}
N 900 -380 940 -380 {}
N 940 -380 980 -380 {}
N 980 -380 980 -350 {}
N 780 -320 820 -320 {}
N 820 -320 820 -380 {}
N 980 -320 940 -320 {}
N 940 -320 940 -380 {}
N 780 430 780 540 {}
N 780 400 800 400 {}
N 800 400 800 430 {}
N 800 430 780 430 {}
N 980 430 980 540 {}
N 980 400 960 400 {}
N 960 400 960 430 {}
N 960 430 980 430 {}
N 780 -290 780 -160 {}
N 780 -160 780 340 {}
N 780 340 780 370 {}
N 740 400 740 340 {}
N 740 340 780 340 {}
N 980 -290 980 300 {}
N 980 300 980 340 {}
N 980 340 980 370 {}
N 1020 400 1020 340 {}
N 1020 340 980 340 {}
N 200 -60 700 -60 {}
N 700 -60 700 -320 {}
N 700 -320 740 -320 {}
N 420 -20 1060 -20 {}
N 1060 -20 1060 -320 {}
N 1060 -320 1020 -320 {}
N 1300 -490 1300 -540 {}
N 1300 -460 1320 -460 {}
N 1320 -460 1320 -490 {}
N 1320 -490 1300 -490 {}
N 1480 -490 1480 -540 {}
N 1480 -460 1460 -460 {}
N 1460 -460 1460 -490 {}
N 1460 -490 1480 -490 {}
N 1260 -460 1230 -460 {}
N 1520 -460 1550 -460 {}
N 1300 -100 1330 -100 {}
N 1480 -100 1450 -100 {}
N 1300 -430 1300 -300 {}
N 1300 -300 1300 -130 {}
N 1480 -430 1480 -300 {}
N 1480 -300 1480 -130 {}
N 1300 -300 1260 -300 {}
N 1480 -300 1520 -300 {}
N 1300 -70 1300 -40 {}
N 1300 -40 1390 -40 {}
N 1390 -40 1480 -40 {}
N 1480 -40 1480 -70 {}
N 1390 -10 1390 -40 {}
N 1390 20 1420 20 {}
N 1390 50 1390 90 {}
N 1350 120 1320 120 {}
N 1390 150 1390 540 {}
N 1390 120 1410 120 {}
N 1410 120 1410 150 {}
N 1410 150 1390 150 {}
N 780 -160 1220 -160 {}
N 1220 -160 1220 -100 {}
N 1220 -100 1260 -100 {}
N 980 300 1560 300 {}
N 1560 300 1560 -100 {}
N 1560 -100 1520 -100 {}
N 1200 70 1200 50 {}
N 1200 100 1220 100 {}
N 1220 100 1220 70 {}
N 1220 70 1200 70 {}
N 1200 230 1200 250 {}
N 1200 200 1220 200 {}
N 1220 200 1220 230 {}
N 1220 230 1200 230 {}
N 1160 100 1160 150 {}
N 1160 150 1160 200 {}
N 1160 150 1120 150 {}
N 1200 130 1200 150 {}
N 1200 150 1200 170 {}
N 1200 150 1310 150 {}
N 1310 150 1310 20 {}
N 1310 20 1350 20 {}
N 1780 -490 1780 -540 {}
N 1780 -460 1800 -460 {}
N 1800 -460 1800 -490 {}
N 1800 -490 1780 -490 {}
N 1740 -460 1710 -460 {}
N 1780 -430 1780 -390 {}
N 1700 -330 1700 -390 {}
N 1700 -390 1780 -390 {}
N 1780 -390 1860 -390 {}
N 1860 -390 1860 -330 {}
N 1860 -390 2020 -390 {}
N 2020 -390 2020 -360 {}
N 1980 -330 1950 -330 {}
N 2020 -300 2020 -270 {}
N 2020 -330 2040 -330 {}
N 2040 -330 2040 -300 {}
N 2040 -300 2020 -300 {}
N 1700 -300 1730 -300 {}
N 1860 -300 1830 -300 {}
N 1700 -270 1700 -150 {}
N 1860 -270 1860 -150 {}
N 1660 -300 1640 -300 {}
N 1640 -300 1640 -120 {}
N 1640 -120 1660 -120 {}
N 1900 -300 1920 -300 {}
N 1920 -300 1920 -120 {}
N 1920 -120 1900 -120 {}
N 1700 -240 1920 -240 {}
N 1860 -200 1640 -200 {}
N 1920 -300 1950 -300 {}
N 1640 -300 1610 -300 {}
N 1620 -10 1620 -170 {}
N 1620 -170 1700 -170 {}
N 1940 -10 1940 -170 {}
N 1940 -170 1860 -170 {}
N 1580 20 1550 20 {}
N 1980 20 2010 20 {}
N 1620 50 1620 80 {}
N 1620 80 1700 80 {}
N 1700 80 1780 80 {}
N 1780 80 1860 80 {}
N 1860 80 1940 80 {}
N 1940 80 1940 50 {}
N 1700 -90 1700 80 {}
N 1860 -90 1860 80 {}
N 1780 80 1780 540 {}
N 1700 -120 1730 -120 {}
N 1860 -120 1830 -120 {}
N 1620 20 1650 20 {}
N 1940 20 1910 20 {}
N 2220 -490 2220 -540 {}
N 2220 -460 2240 -460 {}
N 2240 -460 2240 -490 {}
N 2240 -490 2220 -490 {}
N 2220 -430 2220 -390 {}
N 2220 -360 2250 -360 {}
N 2220 -330 2220 -270 {}
N 2220 -270 2220 -230 {}
N 2220 -270 2340 -270 {}
N 2340 -270 2340 -230 {}
N 2220 -170 2220 -140 {}
N 2220 -140 2340 -140 {}
N 2340 -140 2340 -170 {}
N 2220 -140 2220 -110 {}
N 2220 -200 2240 -200 {}
N 2340 -200 2360 -200 {}
N 2220 90 2220 70 {}
N 2220 120 2240 120 {}
N 2240 120 2240 90 {}
N 2240 90 2220 90 {}
N 2220 150 2220 190 {}
N 2220 220 2250 220 {}
N 2220 250 2220 310 {}
N 2220 310 2220 350 {}
N 2220 310 2340 310 {}
N 2340 310 2340 350 {}
N 2220 410 2220 440 {}
N 2220 440 2340 440 {}
N 2340 440 2340 410 {}
N 2220 440 2220 540 {}
N 2220 380 2240 380 {}
N 2340 380 2360 380 {}
N 2180 -460 2140 -460 {}
N 2140 -460 2140 -300 {}
N 2140 -300 2140 -200 {}
N 2140 -200 2180 -200 {}
N 2140 -300 2100 -300 {}
N 2180 120 2140 120 {}
N 2140 120 2140 240 {}
N 2140 240 2140 380 {}
N 2140 380 2180 380 {}
N 2140 240 2100 240 {}
N 2180 -360 2160 -360 {}
N 2160 -360 2160 -320 {}
N 2160 -320 2400 -320 {}
N 2400 -320 2400 310 {}
N 2400 310 2340 310 {}
N 2300 -200 2290 -200 {}
N 2290 -200 2290 -320 {}
N 2180 220 2160 220 {}
N 2160 220 2160 180 {}
N 2160 180 2420 180 {}
N 2420 180 2420 -270 {}
N 2420 -270 2340 -270 {}
N 2300 380 2290 380 {}
N 2290 380 2290 180 {}
N 2560 -150 2560 -200 {}
N 2560 -120 2580 -120 {}
N 2580 -120 2580 -150 {}
N 2580 -150 2560 -150 {}
N 2520 -120 2500 -120 {}
N 2500 -120 2500 20 {}
N 2500 20 2520 20 {}
N 2560 -90 2560 -50 {}
N 2560 -50 2560 -10 {}
N 2560 -50 2640 -50 {}
N 2560 50 2560 540 {}
N 2560 20 2580 20 {}
N 2580 20 2580 50 {}
N 2580 50 2560 50 {}
N 2420 -270 2470 -270 {}
N 2470 -270 2470 -50 {}
N 2470 -50 2500 -50 {}
N 40 640 100 640 {}
N 40 680 100 680 {}
T {Equalizer} 360 580 0 0 0.3 0.3 {}
T {EQ_H high while a DAC drives ELEC: the stages start each sample from balance} 360 740 0 0 0.2 0.2 {}
C {ipin.sym} 40 720 0 0 {name=p153 lab=EQ_H}
C {lab_pin.sym} 100 720 0 1 {name=l154 sig_type=std_logic lab=EQ_H}
N 40 720 100 720 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 660 0 0 {name=MEQ1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {minimum: little charge, 20 kOhm beside 250 kOhm loads} 480 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 610 0 1 {name=l155 sig_type=std_logic lab=OA}
C {lab_pin.sym} 460 710 0 1 {name=l156 sig_type=std_logic lab=OB}
C {lab_pin.sym} 400 660 0 0 {name=l157 sig_type=std_logic lab=EQ_H}
C {lab_pin.sym} 500 660 0 1 {name=l158 sig_type=std_logic lab=VSS}
N 460 610 460 630 {}
N 460 690 460 710 {}
N 400 660 420 660 {}
N 460 660 500 660 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 660 0 0 {name=MEQ2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 610 0 1 {name=l159 sig_type=std_logic lab=PA}
C {lab_pin.sym} 860 710 0 1 {name=l160 sig_type=std_logic lab=PB}
C {lab_pin.sym} 800 660 0 0 {name=l161 sig_type=std_logic lab=EQ_H}
C {lab_pin.sym} 900 660 0 1 {name=l162 sig_type=std_logic lab=VSS}
N 860 610 860 630 {}
N 860 690 860 710 {}
N 800 660 820 660 {}
N 860 660 900 660 {}
