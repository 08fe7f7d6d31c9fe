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
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 320 {}
L 4 80 320 -80 320 {}
L 4 -80 320 -80 -20 {}
T {@symname} -70 325 0 0 0.25 0.25 {}
T {@name} -70 -35 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ELEC dir=in}
L 4 -100 0 -80 0 {}
T {ELEC} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VMID dir=in}
L 4 -100 20 -80 20 {}
T {VMID} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IP_Q dir=inout}
L 4 -100 40 -80 40 {}
T {IP_Q} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=STROBE_H dir=in}
L 4 -100 80 -80 80 {}
T {STROBE_H} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=STROBE_HB dir=in}
L 4 -100 100 -80 100 {}
T {STROBE_HB} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=EQ_H dir=in}
L 4 -100 120 -80 120 {}
T {EQ_H} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=SAFE_SEL_1_H dir=in}
L 4 -100 140 -80 140 {}
T {SAFE_SEL_1_H} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=SAFE_SEL_0_H dir=in}
L 4 -100 160 -80 160 {}
T {SAFE_SEL_0_H} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=UNSAFE_SEL_1_H dir=in}
L 4 -100 180 -80 180 {}
T {UNSAFE_SEL_1_H} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=UNSAFE_SEL_0_H dir=in}
L 4 -100 200 -80 200 {}
T {UNSAFE_SEL_0_H} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=SAFE_SEL_1_HB dir=in}
L 4 -100 220 -80 220 {}
T {SAFE_SEL_1_HB} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=SAFE_SEL_0_HB dir=in}
L 4 -100 240 -80 240 {}
T {SAFE_SEL_0_HB} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=UNSAFE_SEL_1_HB dir=in}
L 4 -100 260 -80 260 {}
T {UNSAFE_SEL_1_HB} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=UNSAFE_SEL_0_HB dir=in}
L 4 -100 280 -80 280 {}
T {UNSAFE_SEL_0_HB} -75 274 0 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=UP dir=out}
L 4 80 100 100 100 {}
T {UP} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=SP dir=out}
L 4 80 120 100 120 {}
T {SP} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=SN dir=out}
L 4 80 140 100 140 {}
T {SN} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=UN dir=out}
L 4 80 160 100 160 {}
T {UN} 75 154 0 1 0.15 0.15 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDDH dir=inout}
L 4 -20 -40 -20 -20 {}
T {VDDH} -16 -16 0 0 0.15 0.15 {}
B 5 17.5 -42.5 22.5 -37.5 {name=VDDL dir=inout}
L 4 20 -40 20 -20 {}
T {VDDL} 24 -16 0 0 0.15 0.15 {}
B 5 -2.5 337.5 2.5 342.5 {name=VSS dir=inout}
L 4 0 320 0 340 {}
T {VSS} 4 306 0 0 0.15 0.15 {}
