v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
lvs_format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 240 {}
L 4 60 240 -60 240 {}
L 4 -60 240 -60 -20 {}
T {@symname} -60 -44 0 0 0.3 0.3 {}
T {@name} -60 246 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdds dir=inout}
L 4 -80 0 -60 0 {}
T {vdds} -56 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -56 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vro dir=in}
L 4 -80 40 -60 40 {}
T {vro} -56 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vtdi dir=in}
L 4 -80 60 -60 60 {}
T {vtdi} -56 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vrep dir=in}
L 4 -80 80 -60 80 {}
T {vrep} -56 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=az3 dir=in}
L 4 -80 100 -60 100 {}
T {az3} -56 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=az3b dir=in}
L 4 -80 120 -60 120 {}
T {az3b} -56 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=p1 dir=in}
L 4 -80 140 -60 140 {}
T {p1} -56 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=p1b dir=in}
L 4 -80 160 -60 160 {}
T {p1b} -56 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=p2 dir=in}
L 4 -80 180 -60 180 {}
T {p2} -56 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=p2b dir=in}
L 4 -80 200 -60 200 {}
T {p2b} -56 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=iref dir=inout}
L 4 -80 220 -60 220 {}
T {iref} -56 214 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 80 0 60 0 {}
T {out} 56 -6 0 1 0.15 0.15 {}
