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
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
T {@symname} -70 185 0 0 0.25 0.25 {}
T {@name} -70 -35 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN_3 dir=in}
L 4 -100 0 -80 0 {}
T {IN_3} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IN_2 dir=in}
L 4 -100 20 -80 20 {}
T {IN_2} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IN_1 dir=in}
L 4 -100 40 -80 40 {}
T {IN_1} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IN_0 dir=in}
L 4 -100 60 -80 60 {}
T {IN_0} -75 54 0 0 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=S_1 dir=in}
L 4 80 140 100 140 {}
T {S_1} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=S_1B dir=in}
L 4 80 160 100 160 {}
T {S_1B} 75 154 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=S_0 dir=in}
L 4 80 100 100 100 {}
T {S_0} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=S_0B dir=in}
L 4 80 120 100 120 {}
T {S_0B} 75 114 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=T dir=out}
L 4 80 30 100 30 {}
T {T} 60 24 0 0 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDH dir=inout}
L 4 0 -40 0 -20 {}
T {VDDH} 4 -16 0 0 0.15 0.15 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 4 0 180 0 200 {}
T {VSS} 4 166 0 0 0.15 0.15 {}
