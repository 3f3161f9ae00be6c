v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vddb}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=iref}
C {opin.sym} -600 -280 0 0 {name=p4 lab=vbn}
C {opin.sym} -600 -240 0 0 {name=p5 lab=vbp}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=ia1}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=ia2}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=ia3}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MBP0
l=1.0u
w=4.65u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -330 20 -350 {lab=vddb}
N 20 -270 20 -250 {lab=iref}
N -20 -300 -40 -300 {lab=iref}
N 20 -300 40 -300 {lab=vddb}
C {lab_pin.sym} 20 -350 0 1 {name=l_vddb_20_m350 lab=vddb}
C {lab_pin.sym} 20 -250 0 1 {name=l_iref_20_m250 lab=iref}
C {lab_pin.sym} -40 -300 0 0 {name=l_iref_m40_m300 lab=iref}
C {lab_pin.sym} 40 -300 0 1 {name=l_vddb_40_m300 lab=vddb}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MBP1
l=1.0u
w=4.65u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -330 320 -350 {lab=vddb}
N 320 -270 320 -250 {lab=bn}
N 280 -300 260 -300 {lab=iref}
N 320 -300 340 -300 {lab=vddb}
C {lab_pin.sym} 320 -350 0 1 {name=l_vddb_320_m350 lab=vddb}
C {lab_pin.sym} 320 -250 0 1 {name=l_bn_320_m250 lab=bn}
C {lab_pin.sym} 260 -300 0 0 {name=l_iref_260_m300 lab=iref}
C {lab_pin.sym} 340 -300 0 1 {name=l_vddb_340_m300 lab=vddb}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MBP2
l=1.0u
w=4.65u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 -330 620 -350 {lab=vddb}
N 620 -270 620 -250 {lab=vbn}
N 580 -300 560 -300 {lab=iref}
N 620 -300 640 -300 {lab=vddb}
C {lab_pin.sym} 620 -350 0 1 {name=l_vddb_620_m350 lab=vddb}
C {lab_pin.sym} 620 -250 0 1 {name=l_vbn_620_m250 lab=vbn}
C {lab_pin.sym} 560 -300 0 0 {name=l_iref_560_m300 lab=iref}
C {lab_pin.sym} 640 -300 0 1 {name=l_vddb_640_m300 lab=vddb}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MCP
l=20.0u
w=6.19u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 920 -330 920 -350 {lab=vddb}
N 920 -270 920 -250 {lab=vbp}
N 880 -300 860 -300 {lab=vbp}
N 920 -300 940 -300 {lab=vddb}
C {lab_pin.sym} 920 -350 0 1 {name=l_vddb_920_m350 lab=vddb}
C {lab_pin.sym} 920 -250 0 1 {name=l_vbp_920_m250 lab=vbp}
C {lab_pin.sym} 860 -300 0 0 {name=l_vbp_860_m300 lab=vbp}
C {lab_pin.sym} 940 -300 0 1 {name=l_vddb_940_m300 lab=vddb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MBN0
l=4.0u
w=6.19u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=bn}
N 20 30 20 50 {lab=vss}
N -20 0 -40 0 {lab=bn}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l_bn_20_m50 lab=bn}
C {lab_pin.sym} 20 50 0 1 {name=l_vss_20_50 lab=vss}
C {lab_pin.sym} -40 0 0 0 {name=l_bn_m40_0 lab=bn}
C {lab_pin.sym} 40 0 0 1 {name=l_vss_40_0 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MBN1
l=4.0u
w=6.19u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -30 320 -50 {lab=ia1}
N 320 30 320 50 {lab=vss}
N 280 0 260 0 {lab=bn}
N 320 0 340 0 {lab=vss}
C {lab_pin.sym} 320 -50 0 1 {name=l_ia1_320_m50 lab=ia1}
C {lab_pin.sym} 320 50 0 1 {name=l_vss_320_50 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l_bn_260_0 lab=bn}
C {lab_pin.sym} 340 0 0 1 {name=l_vss_340_0 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MBN2
l=4.0u
w=6.19u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 -30 620 -50 {lab=ia2}
N 620 30 620 50 {lab=vss}
N 580 0 560 0 {lab=bn}
N 620 0 640 0 {lab=vss}
C {lab_pin.sym} 620 -50 0 1 {name=l_ia2_620_m50 lab=ia2}
C {lab_pin.sym} 620 50 0 1 {name=l_vss_620_50 lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l_bn_560_0 lab=bn}
C {lab_pin.sym} 640 0 0 1 {name=l_vss_640_0 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MBN3
l=4.0u
w=6.19u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 -30 920 -50 {lab=ia3}
N 920 30 920 50 {lab=vss}
N 880 0 860 0 {lab=bn}
N 920 0 940 0 {lab=vss}
C {lab_pin.sym} 920 -50 0 1 {name=l_ia3_920_m50 lab=ia3}
C {lab_pin.sym} 920 50 0 1 {name=l_vss_920_50 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l_bn_860_0 lab=bn}
C {lab_pin.sym} 940 0 0 1 {name=l_vss_940_0 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MBN4
l=4.0u
w=6.19u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 -30 1220 -50 {lab=vbp}
N 1220 30 1220 50 {lab=vss}
N 1180 0 1160 0 {lab=bn}
N 1220 0 1240 0 {lab=vss}
C {lab_pin.sym} 1220 -50 0 1 {name=l_vbp_1220_m50 lab=vbp}
C {lab_pin.sym} 1220 50 0 1 {name=l_vss_1220_50 lab=vss}
C {lab_pin.sym} 1160 0 0 0 {name=l_bn_1160_0 lab=bn}
C {lab_pin.sym} 1240 0 0 1 {name=l_vss_1240_0 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MCN
l=20.0u
w=9.78u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1520 -30 1520 -50 {lab=vbn}
N 1520 30 1520 50 {lab=vss}
N 1480 0 1460 0 {lab=vbn}
N 1520 0 1540 0 {lab=vss}
C {lab_pin.sym} 1520 -50 0 1 {name=l_vbn_1520_m50 lab=vbn}
C {lab_pin.sym} 1520 50 0 1 {name=l_vss_1520_50 lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l_vbn_1460_0 lab=vbn}
C {lab_pin.sym} 1540 0 0 1 {name=l_vss_1540_0 lab=vss}
