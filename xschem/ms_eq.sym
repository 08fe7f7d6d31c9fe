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
L 4 80 -20 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -20 {}
T {@symname} -70 145 0 0 0.25 0.25 {}
T {@name} -70 -35 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN_C_HB dir=in}
L 4 -100 0 -80 0 {}
T {EN_C_HB} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN_A_HB dir=in}
L 4 -100 20 -80 20 {}
T {EN_A_HB} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PUSH_HB dir=in}
L 4 -100 40 -80 40 {}
T {PUSH_HB} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=PULL_HB dir=in}
L 4 -100 60 -80 60 {}
T {PULL_HB} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=EQ_H dir=out}
L 4 -100 80 -80 80 {}
T {EQ_H} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VDDH dir=inout}
L 4 -100 100 -80 100 {}
T {VDDH} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VSS dir=inout}
L 4 -100 120 -80 120 {}
T {VSS} -75 114 0 0 0.15 0.15 {}
