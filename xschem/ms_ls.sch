v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Input complement on VDDL} -160 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {twice M2 for a mid-rail trip point} -200 -60 0 0 0.2 0.2 {}
T {half of M1, both thin oxide on VDDL} -200 150 0 0 0.2 0.2 {}
N -20 -120 -20 0 {}
N -20 0 -20 100 {}
N -20 0 -60 0 {}
N -60 0 -60 280 {}
N 20 -90 20 0 {}
N 20 0 20 70 {}
C {lab_wire.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=INB}
N 20 -150 20 -200 {}
N 20 -120 60 -120 {}
N 60 -120 60 -200 {}
N -140 -200 20 -200 {}
N 20 -200 60 -200 {}
C {iopin.sym} -140 -200 0 1 {name=p2 lab=VDDL}
N 20 130 20 200 {}
N 20 100 60 100 {}
N 60 100 60 200 {}
T {Cross-coupled latch on VDDH} 220 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -200 0 0 {name=M6
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -200 0 1 {name=M5
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 100 0 0 {name=M4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 100 0 1 {name=M3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {weak loads, long so that M3 and M4 win} 380 -340 0 0 0.2 0.2 {}
T {overpower M5 and M6 tenfold at 1.08 V, ss_cold} 380 230 0 0 0.2 0.2 {}
N 280 -170 280 -100 {}
N 280 -100 280 -60 {}
N 280 -60 280 20 {}
N 280 20 280 70 {}
C {lab_wire.sym} 520 20 0 0 {name=l3 sig_type=std_logic lab=X}
N 760 -170 760 -120 {}
N 760 -120 760 -40 {}
N 760 -40 760 70 {}
C {lab_wire.sym} 940 -40 0 0 {name=l4 sig_type=std_logic lab=XB}
N 240 -200 220 -200 {}
N 220 -200 220 -120 {}
N 220 -120 760 -120 {}
N 800 -200 820 -200 {}
N 820 -200 820 -100 {}
N 820 -100 280 -100 {}
N 280 -230 280 -280 {}
N 760 -230 760 -280 {}
N 280 -200 320 -200 {}
N 320 -200 320 -280 {}
N 760 -200 720 -200 {}
N 720 -200 720 -280 {}
N 280 130 280 200 {}
N 760 130 760 200 {}
N 280 100 320 100 {}
N 320 100 320 200 {}
N 760 100 720 100 {}
N 720 100 720 200 {}
N 20 0 180 0 {}
N 180 0 180 100 {}
N 180 100 240 100 {}
N -160 300 -60 300 {}
N -60 300 840 300 {}
N 840 300 840 100 {}
N 840 100 800 100 {}
N -60 280 -60 300 {}
C {ipin.sym} -160 300 0 0 {name=p5 lab=IN}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M7
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {holds X low while VDDL is absent} 420 160 0 0 0.2 0.2 {}
N 520 70 520 20 {}
N 520 20 280 20 {}
N 520 130 520 200 {}
N 520 100 560 100 {}
N 560 100 560 200 {}
N 480 100 460 100 {}
C {lab_pin.sym} 460 100 0 0 {name=l6 sig_type=std_logic lab=LOW_OFF}
T {Output buffers} 920 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -200 0 0 {name=M11
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 100 0 0 {name=M12
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {drive 140 fF within a few ns} 1000 -140 0 0 0.2 0.2 {}
N 940 -200 940 -40 {}
N 940 -40 940 100 {}
N 760 -40 940 -40 {}
N 980 -170 980 -40 {}
N 980 -40 980 70 {}
N 980 -230 980 -280 {}
N 980 -200 1020 -200 {}
N 1020 -200 1020 -280 {}
N 980 130 980 200 {}
N 980 100 1020 100 {}
N 1020 100 1020 200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 100 0 0 {name=M8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {holds OUT low through a fast VDDH ramp} 1140 230 0 0 0.2 0.2 {}
N 980 -40 1200 -40 {}
N 1200 -40 1280 -40 {}
N 1200 70 1200 -40 {}
N 1200 130 1200 200 {}
N 1200 100 1240 100 {}
N 1240 100 1240 200 {}
N 1160 100 1140 100 {}
C {lab_pin.sym} 1140 100 0 0 {name=l7 sig_type=std_logic lab=LOW_OFF}
C {opin.sym} 1280 -40 0 0 {name=p8 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=M9
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=M10
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {as M11 and M12} 1440 -140 0 0 0.2 0.2 {}
N 1380 -200 1380 -60 {}
N 1380 -60 1380 100 {}
N 280 -60 1380 -60 {}
N 1420 -170 1420 0 {}
N 1420 0 1420 70 {}
N 1420 0 1500 0 {}
C {opin.sym} 1500 0 0 0 {name=p9 lab=OUTB}
N 1420 -230 1420 -280 {}
N 1420 -200 1460 -200 {}
N 1460 -200 1460 -280 {}
N 1420 130 1420 200 {}
N 1420 100 1460 100 {}
N 1460 100 1460 200 {}
T {VDDL-absent detector} 1640 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -200 0 0 {name=M17
l=3u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {9 um2 gate capacitor,} 1620 -360 0 0 0.2 0.2 {}
T {lifts LOW_OFF with VDDH} 1620 -340 0 0 0.2 0.2 {}
N 1660 -200 1660 -100 {}
N 1700 -230 1700 -280 {}
N 1700 -170 1740 -170 {}
N 1740 -170 1740 -200 {}
N 1740 -200 1740 -280 {}
N 1700 -200 1740 -200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -200 0 0 {name=M18
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {off, leaks more than M13 so LOW_OFF} 1840 -140 0 0 0.2 0.2 {}
T {cannot rest low without VDDL} 1840 -120 0 0 0.2 0.2 {}
N 1840 -200 1840 -280 {}
N 1880 -230 1880 -280 {}
N 1880 -200 1920 -200 {}
N 1920 -200 1920 -280 {}
N 1880 -170 1880 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -200 0 1 {name=M14
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {weak keeper, M13 wins from 0.75 V} 2040 -340 0 0 0.2 0.2 {}
N 2080 -230 2080 -280 {}
N 2080 -200 2040 -200 {}
N 2040 -200 2040 -280 {}
N 1580 -100 1660 -100 {}
N 1660 -100 1880 -100 {}
N 1880 -100 2080 -100 {}
C {lab_pin.sym} 1580 -100 0 0 {name=l10 sig_type=std_logic lab=LOW_OFF}
N 2080 -170 2080 -100 {}
N 2080 -100 2080 0 {}
N 2080 0 2080 70 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 100 0 0 {name=M13
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {clears LOW_OFF from 0.75 V of VDDL} 1900 230 0 0 0.2 0.2 {}
N 2080 130 2080 200 {}
N 2080 100 2120 100 {}
N 2120 100 2120 200 {}
N 2040 100 2000 100 {}
C {lab_pin.sym} 2000 100 0 0 {name=l11 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -200 0 0 {name=M15
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 100 0 0 {name=M16
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {low trip point, so the keeper} 2320 -140 0 0 0.2 0.2 {}
T {turns on early in a ramp} 2320 -120 0 0 0.2 0.2 {}
N 2260 -200 2260 0 {}
N 2260 0 2260 100 {}
N 2080 0 2260 0 {}
N 2300 -170 2300 -120 {}
N 2300 -120 2300 70 {}
C {lab_wire.sym} 2180 -120 0 0 {name=l12 sig_type=std_logic lab=LOW_ON}
N 2300 -120 2180 -120 {}
N 2180 -120 2180 -200 {}
N 2180 -200 2120 -200 {}
N 2300 -230 2300 -280 {}
N 2300 -200 2340 -200 {}
N 2340 -200 2340 -280 {}
N 2300 130 2300 200 {}
N 2300 100 2340 100 {}
N 2340 100 2340 200 {}
N 200 -280 280 -280 {}
N 280 -280 320 -280 {}
N 320 -280 720 -280 {}
N 720 -280 760 -280 {}
N 760 -280 980 -280 {}
N 980 -280 1020 -280 {}
N 1020 -280 1420 -280 {}
N 1420 -280 1460 -280 {}
N 1460 -280 1700 -280 {}
N 1700 -280 1740 -280 {}
N 1740 -280 1840 -280 {}
N 1840 -280 1880 -280 {}
N 1880 -280 1920 -280 {}
N 1920 -280 2040 -280 {}
N 2040 -280 2080 -280 {}
N 2080 -280 2300 -280 {}
N 2300 -280 2340 -280 {}
C {iopin.sym} 200 -280 0 1 {name=p13 lab=VDDH}
N -140 200 20 200 {}
N 20 200 60 200 {}
N 60 200 280 200 {}
N 280 200 320 200 {}
N 320 200 520 200 {}
N 520 200 560 200 {}
N 560 200 720 200 {}
N 720 200 760 200 {}
N 760 200 980 200 {}
N 980 200 1020 200 {}
N 1020 200 1200 200 {}
N 1200 200 1240 200 {}
N 1240 200 1420 200 {}
N 1420 200 1460 200 {}
N 1460 200 2080 200 {}
N 2080 200 2120 200 {}
N 2120 200 2300 200 {}
N 2300 200 2340 200 {}
C {iopin.sym} -140 200 0 1 {name=p14 lab=VSS}
