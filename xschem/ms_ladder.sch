v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 40 0 1600 0 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=VDDH}
N 40 620 760 620 {}
N 40 620 40 3260 {}
N 40 3260 1600 3260 {}
C {iopin.sym} 40 3260 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 120 0 1 {name=MB
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 120 0 0 {name=MA1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 120 90 120 0 {}
N 120 120 100 120 {}
N 100 120 100 60 {}
N 100 60 120 60 {}
N 280 90 280 0 {}
N 280 120 300 120 {}
N 300 120 300 60 {}
N 300 60 280 60 {}
N 160 120 240 120 {}
N 200 120 200 180 {}
N 120 150 120 180 {}
N 120 180 200 180 {}
N 60 180 120 180 {}
C {iopin.sym} 60 180 0 1 {name=p21 lab=IP_Q}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 420 0 1 {name=MA2
l=8u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 420 0 0 {name=MA3
l=8u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 280 450 280 620 {}
N 280 420 260 420 {}
N 260 420 260 480 {}
N 260 480 280 480 {}
N 420 450 420 620 {}
N 420 420 440 420 {}
N 440 420 440 480 {}
N 440 480 420 480 {}
N 320 420 380 420 {}
N 280 150 280 390 {}
N 350 420 350 360 {}
N 350 360 280 360 {}
C {lab_wire.sym} 280 270 0 0 {name=l36 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MA4
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 300 0 1 {name=MA5
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 420 300 440 300 {}
N 440 300 520 300 {}
N 520 300 540 300 {}
C {lab_wire.sym} 480 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 420 330 420 390 {}
N 420 360 540 360 {}
N 540 360 540 330 {}
C {lab_wire.sym} 490 360 0 0 {name=l46 sig_type=std_logic lab=OT}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 170 0 1 {name=MA6
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 170 0 0 {name=MA7
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 420 140 420 0 {}
N 420 170 400 170 {}
N 400 170 400 110 {}
N 400 110 420 110 {}
N 540 140 540 0 {}
N 540 170 560 170 {}
N 560 170 560 110 {}
N 560 110 540 110 {}
N 460 170 500 170 {}
N 480 170 480 230 {}
N 480 230 420 230 {}
N 420 200 420 270 {}
N 540 200 540 270 {}
C {lab_wire.sym} 450 230 0 0 {name=l62 sig_type=std_logic lab=OM}
N 380 300 360 300 {}
C {lab_pin.sym} 360 300 0 0 {name=l64 sig_type=std_logic lab=VMID}
N 580 300 640 300 {}
C {ipin.sym} 640 300 0 1 {name=p66 lab=FB}
N 540 235 800 235 {}
C {lab_wire.sym} 620 235 0 0 {name=l68 sig_type=std_logic lab=OG}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=CC
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
N 700 235 700 370 {}
N 700 430 700 620 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 235 0 0 {name=MF
l=2u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 840 235 860 235 {}
C {lab_pin.sym} 860 235 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {Reference amplifier and follower} 80 680 0 0 0.25 0.25 {}
T {MB 8u/4u: 2 uA reference for every PMOS tail} 80 710 0 0 0.2 0.2 {}
T {MA1 2u/4u: quarter of MB, 0.5 uA} 80 740 0 0 0.2 0.2 {}
T {MA2 2u/8u: long for a quiet tail bias} 80 770 0 0 0.2 0.2 {}
T {MA3 2u/8u: 0.5 uA tail} 80 800 0 0 0.2 0.2 {}
T {MA4, MA5 4u/2u: offset acts on 1.65 V, size uncritical} 80 830 0 0 0.2 0.2 {}
T {MA6 2u/4u: long for output resistance, 0.25 uA} 80 860 0 0 0.2 0.2 {}
T {MA7 2u/4u: as MA6, follower gate reaches 2.73 V at ss_cold} 80 890 0 0 0.2 0.2 {}
T {CC 25u x 25u: 0.94 pF dominant pole, 85 deg at 0.74 MHz} 80 920 0 0 0.2 0.2 {}
T {MF 20u/2u, 2 fingers: weak inversion keeps its gate low for headroom} 80 950 0 0 0.2 0.2 {}
T {CW1 20f: wire to the amplifier input} 80 980 0 0 0.2 0.2 {}
N 840 265 840 300 {}
N 840 280 960 280 {}
C {opin.sym} 960 280 0 0 {name=p88 lab=RTOP}
C {sg13g2_pr/cap_cpara.sym} 900 310 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
N 900 340 900 360 {}
C {lab_pin.sym} 900 360 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 840 330 0 0 {name=RR1
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 390 0 0 {name=RR2
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 450 0 0 {name=RR3
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 510 0 0 {name=RR4
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 570 0 0 {name=RR5
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 630 0 0 {name=RR6
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 690 0 0 {name=RR7
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 750 0 0 {name=RR8
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 810 0 0 {name=RR9
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 870 0 0 {name=RR10
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 930 0 0 {name=RR11
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 990 0 0 {name=RR12
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1050 0 0 {name=RR13
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1110 0 0 {name=RR14
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1170 0 0 {name=RR15
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1230 0 0 {name=RR16
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1290 0 0 {name=RR17
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1350 0 0 {name=RR18
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1410 0 0 {name=RR19
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1470 0 0 {name=RR20
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1530 0 0 {name=RR21
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1590 0 0 {name=RR22
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1650 0 0 {name=RR23
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1710 0 0 {name=RR24
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1770 0 0 {name=RR25
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1830 0 0 {name=RR26
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1890 0 0 {name=RR27
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 1950 0 0 {name=RR28
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 2010 0 0 {name=RR29
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
C {sg13g2_pr/rppd.sym} 840 2070 0 0 {name=RR30
w=2u
l=205.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=26.6k
}
N 840 2100 840 3260 {}
T {RR1 to RR30, 2u x 205.6u each:} 300 1200 0 0 0.25 0.25 {}
T {110 units long at the unit width, so the ratio tracks} 300 1230 0 0 0.2 0.2 {}
T {V_MID across them sets I_L = 2 uA} 300 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MP3
l=8u
w=9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 1 {name=MP1
l=8u
w=9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MP2
l=8u
w=9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 70 920 0 {}
N 920 100 940 100 {}
N 940 100 940 40 {}
N 940 40 920 40 {}
N 1080 70 1080 0 {}
N 1080 100 1060 100 {}
N 1060 100 1060 40 {}
N 1060 40 1080 40 {}
N 1220 70 1220 0 {}
N 1220 100 1240 100 {}
N 1240 100 1240 40 {}
N 1240 40 1220 40 {}
N 1120 100 1180 100 {}
N 840 205 840 160 {}
N 840 160 1150 160 {}
N 1150 160 1150 100 {}
N 1080 130 1080 160 {}
N 880 100 880 160 {}
C {lab_wire.sym} 1000 160 0 0 {name=l147 sig_type=std_logic lab=PD}
N 920 130 920 145 {}
N 920 145 1000 145 {}
C {lab_pin.sym} 1000 145 0 1 {name=l150 sig_type=std_logic lab=ND}
N 1220 130 1220 160 {}
T {MP1, MP2, MP3 9u/8u: 72 um2 for 0.5 % matching;} 1280 60 0 0 0.2 0.2 {}
T {MP2 pushes I_L into the ladder top, MP3 feeds the NMOS diode} 1280 85 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 190 0 0 {name=RU24
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 250 0 0 {name=RU23
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 310 0 0 {name=RU22
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 370 0 0 {name=RU21
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 430 0 0 {name=RU20
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 490 0 0 {name=RU19
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 550 0 0 {name=RU18
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 610 0 0 {name=RU17
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 670 0 0 {name=RU16
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 730 0 0 {name=RU15
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 790 0 0 {name=RU14
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 850 0 0 {name=RU13
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 910 0 0 {name=RU12
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 970 0 0 {name=RU11
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1030 0 0 {name=RU10
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1090 0 0 {name=RU9
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1150 0 0 {name=RU8
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1210 0 0 {name=RU7
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1270 0 0 {name=RU6
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1330 0 0 {name=RU5
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1390 0 0 {name=RU4
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1450 0 0 {name=RU3
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1510 0 0 {name=RU2
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1570 0 0 {name=RU1
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1630 0 0 {name=RL1
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1690 0 0 {name=RL2
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1750 0 0 {name=RL3
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1810 0 0 {name=RL4
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1870 0 0 {name=RL5
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1930 0 0 {name=RL6
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 1990 0 0 {name=RL7
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2050 0 0 {name=RL8
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2110 0 0 {name=RL9
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2170 0 0 {name=RL10
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2230 0 0 {name=RL11
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2290 0 0 {name=RL12
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2350 0 0 {name=RL13
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2410 0 0 {name=RL14
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2470 0 0 {name=RL15
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2530 0 0 {name=RL16
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2590 0 0 {name=RL17
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2650 0 0 {name=RL18
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2710 0 0 {name=RL19
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2770 0 0 {name=RL20
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2830 0 0 {name=RL21
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2890 0 0 {name=RL22
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 2950 0 0 {name=RL23
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
C {sg13g2_pr/rppd.sym} 1220 3010 0 0 {name=RL24
w=2u
l=1.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=242
}
N 1220 1600 1140 1600 {}
C {ipin.sym} 1140 1600 0 0 {name=p203 lab=VMID}
T {RU1 to RU24, RL1 to RL24, 2u x 1.6u:} 1440 1450 0 0 0.2 0.2 {}
T {0.5 mV at I_L each, own mismatch draw} 1440 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3120 0 1 {name=MN1
l=40u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3120 0 0 {name=MN2
l=40u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1080 3150 1080 3260 {}
N 1080 3120 1060 3120 {}
N 1060 3120 1060 3180 {}
N 1060 3180 1080 3180 {}
N 1220 3150 1220 3260 {}
N 1220 3120 1240 3120 {}
N 1240 3120 1240 3180 {}
N 1240 3180 1220 3180 {}
N 1120 3120 1180 3120 {}
N 1220 3040 1220 3090 {}
N 1080 3090 1080 3040 {}
N 1150 3120 1150 3060 {}
N 1150 3060 1080 3060 {}
C {lab_pin.sym} 1080 3040 0 0 {name=l221 sig_type=std_logic lab=ND}
T {MN1, MN2 4u/40u: 0.6 V overdrive, 160 um2 for 0.3 % matching;} 600 3180 0 0 0.2 0.2 {}
T {MN2 pulls I_L out of the ladder bottom} 600 3205 0 0 0.2 0.2 {}
C {ms_mux4.sym} 1600 480 0 0 {name=xtup}
N 1220 880 1400 880 {}
N 1400 880 1400 540 {}
N 1400 540 1500 540 {}
C {lab_wire.sym} 1300 880 0 0 {name=l228 sig_type=std_logic lab=U12}
N 1220 640 1360 640 {}
N 1360 640 1360 520 {}
N 1360 520 1500 520 {}
C {lab_wire.sym} 1300 640 0 0 {name=l232 sig_type=std_logic lab=U16}
N 1220 400 1360 400 {}
N 1360 400 1360 500 {}
N 1360 500 1500 500 {}
C {lab_wire.sym} 1300 400 0 0 {name=l236 sig_type=std_logic lab=U20}
N 1220 160 1400 160 {}
N 1400 160 1400 480 {}
N 1400 480 1500 480 {}
C {lab_wire.sym} 1300 160 0 0 {name=l240 sig_type=std_logic lab=U24}
N 1700 510 1780 510 {}
C {opin.sym} 1780 510 0 0 {name=p242 lab=TUP}
C {lab_pin.sym} 1700 580 0 1 {name=l243 sig_type=std_logic lab=UNSAFE_SEL_0_H}
C {lab_pin.sym} 1700 600 0 1 {name=l244 sig_type=std_logic lab=UNSAFE_SEL_0_HB}
C {lab_pin.sym} 1700 620 0 1 {name=l245 sig_type=std_logic lab=UNSAFE_SEL_1_H}
C {lab_pin.sym} 1700 640 0 1 {name=l246 sig_type=std_logic lab=UNSAFE_SEL_1_HB}
C {lab_pin.sym} 1600 440 1 0 {name=l247 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1600 680 3 0 {name=l248 sig_type=std_logic lab=VSS}
C {ms_mux4.sym} 1600 1110 0 0 {name=xtsp}
N 1220 1300 1400 1300 {}
N 1400 1300 1400 1170 {}
N 1400 1170 1500 1170 {}
C {lab_wire.sym} 1300 1300 0 0 {name=l253 sig_type=std_logic lab=U5}
N 1220 1240 1360 1240 {}
N 1360 1240 1360 1150 {}
N 1360 1150 1500 1150 {}
C {lab_wire.sym} 1300 1240 0 0 {name=l257 sig_type=std_logic lab=U6}
N 1220 1120 1360 1120 {}
N 1360 1120 1360 1130 {}
N 1360 1130 1500 1130 {}
C {lab_wire.sym} 1300 1120 0 0 {name=l261 sig_type=std_logic lab=U8}
N 1220 1000 1400 1000 {}
N 1400 1000 1400 1110 {}
N 1400 1110 1500 1110 {}
C {lab_wire.sym} 1300 1000 0 0 {name=l265 sig_type=std_logic lab=U10}
N 1700 1140 1780 1140 {}
C {opin.sym} 1780 1140 0 0 {name=p267 lab=TSP}
C {lab_pin.sym} 1700 1210 0 1 {name=l268 sig_type=std_logic lab=SAFE_SEL_0_H}
C {lab_pin.sym} 1700 1230 0 1 {name=l269 sig_type=std_logic lab=SAFE_SEL_0_HB}
C {lab_pin.sym} 1700 1250 0 1 {name=l270 sig_type=std_logic lab=SAFE_SEL_1_H}
C {lab_pin.sym} 1700 1270 0 1 {name=l271 sig_type=std_logic lab=SAFE_SEL_1_HB}
C {lab_pin.sym} 1600 1070 1 0 {name=l272 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1600 1310 3 0 {name=l273 sig_type=std_logic lab=VSS}
C {ms_mux4.sym} 1600 2070 2 1 {name=xtsn}
N 1220 1900 1400 1900 {}
N 1400 1900 1400 2010 {}
N 1400 2010 1500 2010 {}
C {lab_wire.sym} 1300 1900 0 0 {name=l278 sig_type=std_logic lab=L5}
N 1220 1960 1360 1960 {}
N 1360 1960 1360 2030 {}
N 1360 2030 1500 2030 {}
C {lab_wire.sym} 1300 1960 0 0 {name=l282 sig_type=std_logic lab=L6}
N 1220 2080 1360 2080 {}
N 1360 2080 1360 2050 {}
N 1360 2050 1500 2050 {}
C {lab_wire.sym} 1300 2080 0 0 {name=l286 sig_type=std_logic lab=L8}
N 1220 2200 1400 2200 {}
N 1400 2200 1400 2070 {}
N 1400 2070 1500 2070 {}
C {lab_wire.sym} 1300 2200 0 0 {name=l290 sig_type=std_logic lab=L10}
N 1700 2040 1780 2040 {}
C {opin.sym} 1780 2040 0 0 {name=p292 lab=TSN}
C {lab_pin.sym} 1700 1970 0 1 {name=l293 sig_type=std_logic lab=SAFE_SEL_0_H}
C {lab_pin.sym} 1700 1950 0 1 {name=l294 sig_type=std_logic lab=SAFE_SEL_0_HB}
C {lab_pin.sym} 1700 1930 0 1 {name=l295 sig_type=std_logic lab=SAFE_SEL_1_H}
C {lab_pin.sym} 1700 1910 0 1 {name=l296 sig_type=std_logic lab=SAFE_SEL_1_HB}
C {lab_pin.sym} 1600 2110 3 0 {name=l297 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1600 1870 1 0 {name=l298 sig_type=std_logic lab=VSS}
C {ms_mux4.sym} 1600 2720 2 1 {name=xtun}
N 1220 2320 1400 2320 {}
N 1400 2320 1400 2660 {}
N 1400 2660 1500 2660 {}
C {lab_wire.sym} 1300 2320 0 0 {name=l303 sig_type=std_logic lab=L12}
N 1220 2560 1360 2560 {}
N 1360 2560 1360 2680 {}
N 1360 2680 1500 2680 {}
C {lab_wire.sym} 1300 2560 0 0 {name=l307 sig_type=std_logic lab=L16}
N 1220 2800 1360 2800 {}
N 1360 2800 1360 2700 {}
N 1360 2700 1500 2700 {}
C {lab_wire.sym} 1300 2800 0 0 {name=l311 sig_type=std_logic lab=L20}
N 1220 3040 1400 3040 {}
N 1400 3040 1400 2720 {}
N 1400 2720 1500 2720 {}
C {lab_wire.sym} 1300 3040 0 0 {name=l315 sig_type=std_logic lab=L24}
N 1700 2690 1780 2690 {}
C {opin.sym} 1780 2690 0 0 {name=p317 lab=TUN}
C {lab_pin.sym} 1700 2620 0 1 {name=l318 sig_type=std_logic lab=UNSAFE_SEL_0_H}
C {lab_pin.sym} 1700 2600 0 1 {name=l319 sig_type=std_logic lab=UNSAFE_SEL_0_HB}
C {lab_pin.sym} 1700 2580 0 1 {name=l320 sig_type=std_logic lab=UNSAFE_SEL_1_H}
C {lab_pin.sym} 1700 2560 0 1 {name=l321 sig_type=std_logic lab=UNSAFE_SEL_1_HB}
C {lab_pin.sym} 1600 2760 3 0 {name=l322 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1600 2520 1 0 {name=l323 sig_type=std_logic lab=VSS}
T {xtup: U12 U16 U20 U24 picked by UNSAFE_SEL_1_H UNSAFE_SEL_0_H} 1820 520 0 0 0.2 0.2 {}
T {xtsp: U5 U6 U8 U10 picked by SAFE_SEL_1_H SAFE_SEL_0_H} 1820 1150 0 0 0.2 0.2 {}
T {xtsn: L5 L6 L8 L10 picked by SAFE_SEL_1_H SAFE_SEL_0_H} 1820 2020 0 0 0.2 0.2 {}
T {xtun: L12 L16 L20 L24 picked by UNSAFE_SEL_1_H UNSAFE_SEL_0_H} 1820 2670 0 0 0.2 0.2 {}
N 2000 1500 2060 1500 {}
C {ipin.sym} 2000 1560 0 0 {name=p335 lab=SAFE_SEL_1_H}
C {lab_pin.sym} 2060 1500 0 1 {name=l330 sig_type=std_logic lab=SAFE_SEL_0_H}
N 2000 1530 2060 1530 {}
C {ipin.sym} 2000 1500 0 0 {name=p329 lab=SAFE_SEL_0_H}
C {lab_pin.sym} 2060 1530 0 1 {name=l333 sig_type=std_logic lab=SAFE_SEL_0_HB}
N 2000 1560 2060 1560 {}
C {ipin.sym} 2000 1680 0 0 {name=p347 lab=UNSAFE_SEL_1_H}
C {lab_pin.sym} 2060 1560 0 1 {name=l336 sig_type=std_logic lab=SAFE_SEL_1_H}
N 2000 1590 2060 1590 {}
C {ipin.sym} 2000 1620 0 0 {name=p341 lab=UNSAFE_SEL_0_H}
C {lab_pin.sym} 2060 1590 0 1 {name=l339 sig_type=std_logic lab=SAFE_SEL_1_HB}
N 2000 1620 2060 1620 {}
C {ipin.sym} 2000 1590 0 0 {name=p338 lab=SAFE_SEL_1_HB}
C {lab_pin.sym} 2060 1620 0 1 {name=l342 sig_type=std_logic lab=UNSAFE_SEL_0_H}
N 2000 1650 2060 1650 {}
C {ipin.sym} 2000 1530 0 0 {name=p332 lab=SAFE_SEL_0_HB}
C {lab_pin.sym} 2060 1650 0 1 {name=l345 sig_type=std_logic lab=UNSAFE_SEL_0_HB}
N 2000 1680 2060 1680 {}
C {ipin.sym} 2000 1710 0 0 {name=p350 lab=UNSAFE_SEL_1_HB}
C {lab_pin.sym} 2060 1680 0 1 {name=l348 sig_type=std_logic lab=UNSAFE_SEL_1_H}
N 2000 1710 2060 1710 {}
C {ipin.sym} 2000 1650 0 0 {name=p344 lab=UNSAFE_SEL_0_HB}
C {lab_pin.sym} 2060 1710 0 1 {name=l351 sig_type=std_logic lab=UNSAFE_SEL_1_HB}
C {sg13g2_pr/cap_cpara.sym} 2000 1850 0 0 {name=CT[16:1] model=cparasitic C=20f spiceprefix=X}
N 2000 1820 2000 1790 {}
C {lab_pin.sym} 2000 1790 0 1 {name=l354 sig_type=std_logic lab=U24,U20,U16,U12,U10,U8,U6,U5,L5,L6,L8,L10,L12,L16,L20,L24}
N 2000 1880 2000 1910 {}
C {lab_pin.sym} 2000 1910 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {CT: about 100 um of tap wire each, 20 fF} 2030 1840 0 0 0.2 0.2 {}
T {Threshold ladder: V_MID forced across R_REF sets I_L = V_MID / R_REF, copied into both ends of the ladder} 40 -120 0 0 0.35 0.35 {}
T {Each threshold is V_MID R_tap / R_REF, a ratio of like rppd strips, so the rppd corner and its temperature coefficient cancel} 40 -70 0 0 0.22 0.22 {}
