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
L 4 80 -20 80 260 {}
L 4 80 260 -80 260 {}
L 4 -80 260 -80 -20 {}
T {@symname} -70 265 0 0 0.25 0.25 {}
T {@name} -70 -35 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IP_Q dir=inout}
L 4 -100 0 -80 0 {}
T {IP_Q} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VMID dir=in}
L 4 -100 20 -80 20 {}
T {VMID} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RTOP dir=out}
L 4 -100 40 -80 40 {}
T {RTOP} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=FB dir=in}
L 4 -100 60 -80 60 {}
T {FB} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SAFE_SEL_1_H dir=in}
L 4 -100 100 -80 100 {}
T {SAFE_SEL_1_H} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=SAFE_SEL_0_H dir=in}
L 4 -100 120 -80 120 {}
T {SAFE_SEL_0_H} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=UNSAFE_SEL_1_H dir=in}
L 4 -100 140 -80 140 {}
T {UNSAFE_SEL_1_H} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=UNSAFE_SEL_0_H dir=in}
L 4 -100 160 -80 160 {}
T {UNSAFE_SEL_0_H} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=SAFE_SEL_1_HB dir=in}
L 4 -100 180 -80 180 {}
T {SAFE_SEL_1_HB} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=SAFE_SEL_0_HB dir=in}
L 4 -100 200 -80 200 {}
T {SAFE_SEL_0_HB} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=UNSAFE_SEL_1_HB dir=in}
L 4 -100 220 -80 220 {}
T {UNSAFE_SEL_1_HB} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=UNSAFE_SEL_0_HB dir=in}
L 4 -100 240 -80 240 {}
T {UNSAFE_SEL_0_HB} -75 234 0 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=TUP dir=out}
L 4 80 100 100 100 {}
T {TUP} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=TSP dir=out}
L 4 80 120 100 120 {}
T {TSP} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=TSN dir=out}
L 4 80 140 100 140 {}
T {TSN} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=TUN dir=out}
L 4 80 160 100 160 {}
T {TUN} 75 154 0 1 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDH dir=inout}
L 4 0 -40 0 -20 {}
T {VDDH} 4 -16 0 0 0.15 0.15 {}
B 5 -2.5 277.5 2.5 282.5 {name=VSS dir=inout}
L 4 0 260 0 280 {}
T {VSS} 4 246 0 0 0.15 0.15 {}
