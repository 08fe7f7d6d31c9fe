v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 500 {}
T {@symname} -70 505 0 0 0.25 0.25 {}
T {@name} -70 -35 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ELEC dir=inout}
L 4 -100 0 -80 0 {}
T {ELEC} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IN_IDAC dir=in}
L 4 -100 20 -80 20 {}
T {IN_IDAC} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IP_IDAC dir=in}
L 4 -100 40 -80 40 {}
T {IP_IDAC} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=D_7_H dir=in}
L 4 -100 60 -80 60 {}
T {D_7_H} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=D_6_H dir=in}
L 4 -100 80 -80 80 {}
T {D_6_H} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=D_5_H dir=in}
L 4 -100 100 -80 100 {}
T {D_5_H} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=D_4_H dir=in}
L 4 -100 120 -80 120 {}
T {D_4_H} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=D_3_H dir=in}
L 4 -100 140 -80 140 {}
T {D_3_H} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=D_2_H dir=in}
L 4 -100 160 -80 160 {}
T {D_2_H} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=D_1_H dir=in}
L 4 -100 180 -80 180 {}
T {D_1_H} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=D_0_H dir=in}
L 4 -100 200 -80 200 {}
T {D_0_H} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=D_7_HB dir=in}
L 4 -100 220 -80 220 {}
T {D_7_HB} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=D_6_HB dir=in}
L 4 -100 240 -80 240 {}
T {D_6_HB} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=D_5_HB dir=in}
L 4 -100 260 -80 260 {}
T {D_5_HB} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=D_4_HB dir=in}
L 4 -100 280 -80 280 {}
T {D_4_HB} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=D_3_HB dir=in}
L 4 -100 300 -80 300 {}
T {D_3_HB} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=D_2_HB dir=in}
L 4 -100 320 -80 320 {}
T {D_2_HB} -75 314 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=D_1_HB dir=in}
L 4 -100 340 -80 340 {}
T {D_1_HB} -75 334 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=D_0_HB dir=in}
L 4 -100 360 -80 360 {}
T {D_0_HB} -75 354 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=EN_C_H dir=in}
L 4 -100 380 -80 380 {}
T {EN_C_H} -75 374 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=EN_C_HB dir=in}
L 4 -100 400 -80 400 {}
T {EN_C_HB} -75 394 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=EN_A_H dir=in}
L 4 -100 420 -80 420 {}
T {EN_A_H} -75 414 0 0 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=EN_A_HB dir=in}
L 4 -100 440 -80 440 {}
T {EN_A_HB} -75 434 0 0 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=VDDH dir=inout}
L 4 -100 460 -80 460 {}
T {VDDH} -75 454 0 0 0.15 0.15 {}
B 5 -102.5 477.5 -97.5 482.5 {name=VSS dir=inout}
L 4 -100 480 -80 480 {}
T {VSS} -75 474 0 0 0.15 0.15 {}
