v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdds}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=vro}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=vtdi}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=vrep}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=az3}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=az3b}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=p1}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=p1b}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=p2}
C {ipin.sym} -600 0 0 0 {name=p11 lab=p2b}
C {iopin.sym} -600 40 0 0 {name=p12 lab=iref}
C {opin.sym} -600 80 0 0 {name=p13 lab=out}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CS
model=cap_mim_m3_1
W=7.2
L=7.2
MF=5
spiceprefix=X
}
N 0 -330 0 -350 {lab=sa}
N 0 -270 0 -250 {lab=sg}
C {lab_pin.sym} 0 -350 0 1 {name=l_sa_0_m350 lab=sa}
C {lab_pin.sym} 0 -250 0 1 {name=l_sg_0_m250 lab=sg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=CF
model=cap_mim_m3_1
W=7.2
L=7.2
MF=5
spiceprefix=X
}
N 300 -330 300 -350 {lab=sg}
N 300 -270 300 -250 {lab=sf}
C {lab_pin.sym} 300 -350 0 1 {name=l_sg_300_m350 lab=sg}
C {lab_pin.sym} 300 -250 0 1 {name=l_sf_300_m250 lab=sf}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MI1
L=0.5
W=0.84
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 -30 20 -50 {lab=vtdi}
N 20 30 20 50 {lab=sa}
N -20 0 -40 0 {lab=p1}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l_vtdi_20_m50 lab=vtdi}
C {lab_pin.sym} 20 50 0 1 {name=l_sa_20_50 lab=sa}
C {lab_pin.sym} -40 0 0 0 {name=l_p1_m40_0 lab=p1}
C {lab_pin.sym} 40 0 0 1 {name=l_vss_40_0 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 150 0 0 {name=MI1P
L=0.5
W=1.68
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 120 20 100 {lab=sa}
N 20 180 20 200 {lab=vtdi}
N -20 150 -40 150 {lab=p1b}
N 20 150 40 150 {lab=vdds}
C {lab_pin.sym} 20 100 0 1 {name=l_sa_20_100 lab=sa}
C {lab_pin.sym} 20 200 0 1 {name=l_vtdi_20_200 lab=vtdi}
C {lab_pin.sym} -40 150 0 0 {name=l_p1b_m40_150 lab=p1b}
C {lab_pin.sym} 40 150 0 1 {name=l_vdds_40_150 lab=vdds}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MI2
L=0.5
W=0.84
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 320 -30 320 -50 {lab=vrep}
N 320 30 320 50 {lab=sa}
N 280 0 260 0 {lab=p2}
N 320 0 340 0 {lab=vss}
C {lab_pin.sym} 320 -50 0 1 {name=l_vrep_320_m50 lab=vrep}
C {lab_pin.sym} 320 50 0 1 {name=l_sa_320_50 lab=sa}
C {lab_pin.sym} 260 0 0 0 {name=l_p2_260_0 lab=p2}
C {lab_pin.sym} 340 0 0 1 {name=l_vss_340_0 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 150 0 0 {name=MI2P
L=0.5
W=1.68
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 320 120 320 100 {lab=sa}
N 320 180 320 200 {lab=vrep}
N 280 150 260 150 {lab=p2b}
N 320 150 340 150 {lab=vdds}
C {lab_pin.sym} 320 100 0 1 {name=l_sa_320_100 lab=sa}
C {lab_pin.sym} 320 200 0 1 {name=l_vrep_320_200 lab=vrep}
C {lab_pin.sym} 260 150 0 0 {name=l_p2b_260_150 lab=p2b}
C {lab_pin.sym} 340 150 0 1 {name=l_vdds_340_150 lab=vdds}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MAZ3
L=0.5
W=0.84
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 620 -30 620 -50 {lab=sg}
N 620 30 620 50 {lab=out}
N 580 0 560 0 {lab=az3}
N 620 0 640 0 {lab=vss}
C {lab_pin.sym} 620 -50 0 1 {name=l_sg_620_m50 lab=sg}
C {lab_pin.sym} 620 50 0 1 {name=l_out_620_50 lab=out}
C {lab_pin.sym} 560 0 0 0 {name=l_az3_560_0 lab=az3}
C {lab_pin.sym} 640 0 0 1 {name=l_vss_640_0 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MAZ3D
L=0.5
W=0.42
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 920 -30 920 -50 {lab=sg}
N 920 30 920 50 {lab=sg}
N 880 0 860 0 {lab=az3b}
N 920 0 940 0 {lab=vss}
C {lab_pin.sym} 920 -50 0 1 {name=l_sg_920_m50 lab=sg}
C {lab_pin.sym} 920 50 0 1 {name=l_sg_920_50 lab=sg}
C {lab_pin.sym} 860 0 0 0 {name=l_az3b_860_0 lab=az3b}
C {lab_pin.sym} 940 0 0 1 {name=l_vss_940_0 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MFR
L=0.5
W=0.84
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1220 -30 1220 -50 {lab=sf}
N 1220 30 1220 50 {lab=vro}
N 1180 0 1160 0 {lab=p1}
N 1220 0 1240 0 {lab=vss}
C {lab_pin.sym} 1220 -50 0 1 {name=l_sf_1220_m50 lab=sf}
C {lab_pin.sym} 1220 50 0 1 {name=l_vro_1220_50 lab=vro}
C {lab_pin.sym} 1160 0 0 0 {name=l_p1_1160_0 lab=p1}
C {lab_pin.sym} 1240 0 0 1 {name=l_vss_1240_0 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MFO
L=0.5
W=3.36
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1520 -30 1520 -50 {lab=sf}
N 1520 30 1520 50 {lab=out}
N 1480 0 1460 0 {lab=p2}
N 1520 0 1540 0 {lab=vss}
C {lab_pin.sym} 1520 -50 0 1 {name=l_sf_1520_m50 lab=sf}
C {lab_pin.sym} 1520 50 0 1 {name=l_out_1520_50 lab=out}
C {lab_pin.sym} 1460 0 0 0 {name=l_p2_1460_0 lab=p2}
C {lab_pin.sym} 1540 0 0 1 {name=l_vss_1540_0 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 150 0 0 {name=MFOP
L=0.5
W=6.72
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1520 120 1520 100 {lab=out}
N 1520 180 1520 200 {lab=sf}
N 1480 150 1460 150 {lab=p2b}
N 1520 150 1540 150 {lab=vdds}
C {lab_pin.sym} 1520 100 0 1 {name=l_out_1520_100 lab=out}
C {lab_pin.sym} 1520 200 0 1 {name=l_sf_1520_200 lab=sf}
C {lab_pin.sym} 1460 150 0 0 {name=l_p2b_1460_150 lab=p2b}
C {lab_pin.sym} 1540 150 0 1 {name=l_vdds_1540_150 lab=vdds}
C {tcleval([xschem get current_dirname]/tdi_amp.sym)} 800 -360 0 0 {name=XA}
N 720 -360 700 -360 {lab=vdds}
C {lab_pin.sym} 700 -360 0 0 {name=l_vdds_700_m360 lab=vdds}
N 720 -340 700 -340 {lab=vss}
C {lab_pin.sym} 700 -340 0 0 {name=l_vss_700_m340 lab=vss}
N 720 -320 700 -320 {lab=vro}
C {lab_pin.sym} 700 -320 0 0 {name=l_vro_700_m320 lab=vro}
N 720 -300 700 -300 {lab=sg}
C {lab_pin.sym} 700 -300 0 0 {name=l_sg_700_m300 lab=sg}
N 880 -360 900 -360 {lab=out}
C {lab_pin.sym} 900 -360 0 1 {name=l_out_900_m360 lab=out}
N 720 -280 700 -280 {lab=iref}
C {lab_pin.sym} 700 -280 0 0 {name=l_iref_700_m280 lab=iref}

