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
L 4 60 -20 60 800 {}
L 4 60 800 -60 800 {}
L 4 -60 800 -60 -20 {}
T {@symname} -60 -44 0 0 0.3 0.3 {}
T {@name} -60 806 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -56 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdda dir=inout}
L 4 -80 20 -60 20 {}
T {vdda} -56 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 4 -80 40 -60 40 {}
T {vss} -56 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vref dir=in}
L 4 -80 60 -60 60 {}
T {vref} -56 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=iref dir=inout}
L 4 -80 80 -60 80 {}
T {iref} -56 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vbp dir=in}
L 4 -80 100 -60 100 {}
T {vbp} -56 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vbn dir=in}
L 4 -80 120 -60 120 {}
T {vbn} -56 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=det1 dir=inout}
L 4 -80 140 -60 140 {}
T {det1} -56 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=det2 dir=inout}
L 4 -80 160 -60 160 {}
T {det2} -56 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=det3 dir=inout}
L 4 -80 180 -60 180 {}
T {det3} -56 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=det4 dir=inout}
L 4 -80 200 -60 200 {}
T {det4} -56 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=rst1 dir=in}
L 4 -80 220 -60 220 {}
T {rst1} -56 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=rst2 dir=in}
L 4 -80 240 -60 240 {}
T {rst2} -56 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=rst3 dir=in}
L 4 -80 260 -60 260 {}
T {rst3} -56 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=rst4 dir=in}
L 4 -80 280 -60 280 {}
T {rst4} -56 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=rstb1 dir=in}
L 4 -80 300 -60 300 {}
T {rstb1} -56 294 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=rstb2 dir=in}
L 4 -80 320 -60 320 {}
T {rstb2} -56 314 0 0 0.15 0.15 {}
B 5 -82.5 337.5 -77.5 342.5 {name=rstb3 dir=in}
L 4 -80 340 -60 340 {}
T {rstb3} -56 334 0 0 0.15 0.15 {}
B 5 -82.5 357.5 -77.5 362.5 {name=rstb4 dir=in}
L 4 -80 360 -60 360 {}
T {rstb4} -56 354 0 0 0.15 0.15 {}
B 5 -82.5 377.5 -77.5 382.5 {name=s1_1 dir=in}
L 4 -80 380 -60 380 {}
T {s1_1} -56 374 0 0 0.15 0.15 {}
B 5 -82.5 397.5 -77.5 402.5 {name=s1_2 dir=in}
L 4 -80 400 -60 400 {}
T {s1_2} -56 394 0 0 0.15 0.15 {}
B 5 -82.5 417.5 -77.5 422.5 {name=s1_3 dir=in}
L 4 -80 420 -60 420 {}
T {s1_3} -56 414 0 0 0.15 0.15 {}
B 5 -82.5 437.5 -77.5 442.5 {name=s1_4 dir=in}
L 4 -80 440 -60 440 {}
T {s1_4} -56 434 0 0 0.15 0.15 {}
B 5 -82.5 457.5 -77.5 462.5 {name=s1b_1 dir=in}
L 4 -80 460 -60 460 {}
T {s1b_1} -56 454 0 0 0.15 0.15 {}
B 5 -82.5 477.5 -77.5 482.5 {name=s1b_2 dir=in}
L 4 -80 480 -60 480 {}
T {s1b_2} -56 474 0 0 0.15 0.15 {}
B 5 -82.5 497.5 -77.5 502.5 {name=s1b_3 dir=in}
L 4 -80 500 -60 500 {}
T {s1b_3} -56 494 0 0 0.15 0.15 {}
B 5 -82.5 517.5 -77.5 522.5 {name=s1b_4 dir=in}
L 4 -80 520 -60 520 {}
T {s1b_4} -56 514 0 0 0.15 0.15 {}
B 5 -82.5 537.5 -77.5 542.5 {name=s2_1 dir=in}
L 4 -80 540 -60 540 {}
T {s2_1} -56 534 0 0 0.15 0.15 {}
B 5 -82.5 557.5 -77.5 562.5 {name=s2_2 dir=in}
L 4 -80 560 -60 560 {}
T {s2_2} -56 554 0 0 0.15 0.15 {}
B 5 -82.5 577.5 -77.5 582.5 {name=s2_3 dir=in}
L 4 -80 580 -60 580 {}
T {s2_3} -56 574 0 0 0.15 0.15 {}
B 5 -82.5 597.5 -77.5 602.5 {name=s2_4 dir=in}
L 4 -80 600 -60 600 {}
T {s2_4} -56 594 0 0 0.15 0.15 {}
B 5 -82.5 617.5 -77.5 622.5 {name=s2b_1 dir=in}
L 4 -80 620 -60 620 {}
T {s2b_1} -56 614 0 0 0.15 0.15 {}
B 5 -82.5 637.5 -77.5 642.5 {name=s2b_2 dir=in}
L 4 -80 640 -60 640 {}
T {s2b_2} -56 634 0 0 0.15 0.15 {}
B 5 -82.5 657.5 -77.5 662.5 {name=s2b_3 dir=in}
L 4 -80 660 -60 660 {}
T {s2b_3} -56 654 0 0 0.15 0.15 {}
B 5 -82.5 677.5 -77.5 682.5 {name=s2b_4 dir=in}
L 4 -80 680 -60 680 {}
T {s2b_4} -56 674 0 0 0.15 0.15 {}
B 5 -82.5 697.5 -77.5 702.5 {name=az dir=in}
L 4 -80 700 -60 700 {}
T {az} -56 694 0 0 0.15 0.15 {}
B 5 -82.5 717.5 -77.5 722.5 {name=azb dir=in}
L 4 -80 720 -60 720 {}
T {azb} -56 714 0 0 0.15 0.15 {}
B 5 -82.5 737.5 -77.5 742.5 {name=azp dir=in}
L 4 -80 740 -60 740 {}
T {azp} -56 734 0 0 0.15 0.15 {}
B 5 -82.5 757.5 -77.5 762.5 {name=g2 dir=in}
L 4 -80 760 -60 760 {}
T {g2} -56 754 0 0 0.15 0.15 {}
B 5 -82.5 777.5 -77.5 782.5 {name=g2b dir=in}
L 4 -80 780 -60 780 {}
T {g2b} -56 774 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 80 0 60 0 {}
T {out} 56 -6 0 1 0.15 0.15 {}
