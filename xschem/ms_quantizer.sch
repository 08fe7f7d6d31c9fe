v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ms_ladder.sym} 600 300 0 0 {name=xladder}
N 500 340 460 340 {}
N 460 340 460 360 {}
N 460 360 500 360 {}
C {lab_wire.sym} 470 340 0 0 {name=l4 sig_type=std_logic lab=RREF}
T {RTOP and FB joined at RREF, so a bench can open the loop} 300 190 0 0 0.18 0.18 {}
N 600 260 600 230 {}
C {lab_pin.sym} 600 230 1 0 {name=l7 sig_type=std_logic lab=VDDH}
N 600 580 600 620 {}
C {lab_pin.sym} 600 620 3 0 {name=l9 sig_type=std_logic lab=VSS}
C {iopin.sym} 100 300 0 1 {name=p10 lab=IP_Q}
N 100 300 500 300 {}
C {ipin.sym} 100 320 0 0 {name=p12 lab=VMID}
N 100 320 500 320 {}
C {ipin.sym} 100 400 0 0 {name=p14 lab=SAFE_SEL_1_H}
N 100 400 500 400 {}
C {ipin.sym} 100 420 0 0 {name=p16 lab=SAFE_SEL_0_H}
N 100 420 500 420 {}
C {ipin.sym} 100 440 0 0 {name=p18 lab=UNSAFE_SEL_1_H}
N 100 440 500 440 {}
C {ipin.sym} 100 460 0 0 {name=p20 lab=UNSAFE_SEL_0_H}
N 100 460 500 460 {}
C {ipin.sym} 100 480 0 0 {name=p22 lab=SAFE_SEL_1_HB}
N 100 480 500 480 {}
C {ipin.sym} 100 500 0 0 {name=p24 lab=SAFE_SEL_0_HB}
N 100 500 500 500 {}
C {ipin.sym} 100 520 0 0 {name=p26 lab=UNSAFE_SEL_1_HB}
N 100 520 500 520 {}
C {ipin.sym} 100 540 0 0 {name=p28 lab=UNSAFE_SEL_0_HB}
N 100 540 500 540 {}
C {ipin.sym} 100 40 0 0 {name=p30 lab=ELEC}
N 100 40 1100 40 {}
N 1100 40 1100 870 {}
C {ms_comp.sym} 1300 100 0 0 {name=xup}
N 1100 100 1200 100 {}
N 700 400 900 400 {}
N 900 400 900 120 {}
N 900 120 1200 120 {}
C {lab_wire.sym} 760 400 0 0 {name=l38 sig_type=std_logic lab=TUP}
C {lab_pin.sym} 1200 140 0 0 {name=l39 sig_type=std_logic lab=IP_Q}
C {lab_pin.sym} 1200 160 0 0 {name=l40 sig_type=std_logic lab=STROBE_H}
C {lab_pin.sym} 1200 180 0 0 {name=l41 sig_type=std_logic lab=STROBE_HB}
C {lab_pin.sym} 1200 200 0 0 {name=l42 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1200 220 0 0 {name=l43 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1200 240 0 0 {name=l44 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1200 260 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {ELEC above the unsafe tap} 1400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 150 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1050 180 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {ms_comp.sym} 1300 350 0 0 {name=xsp}
N 1100 350 1200 350 {}
N 700 420 940 420 {}
N 940 420 940 370 {}
N 940 370 1200 370 {}
C {lab_wire.sym} 760 420 0 0 {name=l54 sig_type=std_logic lab=TSP}
C {lab_pin.sym} 1200 390 0 0 {name=l55 sig_type=std_logic lab=IP_Q}
C {lab_pin.sym} 1200 410 0 0 {name=l56 sig_type=std_logic lab=STROBE_H}
C {lab_pin.sym} 1200 430 0 0 {name=l57 sig_type=std_logic lab=STROBE_HB}
C {lab_pin.sym} 1200 450 0 0 {name=l58 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1200 470 0 0 {name=l59 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1200 490 0 0 {name=l60 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1200 510 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {ELEC above the safe tap} 1400 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 400 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1050 430 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {ms_comp.sym} 1300 600 0 0 {name=xsn}
N 1100 620 1200 620 {}
N 700 440 1020 440 {}
N 1020 440 1020 600 {}
N 1020 600 1200 600 {}
C {lab_wire.sym} 760 440 0 0 {name=l70 sig_type=std_logic lab=TSN}
C {lab_pin.sym} 1200 640 0 0 {name=l71 sig_type=std_logic lab=IP_Q}
C {lab_pin.sym} 1200 660 0 0 {name=l72 sig_type=std_logic lab=STROBE_H}
C {lab_pin.sym} 1200 680 0 0 {name=l73 sig_type=std_logic lab=STROBE_HB}
C {lab_pin.sym} 1200 700 0 0 {name=l74 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1200 720 0 0 {name=l75 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1200 740 0 0 {name=l76 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1200 760 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {ELEC below the safe tap} 1400 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1060 630 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1060 660 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {ms_comp.sym} 1300 850 0 0 {name=xun}
N 1100 870 1200 870 {}
N 700 460 980 460 {}
N 980 460 980 850 {}
N 980 850 1200 850 {}
C {lab_wire.sym} 760 460 0 0 {name=l86 sig_type=std_logic lab=TUN}
C {lab_pin.sym} 1200 890 0 0 {name=l87 sig_type=std_logic lab=IP_Q}
C {lab_pin.sym} 1200 910 0 0 {name=l88 sig_type=std_logic lab=STROBE_H}
C {lab_pin.sym} 1200 930 0 0 {name=l89 sig_type=std_logic lab=STROBE_HB}
C {lab_pin.sym} 1200 950 0 0 {name=l90 sig_type=std_logic lab=UN}
C {lab_pin.sym} 1200 970 0 0 {name=l91 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1200 990 0 0 {name=l92 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1200 1010 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {ELEC below the unsafe tap} 1400 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 880 0 0 {name=CW6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1050 910 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {opin.sym} 1700 100 0 0 {name=p97 lab=UP}
N 1640 100 1700 100 {}
C {lab_pin.sym} 1640 100 0 0 {name=l99 sig_type=std_logic lab=UP}
C {opin.sym} 1700 130 0 0 {name=p100 lab=SP}
N 1640 130 1700 130 {}
C {lab_pin.sym} 1640 130 0 0 {name=l102 sig_type=std_logic lab=SP}
C {opin.sym} 1700 160 0 0 {name=p103 lab=SN}
N 1640 160 1700 160 {}
C {lab_pin.sym} 1640 160 0 0 {name=l105 sig_type=std_logic lab=SN}
C {opin.sym} 1700 190 0 0 {name=p106 lab=UN}
N 1640 190 1700 190 {}
C {lab_pin.sym} 1640 190 0 0 {name=l108 sig_type=std_logic lab=UN}
C {ipin.sym} 100 700 0 0 {name=p109 lab=STROBE_H}
N 100 700 400 700 {}
C {lab_pin.sym} 400 700 0 1 {name=l111 sig_type=std_logic lab=STROBE_H}
C {sg13g2_pr/cap_cpara.sym} 300 730 0 0 {name=CW8 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 300 760 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {ipin.sym} 100 780 0 0 {name=p114 lab=STROBE_HB}
N 100 780 400 780 {}
C {lab_pin.sym} 400 780 0 1 {name=l116 sig_type=std_logic lab=STROBE_HB}
C {sg13g2_pr/cap_cpara.sym} 300 810 0 0 {name=CW9 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 300 840 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {iopin.sym} 100 900 0 1 {name=p119 lab=VDDH}
N 100 900 160 900 {}
C {lab_pin.sym} 160 900 0 1 {name=l121 sig_type=std_logic lab=VDDH}
C {iopin.sym} 100 930 0 1 {name=p122 lab=VDDL}
N 100 930 160 930 {}
C {lab_pin.sym} 160 930 0 1 {name=l124 sig_type=std_logic lab=VDDL}
C {iopin.sym} 100 960 0 1 {name=p125 lab=VSS}
N 100 960 160 960 {}
C {lab_pin.sym} 160 960 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 70 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 300 100 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 350 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 300 380 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 250 270 0 0 {name=CW7 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 250 240 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {Estimated wire loads, until the quantizer is extracted:} 1400 1060 0 0 0.25 0.25 {}
T {CW1 100f: electrode to four comparators} 1400 1090 0 0 0.2 0.2 {}
T {CW2 100f: ladder centre and amplifier} 1400 1115 0 0 0.2 0.2 {}
T {CW3 to CW6 50f: tap to comparator} 1400 1140 0 0 0.2 0.2 {}
T {CW7 50f: bias to four tails} 1400 1165 0 0 0.2 0.2 {}
T {CW8, CW9 50f: strobe to four comparators} 1400 1190 0 0 0.2 0.2 {}
T {Window quantizer: the threshold ladder and four comparators, ELEC against one tap each} 100 -80 0 0 0.35 0.35 {}
C {ipin.sym} 100 860 0 0 {name=p140 lab=EQ_H}
C {lab_pin.sym} 400 860 0 1 {name=l141 sig_type=std_logic lab=EQ_H}
N 100 860 400 860 {}
C {sg13g2_pr/cap_cpara.sym} 300 890 0 0 {name=CW10 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 300 920 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 280 0 0 {name=l143 sig_type=std_logic lab=EQ_H}
C {lab_pin.sym} 1200 530 0 0 {name=l144 sig_type=std_logic lab=EQ_H}
C {lab_pin.sym} 1200 780 0 0 {name=l145 sig_type=std_logic lab=EQ_H}
C {lab_pin.sym} 1200 1030 0 0 {name=l146 sig_type=std_logic lab=EQ_H}
