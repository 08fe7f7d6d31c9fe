v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {thresholds, RTOP and FB joined here so a bench can open the loop} 2940 40 0 0 0.2 0.2 {}
T {ELEC above the unsafe tap} 3540 40 0 0 0.2 0.2 {}
T {ELEC above the safe tap} 4140 40 0 0 0.2 0.2 {}
T {ELEC below the safe tap} 4740 40 0 0 0.2 0.2 {}
T {ELEC below the unsafe tap} 2940 740 0 0 0.2 0.2 {}
T {Estimated wire loads} 80 100 0 0 0.2 0.2 {}
T {electrode to four comparators} 500 145 0 0 0.2 0.2 {}
T {ladder centre and amplifier} 920 145 0 0 0.2 0.2 {}
T {tap to comparator} 1340 145 0 0 0.2 0.2 {}
T {bias to four tails} 500 345 0 0 0.2 0.2 {}
T {strobe to four comparators} 920 345 0 0 0.2 0.2 {}
C {ipin.sym} -300 100 0 0 {name=p1000 lab=ELEC}
C {ipin.sym} -300 120 0 0 {name=p1001 lab=VMID}
C {iopin.sym} -300 140 0 0 {name=p1002 lab=IP_Q}
C {ipin.sym} -300 160 0 0 {name=p1003 lab=STROBE}
C {ipin.sym} -300 180 0 0 {name=p1004 lab=STROBEB}
C {ipin.sym} -300 200 0 0 {name=p1005 lab=SS0}
C {ipin.sym} -300 220 0 0 {name=p1006 lab=SS1}
C {ipin.sym} -300 240 0 0 {name=p1007 lab=US0}
C {ipin.sym} -300 260 0 0 {name=p1008 lab=US1}
C {ipin.sym} -300 280 0 0 {name=p1009 lab=SS0B}
C {ipin.sym} -300 300 0 0 {name=p1010 lab=SS1B}
C {ipin.sym} -300 320 0 0 {name=p1011 lab=US0B}
C {ipin.sym} -300 340 0 0 {name=p1012 lab=US1B}
C {opin.sym} -300 360 0 0 {name=p1013 lab=UP}
C {opin.sym} -300 380 0 0 {name=p1014 lab=SP}
C {opin.sym} -300 400 0 0 {name=p1015 lab=SN}
C {opin.sym} -300 420 0 0 {name=p1016 lab=UN}
C {iopin.sym} -300 440 0 0 {name=p1017 lab=VDDH}
C {iopin.sym} -300 460 0 0 {name=p1018 lab=VDDL}
C {iopin.sym} -300 480 0 0 {name=p1019 lab=VSS}
C {ms_ladder.sym} 3000 100 0 0 {name=xladder}
C {ms_comp.sym} 3600 100 0 0 {name=xup}
C {ms_comp.sym} 4200 100 0 0 {name=xsp}
C {ms_comp.sym} 4800 100 0 0 {name=xsn}
C {ms_comp.sym} 3000 800 0 0 {name=xun}
C {sg13g2_pr/cap_cpara.sym} 520 100 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 940 100 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1360 100 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1780 100 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2200 100 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=CW6 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 300 0 0 {name=CW7 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 940 300 0 0 {name=CW8 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1360 300 0 0 {name=CW9 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2900 100 0 0 {name=p1 sig_type=std_logic lab=IP_Q}
C {lab_pin.sym} 2900 120 0 0 {name=p2 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 2900 140 0 0 {name=p3 sig_type=std_logic lab=RREF}
C {lab_pin.sym} 2900 160 0 0 {name=p4 sig_type=std_logic lab=RREF}
C {lab_pin.sym} 2900 180 0 0 {name=p5 sig_type=std_logic lab=SS0}
C {lab_pin.sym} 2900 200 0 0 {name=p6 sig_type=std_logic lab=SS1}
C {lab_pin.sym} 2900 220 0 0 {name=p7 sig_type=std_logic lab=US0}
C {lab_pin.sym} 2900 240 0 0 {name=p8 sig_type=std_logic lab=US1}
C {lab_pin.sym} 2900 260 0 0 {name=p9 sig_type=std_logic lab=SS0B}
C {lab_pin.sym} 2900 280 0 0 {name=p10 sig_type=std_logic lab=SS1B}
C {lab_pin.sym} 2900 300 0 0 {name=p11 sig_type=std_logic lab=US0B}
C {lab_pin.sym} 2900 320 0 0 {name=p12 sig_type=std_logic lab=US1B}
C {lab_pin.sym} 2900 340 0 0 {name=p13 sig_type=std_logic lab=TUP}
C {lab_pin.sym} 2900 360 0 0 {name=p14 sig_type=std_logic lab=TSP}
C {lab_pin.sym} 2900 380 0 0 {name=p15 sig_type=std_logic lab=TSN}
C {lab_pin.sym} 2900 400 0 0 {name=p16 sig_type=std_logic lab=TUN}
C {lab_pin.sym} 2900 420 0 0 {name=p17 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2900 440 0 0 {name=p18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 100 0 0 {name=p19 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 3500 120 0 0 {name=p20 sig_type=std_logic lab=TUP}
C {lab_pin.sym} 3500 140 0 0 {name=p21 sig_type=std_logic lab=IP_Q}
C {lab_pin.sym} 3500 160 0 0 {name=p22 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 3500 180 0 0 {name=p23 sig_type=std_logic lab=STROBEB}
C {lab_pin.sym} 3500 200 0 0 {name=p24 sig_type=std_logic lab=UP}
C {lab_pin.sym} 3500 220 0 0 {name=p25 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 3500 240 0 0 {name=p26 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 3500 260 0 0 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 100 0 0 {name=p28 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 4100 120 0 0 {name=p29 sig_type=std_logic lab=TSP}
C {lab_pin.sym} 4100 140 0 0 {name=p30 sig_type=std_logic lab=IP_Q}
C {lab_pin.sym} 4100 160 0 0 {name=p31 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 4100 180 0 0 {name=p32 sig_type=std_logic lab=STROBEB}
C {lab_pin.sym} 4100 200 0 0 {name=p33 sig_type=std_logic lab=SP}
C {lab_pin.sym} 4100 220 0 0 {name=p34 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 4100 240 0 0 {name=p35 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 4100 260 0 0 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4700 100 0 0 {name=p37 sig_type=std_logic lab=TSN}
C {lab_pin.sym} 4700 120 0 0 {name=p38 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 4700 140 0 0 {name=p39 sig_type=std_logic lab=IP_Q}
C {lab_pin.sym} 4700 160 0 0 {name=p40 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 4700 180 0 0 {name=p41 sig_type=std_logic lab=STROBEB}
C {lab_pin.sym} 4700 200 0 0 {name=p42 sig_type=std_logic lab=SN}
C {lab_pin.sym} 4700 220 0 0 {name=p43 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 4700 240 0 0 {name=p44 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 4700 260 0 0 {name=p45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 800 0 0 {name=p46 sig_type=std_logic lab=TUN}
C {lab_pin.sym} 2900 820 0 0 {name=p47 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 2900 840 0 0 {name=p48 sig_type=std_logic lab=IP_Q}
C {lab_pin.sym} 2900 860 0 0 {name=p49 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 2900 880 0 0 {name=p50 sig_type=std_logic lab=STROBEB}
C {lab_pin.sym} 2900 900 0 0 {name=p51 sig_type=std_logic lab=UN}
C {lab_pin.sym} 2900 920 0 0 {name=p52 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2900 940 0 0 {name=p53 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2900 960 0 0 {name=p54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 70 0 1 {name=p55 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 520 130 0 1 {name=p56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 70 0 1 {name=p57 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 940 130 0 1 {name=p58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 70 0 1 {name=p59 sig_type=std_logic lab=TUP}
C {lab_pin.sym} 1360 130 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 70 0 1 {name=p61 sig_type=std_logic lab=TSP}
C {lab_pin.sym} 1780 130 0 1 {name=p62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 70 0 1 {name=p63 sig_type=std_logic lab=TSN}
C {lab_pin.sym} 2200 130 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 270 0 1 {name=p65 sig_type=std_logic lab=TUN}
C {lab_pin.sym} 100 330 0 1 {name=p66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 270 0 1 {name=p67 sig_type=std_logic lab=IP_Q}
C {lab_pin.sym} 520 330 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 270 0 1 {name=p69 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 940 330 0 1 {name=p70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 270 0 1 {name=p71 sig_type=std_logic lab=STROBEB}
C {lab_pin.sym} 1360 330 0 1 {name=p72 sig_type=std_logic lab=VSS}
