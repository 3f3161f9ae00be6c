v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=iref}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MPB
L=1.0
W=2.1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 -430 20 -450 {lab=vdd}
N 20 -370 20 -350 {lab=iref}
N -20 -400 -40 -400 {lab=iref}
N 20 -400 40 -400 {lab=vdd}
C {lab_pin.sym} 20 -450 0 1 {name=l_vdd_20_m450 lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l_iref_20_m350 lab=iref}
C {lab_pin.sym} -40 -400 0 0 {name=l_iref_m40_m400 lab=iref}
C {lab_pin.sym} 40 -400 0 1 {name=l_vdd_40_m400 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=MP5
L=1.0
W=2.1
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
N 320 -430 320 -450 {lab=vdd}
N 320 -370 320 -350 {lab=tail}
N 280 -400 260 -400 {lab=iref}
N 320 -400 340 -400 {lab=vdd}
C {lab_pin.sym} 320 -450 0 1 {name=l_vdd_320_m450 lab=vdd}
C {lab_pin.sym} 320 -350 0 1 {name=l_tail_320_m350 lab=tail}
C {lab_pin.sym} 260 -400 0 0 {name=l_iref_260_m400 lab=iref}
C {lab_pin.sym} 340 -400 0 1 {name=l_vdd_340_m400 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=MP7
L=1.0
W=2.1
nf=1
mult=11
model=pfet_g5v0d10v5
spiceprefix=X
}
N 620 -430 620 -450 {lab=vdd}
N 620 -370 620 -350 {lab=out}
N 580 -400 560 -400 {lab=iref}
N 620 -400 640 -400 {lab=vdd}
C {lab_pin.sym} 620 -450 0 1 {name=l_vdd_620_m450 lab=vdd}
C {lab_pin.sym} 620 -350 0 1 {name=l_out_620_m350 lab=out}
C {lab_pin.sym} 560 -400 0 0 {name=l_iref_560_m400 lab=iref}
C {lab_pin.sym} 640 -400 0 1 {name=l_vdd_640_m400 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=MP1
L=2.0
W=8.91
nf=1
mult=8
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 -280 20 -300 {lab=tail}
N 20 -220 20 -200 {lab=y}
N -20 -250 -40 -250 {lab=inn}
N 20 -250 40 -250 {lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l_tail_20_m300 lab=tail}
C {lab_pin.sym} 20 -200 0 1 {name=l_y_20_m200 lab=y}
C {lab_pin.sym} -40 -250 0 0 {name=l_inn_m40_m250 lab=inn}
C {lab_pin.sym} 40 -250 0 1 {name=l_vdd_40_m250 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -250 0 0 {name=MP2
L=2.0
W=8.91
nf=1
mult=8
model=pfet_g5v0d10v5
spiceprefix=X
}
N 320 -280 320 -300 {lab=tail}
N 320 -220 320 -200 {lab=x}
N 280 -250 260 -250 {lab=inp}
N 320 -250 340 -250 {lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l_tail_320_m300 lab=tail}
C {lab_pin.sym} 320 -200 0 1 {name=l_x_320_m200 lab=x}
C {lab_pin.sym} 260 -250 0 0 {name=l_inp_260_m250 lab=inp}
C {lab_pin.sym} 340 -250 0 1 {name=l_vdd_340_m250 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -250 0 0 {name=MDP
L=2.0
W=8.91
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
N 620 -280 620 -300 {lab=vdd}
N 620 -220 620 -200 {lab=vdd}
N 580 -250 560 -250 {lab=vdd}
N 620 -250 640 -250 {lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l_vdd_620_m300 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l_vdd_620_m200 lab=vdd}
C {lab_pin.sym} 560 -250 0 0 {name=l_vdd_560_m250 lab=vdd}
C {lab_pin.sym} 640 -250 0 1 {name=l_vdd_640_m250 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MN3
L=2.0
W=2.22
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 -130 20 -150 {lab=y}
N 20 -70 20 -50 {lab=vss}
N -20 -100 -40 -100 {lab=y}
N 20 -100 40 -100 {lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l_y_20_m150 lab=y}
C {lab_pin.sym} 20 -50 0 1 {name=l_vss_20_m50 lab=vss}
C {lab_pin.sym} -40 -100 0 0 {name=l_y_m40_m100 lab=y}
C {lab_pin.sym} 40 -100 0 1 {name=l_vss_40_m100 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=MN4
L=2.0
W=2.22
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 320 -130 320 -150 {lab=x}
N 320 -70 320 -50 {lab=vss}
N 280 -100 260 -100 {lab=y}
N 320 -100 340 -100 {lab=vss}
C {lab_pin.sym} 320 -150 0 1 {name=l_x_320_m150 lab=x}
C {lab_pin.sym} 320 -50 0 1 {name=l_vss_320_m50 lab=vss}
C {lab_pin.sym} 260 -100 0 0 {name=l_y_260_m100 lab=y}
C {lab_pin.sym} 340 -100 0 1 {name=l_vss_340_m100 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -100 0 0 {name=MN6
L=1.0
W=9.88
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 620 -130 620 -150 {lab=out}
N 620 -70 620 -50 {lab=vss}
N 580 -100 560 -100 {lab=x}
N 620 -100 640 -100 {lab=vss}
C {lab_pin.sym} 620 -150 0 1 {name=l_out_620_m150 lab=out}
C {lab_pin.sym} 620 -50 0 1 {name=l_vss_620_m50 lab=vss}
C {lab_pin.sym} 560 -100 0 0 {name=l_x_560_m100 lab=x}
C {lab_pin.sym} 640 -100 0 1 {name=l_vss_640_m100 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -100 0 0 {name=MNZ
L=0.5
W=0.87
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 920 -130 920 -150 {lab=z}
N 920 -70 920 -50 {lab=x}
N 880 -100 860 -100 {lab=vdd}
N 920 -100 940 -100 {lab=vss}
C {lab_pin.sym} 920 -150 0 1 {name=l_z_920_m150 lab=z}
C {lab_pin.sym} 920 -50 0 1 {name=l_x_920_m50 lab=x}
C {lab_pin.sym} 860 -100 0 0 {name=l_vdd_860_m100 lab=vdd}
C {lab_pin.sym} 940 -100 0 1 {name=l_vss_940_m100 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -100 0 0 {name=MDN
L=2.0
W=2.22
nf=1
mult=2
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1220 -130 1220 -150 {lab=vss}
N 1220 -70 1220 -50 {lab=vss}
N 1180 -100 1160 -100 {lab=vss}
N 1220 -100 1240 -100 {lab=vss}
C {lab_pin.sym} 1220 -150 0 1 {name=l_vss_1220_m150 lab=vss}
C {lab_pin.sym} 1220 -50 0 1 {name=l_vss_1220_m50 lab=vss}
C {lab_pin.sym} 1160 -100 0 0 {name=l_vss_1160_m100 lab=vss}
C {lab_pin.sym} 1240 -100 0 1 {name=l_vss_1240_m100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -250 0 0 {name=CC
model=cap_mim_m3_1
W=7.67
L=7.67
MF=7
spiceprefix=X
}
N 900 -280 900 -300 {lab=z}
N 900 -220 900 -200 {lab=out}
C {lab_pin.sym} 900 -300 0 1 {name=l_z_900_m300 lab=z}
C {lab_pin.sym} 900 -200 0 1 {name=l_out_900_m200 lab=out}
