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
L 4 60 -20 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -20 {}
T {@symname} -60 -44 0 0 0.3 0.3 {}
T {@name} -60 166 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -56 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -56 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=det dir=inout}
L 4 -80 40 -60 40 {}
T {det} -56 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 80 0 60 0 {}
T {out} 56 -6 0 1 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbp dir=in}
L 4 -80 60 -60 60 {}
T {vbp} -56 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vbn dir=in}
L 4 -80 80 -60 80 {}
T {vbn} -56 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=rst dir=in}
L 4 -80 100 -60 100 {}
T {rst} -56 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=rstb dir=in}
L 4 -80 120 -60 120 {}
T {rstb} -56 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=cb dir=inout}
L 4 -80 140 -60 140 {}
T {cb} -56 134 0 0 0.15 0.15 {}
