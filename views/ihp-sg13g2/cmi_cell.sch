v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=det}
C {opin.sym} -400 -280 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=rst}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=rstb}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=cb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP1
l=20.0u
w=1.82u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -430 20 -450 {lab=vdd}
N 20 -370 20 -350 {lab=a}
N -20 -400 -40 -400 {lab=vm}
N 20 -400 40 -400 {lab=vdd}
C {lab_pin.sym} 20 -450 0 1 {name=l_vdd_20_m450 lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l_a_20_m350 lab=a}
C {lab_pin.sym} -40 -400 0 0 {name=l_vm_m40_m400 lab=vm}
C {lab_pin.sym} 40 -400 0 1 {name=l_vdd_40_m400 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MP2
l=20.0u
w=1.82u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -430 320 -450 {lab=vdd}
N 320 -370 320 -350 {lab=b}
N 280 -400 260 -400 {lab=vm}
N 320 -400 340 -400 {lab=vdd}
C {lab_pin.sym} 320 -450 0 1 {name=l_vdd_320_m450 lab=vdd}
C {lab_pin.sym} 320 -350 0 1 {name=l_b_320_m350 lab=b}
C {lab_pin.sym} 260 -400 0 0 {name=l_vm_260_m400 lab=vm}
C {lab_pin.sym} 340 -400 0 1 {name=l_vdd_340_m400 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP3
l=20.0u
w=1.82u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 620 -430 620 -450 {lab=vdd}
N 620 -370 620 -350 {lab=c}
N 580 -400 560 -400 {lab=vm}
N 620 -400 640 -400 {lab=vdd}
C {lab_pin.sym} 620 -450 0 1 {name=l_vdd_620_m450 lab=vdd}
C {lab_pin.sym} 620 -350 0 1 {name=l_c_620_m350 lab=c}
C {lab_pin.sym} 560 -400 0 0 {name=l_vm_560_m400 lab=vm}
C {lab_pin.sym} 640 -400 0 1 {name=l_vdd_640_m400 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MDP
l=20.0u
w=1.82u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 920 -430 920 -450 {lab=vdd}
N 920 -370 920 -350 {lab=vdd}
N 880 -400 860 -400 {lab=vdd}
N 920 -400 940 -400 {lab=vdd}
C {lab_pin.sym} 920 -450 0 1 {name=l_vdd_920_m450 lab=vdd}
C {lab_pin.sym} 920 -350 0 1 {name=l_vdd_920_m350 lab=vdd}
C {lab_pin.sym} 860 -400 0 0 {name=l_vdd_860_m400 lab=vdd}
C {lab_pin.sym} 940 -400 0 1 {name=l_vdd_940_m400 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MP1C
l=20.0u
w=1.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -280 20 -300 {lab=a}
N 20 -220 20 -200 {lab=vm}
N -20 -250 -40 -250 {lab=vbp}
N 20 -250 40 -250 {lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l_a_20_m300 lab=a}
C {lab_pin.sym} 20 -200 0 1 {name=l_vm_20_m200 lab=vm}
C {lab_pin.sym} -40 -250 0 0 {name=l_vbp_m40_m250 lab=vbp}
C {lab_pin.sym} 40 -250 0 1 {name=l_vdd_40_m250 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=MP2C
l=20.0u
w=1.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -280 320 -300 {lab=b}
N 320 -220 320 -200 {lab=g}
N 280 -250 260 -250 {lab=vbp}
N 320 -250 340 -250 {lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l_b_320_m300 lab=b}
C {lab_pin.sym} 320 -200 0 1 {name=l_g_320_m200 lab=g}
C {lab_pin.sym} 260 -250 0 0 {name=l_vbp_260_m250 lab=vbp}
C {lab_pin.sym} 340 -250 0 1 {name=l_vdd_340_m250 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=MP3C
l=20.0u
w=1.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 -280 620 -300 {lab=c}
N 620 -220 620 -200 {lab=out}
N 580 -250 560 -250 {lab=vbp}
N 620 -250 640 -250 {lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l_c_620_m300 lab=c}
C {lab_pin.sym} 620 -200 0 1 {name=l_out_620_m200 lab=out}
C {lab_pin.sym} 560 -250 0 0 {name=l_vbp_560_m250 lab=vbp}
C {lab_pin.sym} 640 -250 0 1 {name=l_vdd_640_m250 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN1C
l=20.0u
w=4.65u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -130 20 -150 {lab=vm}
N 20 -70 20 -50 {lab=p}
N -20 -100 -40 -100 {lab=vbn}
N 20 -100 40 -100 {lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l_vm_20_m150 lab=vm}
C {lab_pin.sym} 20 -50 0 1 {name=l_p_20_m50 lab=p}
C {lab_pin.sym} -40 -100 0 0 {name=l_vbn_m40_m100 lab=vbn}
C {lab_pin.sym} 40 -100 0 1 {name=l_vss_40_m100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MN2C
l=20.0u
w=4.65u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -130 320 -150 {lab=g}
N 320 -70 320 -50 {lab=q}
N 280 -100 260 -100 {lab=vbn}
N 320 -100 340 -100 {lab=vss}
C {lab_pin.sym} 320 -150 0 1 {name=l_g_320_m150 lab=g}
C {lab_pin.sym} 320 -50 0 1 {name=l_q_320_m50 lab=q}
C {lab_pin.sym} 260 -100 0 0 {name=l_vbn_260_m100 lab=vbn}
C {lab_pin.sym} 340 -100 0 1 {name=l_vss_340_m100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MN1
l=20.0u
w=4.65u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N 20 20 20 0 {lab=p}
N 20 80 20 100 {lab=det}
N -20 50 -40 50 {lab=g}
N 20 50 40 50 {lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l_p_20_0 lab=p}
C {lab_pin.sym} 20 100 0 1 {name=l_det_20_100 lab=det}
C {lab_pin.sym} -40 50 0 0 {name=l_g_m40_50 lab=g}
C {lab_pin.sym} 40 50 0 1 {name=l_vss_40_50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 50 0 0 {name=MN2
l=20.0u
w=4.65u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N 320 20 320 0 {lab=q}
N 320 80 320 100 {lab=vss}
N 280 50 260 50 {lab=g}
N 320 50 340 50 {lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l_q_320_0 lab=q}
C {lab_pin.sym} 320 100 0 1 {name=l_vss_320_100 lab=vss}
C {lab_pin.sym} 260 50 0 0 {name=l_g_260_50 lab=g}
C {lab_pin.sym} 340 50 0 1 {name=l_vss_340_50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 50 0 0 {name=MR
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 20 620 0 {lab=out}
N 620 80 620 100 {lab=vss}
N 580 50 560 50 {lab=rst}
N 620 50 640 50 {lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l_out_620_0 lab=out}
C {lab_pin.sym} 620 100 0 1 {name=l_vss_620_100 lab=vss}
C {lab_pin.sym} 560 50 0 0 {name=l_rst_560_50 lab=rst}
C {lab_pin.sym} 640 50 0 1 {name=l_vss_640_50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 50 0 0 {name=MRD
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 20 920 0 {lab=out}
N 920 80 920 100 {lab=out}
N 880 50 860 50 {lab=rstb}
N 920 50 940 50 {lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l_out_920_0 lab=out}
C {lab_pin.sym} 920 100 0 1 {name=l_out_920_100 lab=out}
C {lab_pin.sym} 860 50 0 0 {name=l_rstb_860_50 lab=rstb}
C {lab_pin.sym} 940 50 0 1 {name=l_vss_940_50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 50 0 0 {name=MDN
l=20.0u
w=4.65u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 20 1220 0 {lab=vss}
N 1220 80 1220 100 {lab=vss}
N 1180 50 1160 50 {lab=vss}
N 1220 50 1240 50 {lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l_vss_1220_0 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l_vss_1220_100 lab=vss}
C {lab_pin.sym} 1160 50 0 0 {name=l_vss_1160_50 lab=vss}
C {lab_pin.sym} 1240 50 0 1 {name=l_vss_1240_50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -250 0 0 {name=C1
model=cap_cmim
w=8.45e-6
l=8.45e-6
m=4
spiceprefix=X
}
N 900 -280 900 -300 {lab=out}
N 900 -220 900 -200 {lab=cb}
C {lab_pin.sym} 900 -300 0 1 {name=l_out_900_m300 lab=out}
C {lab_pin.sym} 900 -200 0 1 {name=l_cb_900_m200 lab=cb}
