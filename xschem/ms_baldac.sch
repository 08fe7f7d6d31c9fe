v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=B_3_H}
N -400 -80 -340 -80 {}
C {lab_pin.sym} -340 -80 0 1 {name=l2 sig_type=std_logic lab=B_3_H}
C {ipin.sym} -400 -60 0 0 {name=p5 lab=B_2_H}
N -400 -60 -340 -60 {}
C {lab_pin.sym} -340 -60 0 1 {name=l4 sig_type=std_logic lab=B_2_H}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=B_1_H}
N -400 -40 -340 -40 {}
C {lab_pin.sym} -340 -40 0 1 {name=l6 sig_type=std_logic lab=B_1_H}
C {ipin.sym} -400 -20 0 0 {name=p1 lab=B_0_H}
N -400 -20 -340 -20 {}
C {lab_pin.sym} -340 -20 0 1 {name=l8 sig_type=std_logic lab=B_0_H}
C {ipin.sym} -400 0 0 0 {name=p15 lab=B_3_HB}
N -400 0 -340 0 {}
C {lab_pin.sym} -340 0 0 1 {name=l10 sig_type=std_logic lab=B_3_HB}
C {ipin.sym} -400 20 0 0 {name=p13 lab=B_2_HB}
N -400 20 -340 20 {}
C {lab_pin.sym} -340 20 0 1 {name=l12 sig_type=std_logic lab=B_2_HB}
C {ipin.sym} -400 40 0 0 {name=p11 lab=B_1_HB}
N -400 40 -340 40 {}
C {lab_pin.sym} -340 40 0 1 {name=l14 sig_type=std_logic lab=B_1_HB}
C {ipin.sym} -400 60 0 0 {name=p9 lab=B_0_HB}
N -400 60 -340 60 {}
C {lab_pin.sym} -340 60 0 1 {name=l16 sig_type=std_logic lab=B_0_HB}
C {ipin.sym} -400 80 0 0 {name=p17 lab=PUSH_H}
N -400 80 -340 80 {}
C {lab_pin.sym} -340 80 0 1 {name=l18 sig_type=std_logic lab=PUSH_H}
C {ipin.sym} -400 100 0 0 {name=p19 lab=PUSH_HB}
N -400 100 -340 100 {}
C {lab_pin.sym} -340 100 0 1 {name=l20 sig_type=std_logic lab=PUSH_HB}
C {ipin.sym} -400 120 0 0 {name=p21 lab=PULL_H}
N -400 120 -340 120 {}
C {lab_pin.sym} -340 120 0 1 {name=l22 sig_type=std_logic lab=PULL_H}
C {ipin.sym} -400 140 0 0 {name=p23 lab=PULL_HB}
N -400 140 -340 140 {}
C {lab_pin.sym} -340 140 0 1 {name=l24 sig_type=std_logic lab=PULL_HB}
T {Push reference} 180 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -800 0 0 {name=MPR6
l=2u
w=12u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -830 320 -900 {}
N 280 -800 240 -800 {}
N 320 -800 360 -800 {}
N 360 -800 360 -900 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -720 0 0 {name=MPR5
l=2u
w=12u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -770 320 -750 {}
N 280 -720 240 -720 {}
N 320 -720 360 -720 {}
N 360 -720 360 -900 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -640 0 0 {name=MPR4
l=2u
w=12u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -690 320 -670 {}
N 280 -640 240 -640 {}
N 320 -640 360 -640 {}
N 360 -640 360 -900 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -560 0 0 {name=MPR3
l=2u
w=12u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -610 320 -590 {}
N 280 -560 240 -560 {}
N 320 -560 360 -560 {}
N 360 -560 360 -900 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -480 0 0 {name=MPR2
l=2u
w=12u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -530 320 -510 {}
N 280 -480 240 -480 {}
N 320 -480 360 -480 {}
N 360 -480 360 -900 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MPR1
l=2u
w=12u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -450 320 -430 {}
N 280 -400 240 -400 {}
N 320 -400 360 -400 {}
N 360 -400 360 -900 {}
T {one unit's W/L, 36 units' area} 380 -600 0 0 0.2 0.2 {}
T {1.6 % a 2u/2u unit, 0.27 % here} 380 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -320 0 0 {name=MPRC
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -370 320 -350 {}
C {lab_wire.sym} 320 -370 0 0 {name=l25 sig_type=std_logic lab=XPR}
T {as a bit cascode, so XPR} 380 -330 0 0 0.2 0.2 {}
T {sits at the bits' drains} 380 -310 0 0 0.2 0.2 {}
N 320 -320 360 -320 {}
N 360 -320 360 -900 {}
N 320 -290 320 -250 {}
N 320 -250 240 -250 {}
N 240 -250 240 -400 {}
N 240 -400 240 -480 {}
N 240 -480 240 -560 {}
N 240 -560 240 -640 {}
N 240 -640 240 -720 {}
N 240 -720 240 -800 {}
N 240 -800 240 -860 {}
N 240 -250 100 -250 {}
C {ipin.sym} 100 -250 0 0 {name=p26 lab=IP_BAL}
N 280 -320 280 -270 {}
N 280 -270 700 -270 {}
N 700 -270 920 -270 {}
C {lab_wire.sym} 700 -270 0 0 {name=l27 sig_type=std_logic lab=VCP}
T {Push cascode bias} 480 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -800 0 0 {name=MPB2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -680 0 0 {name=MPB1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -480 0 0 {name=MNBP
l=24u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {a unit and a cascode} 640 -750 0 0 0.2 0.2 {}
T {as diodes at 0.25 uA} 640 -730 0 0 0.2 0.2 {}
T {quarter of a pull unit} 640 -440 0 0 0.2 0.2 {}
N 600 -830 600 -900 {}
N 600 -800 640 -800 {}
N 640 -800 640 -900 {}
N 600 -680 640 -680 {}
N 640 -680 640 -900 {}
N 600 -770 600 -740 {}
N 600 -740 600 -710 {}
N 560 -800 540 -800 {}
N 540 -800 540 -740 {}
N 540 -740 600 -740 {}
N 600 -650 600 -600 {}
N 600 -600 600 -560 {}
N 600 -560 600 -510 {}
N 560 -680 540 -680 {}
N 540 -680 540 -600 {}
N 540 -600 600 -600 {}
N 560 -480 520 -480 {}
C {lab_pin.sym} 520 -480 0 0 {name=l28 sig_type=std_logic lab=IN_BAL}
N 600 -450 600 -420 {}
N 600 -420 640 -420 {}
N 600 -480 640 -480 {}
N 640 -480 640 -420 {}
N 600 -420 560 -420 {}
C {lab_pin.sym} 560 -420 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -640 0 0 {name=MCP
l=10u
w=30u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1.3 pF holds VCP while} 780 -720 0 0 0.2 0.2 {}
T {the cascode gates charge} 780 -700 0 0 0.2 0.2 {}
N 720 -640 700 -640 {}
N 700 -640 700 -560 {}
N 700 -560 600 -560 {}
N 700 -560 700 -270 {}
N 760 -670 760 -900 {}
N 760 -610 800 -610 {}
N 800 -610 800 -640 {}
N 800 -640 800 -900 {}
N 760 -640 800 -640 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -500 0 0 {name=MPENB
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -340 0 0 {name=MPEN
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {enable passes, gate load only} 940 -250 0 0 0.2 0.2 {}
N 920 -530 920 -900 {}
N 920 -500 960 -500 {}
N 960 -500 960 -900 {}
N 920 -340 960 -340 {}
N 960 -340 960 -900 {}
N 880 -500 840 -500 {}
C {lab_pin.sym} 840 -500 0 0 {name=l30 sig_type=std_logic lab=PUSH_H}
N 880 -340 840 -340 {}
C {lab_pin.sym} 840 -340 0 0 {name=l31 sig_type=std_logic lab=PUSH_HB}
N 920 -470 920 -420 {}
N 920 -420 920 -370 {}
N 920 -310 920 -270 {}
T {Push bits, cascodes switched by their gates} 1000 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -780 0 0 {name=MPMU
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -660 0 0 {name=MPCU
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 -810 1220 -900 {}
N 1220 -780 1260 -780 {}
N 1220 -660 1260 -660 {}
N 1260 -660 1260 -780 {}
N 1260 -780 1260 -900 {}
N 1180 -780 1180 -860 {}
N 1220 -750 1220 -690 {}
N 1220 -630 1220 0 {}
N 1180 -660 1140 -660 {}
N 1140 -660 1140 -420 {}
T {the constant unit, 2u/2u} 1240 -600 0 0 0.2 0.2 {}
T {2u/1u cascodes a unit,} 1180 -390 0 0 0.2 0.2 {}
T {switched by their gates} 1180 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -780 0 0 {name=MPM0
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -660 0 0 {name=MPC0
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1600 -810 1600 -900 {}
N 1600 -780 1640 -780 {}
N 1600 -660 1640 -660 {}
N 1640 -660 1640 -780 {}
N 1640 -780 1640 -900 {}
N 1560 -780 1560 -860 {}
N 1600 -750 1600 -690 {}
N 1600 -630 1600 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -560 0 0 {name=MPD0
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -460 0 0 {name=MPS0
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1440 -590 1440 -610 {}
N 1440 -610 1480 -610 {}
N 1440 -610 1400 -610 {}
C {lab_pin.sym} 1400 -610 0 0 {name=l32 sig_type=std_logic lab=VDDH}
N 1440 -560 1480 -560 {}
N 1480 -560 1480 -610 {}
N 1440 -460 1480 -460 {}
N 1480 -460 1480 -560 {}
N 1400 -560 1360 -560 {}
C {lab_pin.sym} 1360 -560 0 0 {name=l33 sig_type=std_logic lab=B_0_H}
N 1400 -460 1360 -460 {}
C {lab_pin.sym} 1360 -460 0 0 {name=l34 sig_type=std_logic lab=B_0_HB}
N 1440 -530 1440 -510 {}
N 1440 -510 1440 -490 {}
N 1440 -510 1520 -510 {}
N 1520 -510 1520 -660 {}
N 1520 -660 1560 -660 {}
C {lab_wire.sym} 1520 -510 0 0 {name=l35 sig_type=std_logic lab=GP0}
N 1440 -430 1440 -420 {}
T {1 unit} 1620 -600 0 0 0.2 0.2 {}
T {MPS passes VCP_ON, MPD} 1380 -390 0 0 0.2 0.2 {}
T {holds the cascode off} 1380 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -780 0 0 {name=MPM1
l=2u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -660 0 0 {name=MPC1
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1980 -810 1980 -900 {}
N 1980 -780 2020 -780 {}
N 1980 -660 2020 -660 {}
N 2020 -660 2020 -780 {}
N 2020 -780 2020 -900 {}
N 1940 -780 1940 -860 {}
N 1980 -750 1980 -690 {}
N 1980 -630 1980 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -560 0 0 {name=MPD1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -460 0 0 {name=MPS1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 -590 1820 -610 {}
N 1820 -610 1860 -610 {}
N 1820 -610 1780 -610 {}
C {lab_pin.sym} 1780 -610 0 0 {name=l36 sig_type=std_logic lab=VDDH}
N 1820 -560 1860 -560 {}
N 1860 -560 1860 -610 {}
N 1820 -460 1860 -460 {}
N 1860 -460 1860 -560 {}
N 1780 -560 1740 -560 {}
C {lab_pin.sym} 1740 -560 0 0 {name=l37 sig_type=std_logic lab=B_1_H}
N 1780 -460 1740 -460 {}
C {lab_pin.sym} 1740 -460 0 0 {name=l38 sig_type=std_logic lab=B_1_HB}
N 1820 -530 1820 -510 {}
N 1820 -510 1820 -490 {}
N 1820 -510 1900 -510 {}
N 1900 -510 1900 -660 {}
N 1900 -660 1940 -660 {}
C {lab_wire.sym} 1900 -510 0 0 {name=l39 sig_type=std_logic lab=GP1}
N 1820 -430 1820 -420 {}
T {2 units} 2000 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -780 0 0 {name=MPM2
l=2u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -660 0 0 {name=MPC2
l=1u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2360 -810 2360 -900 {}
N 2360 -780 2400 -780 {}
N 2360 -660 2400 -660 {}
N 2400 -660 2400 -780 {}
N 2400 -780 2400 -900 {}
N 2320 -780 2320 -860 {}
N 2360 -750 2360 -690 {}
N 2360 -630 2360 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -560 0 0 {name=MPD2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -460 0 0 {name=MPS2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2200 -590 2200 -610 {}
N 2200 -610 2240 -610 {}
N 2200 -610 2160 -610 {}
C {lab_pin.sym} 2160 -610 0 0 {name=l40 sig_type=std_logic lab=VDDH}
N 2200 -560 2240 -560 {}
N 2240 -560 2240 -610 {}
N 2200 -460 2240 -460 {}
N 2240 -460 2240 -560 {}
N 2160 -560 2120 -560 {}
C {lab_pin.sym} 2120 -560 0 0 {name=l41 sig_type=std_logic lab=B_2_H}
N 2160 -460 2120 -460 {}
C {lab_pin.sym} 2120 -460 0 0 {name=l42 sig_type=std_logic lab=B_2_HB}
N 2200 -530 2200 -510 {}
N 2200 -510 2200 -490 {}
N 2200 -510 2280 -510 {}
N 2280 -510 2280 -660 {}
N 2280 -660 2320 -660 {}
C {lab_wire.sym} 2280 -510 0 0 {name=l43 sig_type=std_logic lab=GP2}
N 2200 -430 2200 -420 {}
T {4 units} 2380 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 -780 0 0 {name=MPM3
l=2u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 -660 0 0 {name=MPC3
l=1u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2740 -810 2740 -900 {}
N 2740 -780 2780 -780 {}
N 2740 -660 2780 -660 {}
N 2780 -660 2780 -780 {}
N 2780 -780 2780 -900 {}
N 2700 -780 2700 -860 {}
N 2740 -750 2740 -690 {}
N 2740 -630 2740 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -560 0 0 {name=MPD3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -460 0 0 {name=MPS3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2580 -590 2580 -610 {}
N 2580 -610 2620 -610 {}
N 2580 -610 2540 -610 {}
C {lab_pin.sym} 2540 -610 0 0 {name=l44 sig_type=std_logic lab=VDDH}
N 2580 -560 2620 -560 {}
N 2620 -560 2620 -610 {}
N 2580 -460 2620 -460 {}
N 2620 -460 2620 -560 {}
N 2540 -560 2500 -560 {}
C {lab_pin.sym} 2500 -560 0 0 {name=l45 sig_type=std_logic lab=B_3_H}
N 2540 -460 2500 -460 {}
C {lab_pin.sym} 2500 -460 0 0 {name=l46 sig_type=std_logic lab=B_3_HB}
N 2580 -530 2580 -510 {}
N 2580 -510 2580 -490 {}
N 2580 -510 2660 -510 {}
N 2660 -510 2660 -660 {}
N 2660 -660 2700 -660 {}
C {lab_wire.sym} 2660 -510 0 0 {name=l47 sig_type=std_logic lab=GP3}
N 2580 -430 2580 -420 {}
T {8 units} 2760 -600 0 0 0.2 0.2 {}
N 920 -420 1000 -420 {}
N 1000 -420 1040 -420 {}
N 1040 -420 1140 -420 {}
N 1140 -420 1440 -420 {}
N 1440 -420 1820 -420 {}
N 1820 -420 2200 -420 {}
N 2200 -420 2580 -420 {}
C {lab_wire.sym} 1000 -420 0 0 {name=l48 sig_type=std_logic lab=VCP_ON}
N 240 -860 1180 -860 {}
N 1180 -860 1560 -860 {}
N 1560 -860 1940 -860 {}
N 1940 -860 2320 -860 {}
N 2320 -860 2700 -860 {}
C {sg13g2_pr/cap_cpara.sym} 1040 -360 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
N 1040 -390 1040 -420 {}
N 1040 -330 1040 -300 {}
C {lab_pin.sym} 1040 -300 1 0 {name=l49 sig_type=std_logic lab=VSS}
T {wire of the VCP_ON line} 1060 -310 0 0 0.2 0.2 {}
N 1220 0 1600 0 {}
N 1600 0 1980 0 {}
N 1980 0 2360 0 {}
N 2360 0 2740 0 {}
N 2740 0 2840 0 {}
N 2840 0 2920 0 {}
C {iopin.sym} 2920 0 0 0 {name=p50 lab=ELEC}
C {sg13g2_pr/cap_cpara.sym} 2840 30 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
N 2840 60 2840 80 {}
C {lab_pin.sym} 2840 80 1 0 {name=l51 sig_type=std_logic lab=VSS}
T {output line to the electrode bus} 2860 40 0 0 0.2 0.2 {}
T {Pull reference} 180 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 320 0 0 {name=MNRC
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 320 360 320 {}
N 360 320 360 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MNR1
l=6u
w=1.8u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 350 320 370 {}
C {lab_wire.sym} 320 350 0 0 {name=l52 sig_type=std_logic lab=XNR}
T {as a bit cascode, so XNR} 380 300 0 0 0.2 0.2 {}
T {sits at the bits' drains} 380 320 0 0 0.2 0.2 {}
N 280 400 240 400 {}
N 320 400 360 400 {}
N 360 400 360 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 480 0 0 {name=MNR2
l=6u
w=1.8u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 430 320 450 {}
N 280 480 240 480 {}
N 320 480 360 480 {}
N 360 480 360 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 560 0 0 {name=MNR3
l=6u
w=1.8u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 510 320 530 {}
N 280 560 240 560 {}
N 320 560 360 560 {}
N 360 560 360 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 640 0 0 {name=MNR4
l=6u
w=1.8u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 590 320 610 {}
N 280 640 240 640 {}
N 320 640 360 640 {}
N 360 640 360 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 720 0 0 {name=MNR5
l=6u
w=1.8u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 670 320 690 {}
N 280 720 240 720 {}
N 320 720 360 720 {}
N 360 720 360 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MNR6
l=6u
w=1.8u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 750 320 770 {}
N 280 800 240 800 {}
N 320 800 360 800 {}
N 360 800 360 900 {}
N 320 830 320 900 {}
T {one unit's W/L, 36 units' area} 380 600 0 0 0.2 0.2 {}
T {1.7 % a 0.3u/6u unit, 0.28 % here} 380 620 0 0 0.2 0.2 {}
N 320 290 320 250 {}
N 320 250 240 250 {}
N 240 250 240 400 {}
N 240 400 240 480 {}
N 240 480 240 560 {}
N 240 560 240 640 {}
N 240 640 240 720 {}
N 240 720 240 800 {}
N 240 800 240 860 {}
N 240 250 100 250 {}
C {ipin.sym} 100 250 0 0 {name=p53 lab=IN_BAL}
N 280 320 280 270 {}
N 280 270 700 270 {}
N 700 270 920 270 {}
C {lab_wire.sym} 700 270 0 0 {name=l54 sig_type=std_logic lab=VCN}
T {Pull cascode bias} 480 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 480 0 0 {name=MPBN
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 680 0 0 {name=MNB1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 800 0 0 {name=MNB2
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {quarter of a push unit} 640 440 0 0 0.2 0.2 {}
T {a cascode and a unit} 640 730 0 0 0.2 0.2 {}
T {as diodes at 0.25 uA} 640 750 0 0 0.2 0.2 {}
N 560 480 520 480 {}
C {lab_pin.sym} 520 480 0 0 {name=l55 sig_type=std_logic lab=IP_BAL}
N 600 450 600 420 {}
N 600 420 640 420 {}
N 600 480 640 480 {}
N 640 480 640 420 {}
N 600 420 560 420 {}
C {lab_pin.sym} 560 420 0 0 {name=l56 sig_type=std_logic lab=VDDH}
N 600 510 600 560 {}
N 600 560 600 600 {}
N 600 600 600 650 {}
N 560 680 540 680 {}
N 540 680 540 600 {}
N 540 600 600 600 {}
N 600 710 600 740 {}
N 600 740 600 770 {}
N 560 800 540 800 {}
N 540 800 540 740 {}
N 540 740 600 740 {}
N 600 830 600 900 {}
N 600 680 640 680 {}
N 640 680 640 900 {}
N 600 800 640 800 {}
N 640 800 640 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 640 0 0 {name=MCN
l=10u
w=30u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1.3 pF holds VCN while} 780 700 0 0 0.2 0.2 {}
T {the cascode gates charge} 780 720 0 0 0.2 0.2 {}
N 720 640 700 640 {}
N 700 640 700 560 {}
N 700 560 600 560 {}
N 700 560 700 270 {}
N 760 670 760 900 {}
N 760 610 800 610 {}
N 800 610 800 640 {}
N 800 640 800 900 {}
N 760 640 800 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 340 0 0 {name=MNEN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MNENB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {enable passes, gate load only} 940 230 0 0 0.2 0.2 {}
N 880 340 840 340 {}
C {lab_pin.sym} 840 340 0 0 {name=l57 sig_type=std_logic lab=PULL_H}
N 880 500 840 500 {}
C {lab_pin.sym} 840 500 0 0 {name=l58 sig_type=std_logic lab=PULL_HB}
N 920 340 960 340 {}
N 960 340 960 900 {}
N 920 500 960 500 {}
N 960 500 960 900 {}
N 920 310 920 270 {}
N 920 370 920 420 {}
N 920 420 920 470 {}
N 920 530 920 900 {}
T {Pull bits, cascodes switched by their gates} 1000 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 660 0 0 {name=MNCU
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=MNMU
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 810 1220 900 {}
N 1220 780 1260 780 {}
N 1220 660 1260 660 {}
N 1260 660 1260 780 {}
N 1260 780 1260 900 {}
N 1180 780 1180 860 {}
N 1220 690 1220 750 {}
N 1220 630 1220 0 {}
N 1180 660 1140 660 {}
N 1140 660 1140 420 {}
T {the constant unit, 0.3u/6u} 1240 580 0 0 0.2 0.2 {}
T {1u/1u cascodes a unit,} 1180 370 0 0 0.2 0.2 {}
T {switched by their gates} 1180 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 660 0 0 {name=MNC0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 780 0 0 {name=MNM0
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1600 810 1600 900 {}
N 1600 780 1640 780 {}
N 1600 660 1640 660 {}
N 1640 660 1640 780 {}
N 1640 780 1640 900 {}
N 1560 780 1560 860 {}
N 1600 690 1600 750 {}
N 1600 630 1600 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 460 0 0 {name=MNS0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 560 0 0 {name=MND0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1440 590 1440 610 {}
N 1440 610 1480 610 {}
N 1440 610 1400 610 {}
C {lab_pin.sym} 1400 610 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 1440 560 1480 560 {}
N 1480 560 1480 610 {}
N 1440 460 1480 460 {}
N 1480 460 1480 560 {}
N 1400 460 1360 460 {}
C {lab_pin.sym} 1360 460 0 0 {name=l60 sig_type=std_logic lab=B_0_H}
N 1400 560 1360 560 {}
C {lab_pin.sym} 1360 560 0 0 {name=l61 sig_type=std_logic lab=B_0_HB}
N 1440 490 1440 510 {}
N 1440 510 1440 530 {}
N 1440 510 1520 510 {}
N 1520 510 1520 660 {}
N 1520 660 1560 660 {}
C {lab_wire.sym} 1520 510 0 0 {name=l62 sig_type=std_logic lab=GN0}
N 1440 430 1440 420 {}
T {1 unit} 1620 580 0 0 0.2 0.2 {}
T {MNS passes VCN_ON, MND} 1380 370 0 0 0.2 0.2 {}
T {holds the cascode off} 1380 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 660 0 0 {name=MNC1
l=1u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 780 0 0 {name=MNM1
l=6u
w=0.6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1980 810 1980 900 {}
N 1980 780 2020 780 {}
N 1980 660 2020 660 {}
N 2020 660 2020 780 {}
N 2020 780 2020 900 {}
N 1940 780 1940 860 {}
N 1980 690 1980 750 {}
N 1980 630 1980 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 460 0 0 {name=MNS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 560 0 0 {name=MND1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 590 1820 610 {}
N 1820 610 1860 610 {}
N 1820 610 1780 610 {}
C {lab_pin.sym} 1780 610 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 1820 560 1860 560 {}
N 1860 560 1860 610 {}
N 1820 460 1860 460 {}
N 1860 460 1860 560 {}
N 1780 460 1740 460 {}
C {lab_pin.sym} 1740 460 0 0 {name=l64 sig_type=std_logic lab=B_1_H}
N 1780 560 1740 560 {}
C {lab_pin.sym} 1740 560 0 0 {name=l65 sig_type=std_logic lab=B_1_HB}
N 1820 490 1820 510 {}
N 1820 510 1820 530 {}
N 1820 510 1900 510 {}
N 1900 510 1900 660 {}
N 1900 660 1940 660 {}
C {lab_wire.sym} 1900 510 0 0 {name=l66 sig_type=std_logic lab=GN1}
N 1820 430 1820 420 {}
T {2 units} 2000 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 660 0 0 {name=MNC2
l=1u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 780 0 0 {name=MNM2
l=6u
w=1.2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2360 810 2360 900 {}
N 2360 780 2400 780 {}
N 2360 660 2400 660 {}
N 2400 660 2400 780 {}
N 2400 780 2400 900 {}
N 2320 780 2320 860 {}
N 2360 690 2360 750 {}
N 2360 630 2360 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 460 0 0 {name=MNS2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 560 0 0 {name=MND2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2200 590 2200 610 {}
N 2200 610 2240 610 {}
N 2200 610 2160 610 {}
C {lab_pin.sym} 2160 610 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 2200 560 2240 560 {}
N 2240 560 2240 610 {}
N 2200 460 2240 460 {}
N 2240 460 2240 560 {}
N 2160 460 2120 460 {}
C {lab_pin.sym} 2120 460 0 0 {name=l68 sig_type=std_logic lab=B_2_H}
N 2160 560 2120 560 {}
C {lab_pin.sym} 2120 560 0 0 {name=l69 sig_type=std_logic lab=B_2_HB}
N 2200 490 2200 510 {}
N 2200 510 2200 530 {}
N 2200 510 2280 510 {}
N 2280 510 2280 660 {}
N 2280 660 2320 660 {}
C {lab_wire.sym} 2280 510 0 0 {name=l70 sig_type=std_logic lab=GN2}
N 2200 430 2200 420 {}
T {4 units} 2380 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 660 0 0 {name=MNC3
l=1u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 780 0 0 {name=MNM3
l=6u
w=2.4u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2740 810 2740 900 {}
N 2740 780 2780 780 {}
N 2740 660 2780 660 {}
N 2780 660 2780 780 {}
N 2780 780 2780 900 {}
N 2700 780 2700 860 {}
N 2740 690 2740 750 {}
N 2740 630 2740 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 460 0 0 {name=MNS3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 560 0 0 {name=MND3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2580 590 2580 610 {}
N 2580 610 2620 610 {}
N 2580 610 2540 610 {}
C {lab_pin.sym} 2540 610 0 0 {name=l71 sig_type=std_logic lab=VSS}
N 2580 560 2620 560 {}
N 2620 560 2620 610 {}
N 2580 460 2620 460 {}
N 2620 460 2620 560 {}
N 2540 460 2500 460 {}
C {lab_pin.sym} 2500 460 0 0 {name=l72 sig_type=std_logic lab=B_3_H}
N 2540 560 2500 560 {}
C {lab_pin.sym} 2500 560 0 0 {name=l73 sig_type=std_logic lab=B_3_HB}
N 2580 490 2580 510 {}
N 2580 510 2580 530 {}
N 2580 510 2660 510 {}
N 2660 510 2660 660 {}
N 2660 660 2700 660 {}
C {lab_wire.sym} 2660 510 0 0 {name=l74 sig_type=std_logic lab=GN3}
N 2580 430 2580 420 {}
T {8 units} 2760 580 0 0 0.2 0.2 {}
N 920 420 1000 420 {}
N 1000 420 1040 420 {}
N 1040 420 1140 420 {}
N 1140 420 1440 420 {}
N 1440 420 1820 420 {}
N 1820 420 2200 420 {}
N 2200 420 2580 420 {}
C {lab_wire.sym} 1000 420 0 0 {name=l75 sig_type=std_logic lab=VCN_ON}
N 240 860 1180 860 {}
N 1180 860 1560 860 {}
N 1560 860 1940 860 {}
N 1940 860 2320 860 {}
N 2320 860 2700 860 {}
C {sg13g2_pr/cap_cpara.sym} 1040 360 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
N 1040 390 1040 420 {}
N 1040 330 1040 300 {}
C {lab_pin.sym} 1040 300 3 0 {name=l76 sig_type=std_logic lab=VSS}
T {wire of the VCN_ON line} 1060 290 0 0 0.2 0.2 {}
N 100 -900 320 -900 {}
N 320 -900 360 -900 {}
N 360 -900 600 -900 {}
N 600 -900 640 -900 {}
N 640 -900 760 -900 {}
N 760 -900 800 -900 {}
N 800 -900 920 -900 {}
N 920 -900 960 -900 {}
N 960 -900 1220 -900 {}
N 1220 -900 1260 -900 {}
N 1260 -900 1600 -900 {}
N 1600 -900 1640 -900 {}
N 1640 -900 1980 -900 {}
N 1980 -900 2020 -900 {}
N 2020 -900 2360 -900 {}
N 2360 -900 2400 -900 {}
N 2400 -900 2740 -900 {}
N 2740 -900 2780 -900 {}
C {iopin.sym} 100 -900 0 1 {name=p77 lab=VDDH}
N 100 900 320 900 {}
N 320 900 360 900 {}
N 360 900 600 900 {}
N 600 900 640 900 {}
N 640 900 760 900 {}
N 760 900 800 900 {}
N 800 900 920 900 {}
N 920 900 960 900 {}
N 960 900 1220 900 {}
N 1220 900 1260 900 {}
N 1260 900 1600 900 {}
N 1600 900 1640 900 {}
N 1640 900 1980 900 {}
N 1980 900 2020 900 {}
N 2020 900 2360 900 {}
N 2360 900 2400 900 {}
N 2400 900 2740 900 {}
N 2740 900 2780 900 {}
C {iopin.sym} 100 900 0 1 {name=p78 lab=VSS}
