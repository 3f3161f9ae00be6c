v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -1300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -1260 0 0 {name=p2 lab=vdda}
C {iopin.sym} -800 -1220 0 0 {name=p3 lab=vss}
C {ipin.sym} -800 -1180 0 0 {name=p4 lab=vref}
C {iopin.sym} -800 -1140 0 0 {name=p5 lab=iref}
C {ipin.sym} -800 -1100 0 0 {name=p6 lab=vbp}
C {ipin.sym} -800 -1060 0 0 {name=p7 lab=vbn}
C {iopin.sym} -800 -1020 0 0 {name=p8 lab=det1}
C {iopin.sym} -800 -980 0 0 {name=p9 lab=det2}
C {iopin.sym} -800 -940 0 0 {name=p10 lab=det3}
C {iopin.sym} -800 -900 0 0 {name=p11 lab=det4}
C {ipin.sym} -800 -860 0 0 {name=p12 lab=rst1}
C {ipin.sym} -800 -820 0 0 {name=p13 lab=rst2}
C {ipin.sym} -800 -780 0 0 {name=p14 lab=rst3}
C {ipin.sym} -800 -740 0 0 {name=p15 lab=rst4}
C {ipin.sym} -800 -700 0 0 {name=p16 lab=rstb1}
C {ipin.sym} -800 -660 0 0 {name=p17 lab=rstb2}
C {ipin.sym} -800 -620 0 0 {name=p18 lab=rstb3}
C {ipin.sym} -800 -580 0 0 {name=p19 lab=rstb4}
C {ipin.sym} -800 -540 0 0 {name=p20 lab=s1_1}
C {ipin.sym} -800 -500 0 0 {name=p21 lab=s1_2}
C {ipin.sym} -800 -460 0 0 {name=p22 lab=s1_3}
C {ipin.sym} -800 -420 0 0 {name=p23 lab=s1_4}
C {ipin.sym} -800 -380 0 0 {name=p24 lab=s1b_1}
C {ipin.sym} -800 -340 0 0 {name=p25 lab=s1b_2}
C {ipin.sym} -800 -300 0 0 {name=p26 lab=s1b_3}
C {ipin.sym} -800 -260 0 0 {name=p27 lab=s1b_4}
C {ipin.sym} -800 -220 0 0 {name=p28 lab=s2_1}
C {ipin.sym} -800 -180 0 0 {name=p29 lab=s2_2}
C {ipin.sym} -800 -140 0 0 {name=p30 lab=s2_3}
C {ipin.sym} -800 -100 0 0 {name=p31 lab=s2_4}
C {ipin.sym} -800 -60 0 0 {name=p32 lab=s2b_1}
C {ipin.sym} -800 -20 0 0 {name=p33 lab=s2b_2}
C {ipin.sym} -800 20 0 0 {name=p34 lab=s2b_3}
C {ipin.sym} -800 60 0 0 {name=p35 lab=s2b_4}
C {ipin.sym} -800 100 0 0 {name=p36 lab=az}
C {ipin.sym} -800 140 0 0 {name=p37 lab=azb}
C {ipin.sym} -800 180 0 0 {name=p38 lab=azp}
C {ipin.sym} -800 220 0 0 {name=p39 lab=g2}
C {ipin.sym} -800 260 0 0 {name=p40 lab=g2b}
C {opin.sym} -800 300 0 0 {name=p41 lab=out}

C {tcleval([xschem get current_dirname]/cmi_cell.sym)} 200 -1200 0 0 {name=X1}
N 120 -1200 100 -1200 {lab=vdd}
C {lab_pin.sym} 100 -1200 0 0 {name=l_vdd_100_m1200 lab=vdd}
N 120 -1180 100 -1180 {lab=vss}
C {lab_pin.sym} 100 -1180 0 0 {name=l_vss_100_m1180 lab=vss}
N 120 -1160 100 -1160 {lab=det1}
C {lab_pin.sym} 100 -1160 0 0 {name=l_det1_100_m1160 lab=det1}
N 280 -1200 300 -1200 {lab=out1}
C {lab_pin.sym} 300 -1200 0 1 {name=l_out1_300_m1200 lab=out1}
N 120 -1140 100 -1140 {lab=vbp}
C {lab_pin.sym} 100 -1140 0 0 {name=l_vbp_100_m1140 lab=vbp}
N 120 -1120 100 -1120 {lab=vbn}
C {lab_pin.sym} 100 -1120 0 0 {name=l_vbn_100_m1120 lab=vbn}
N 120 -1100 100 -1100 {lab=rst1}
C {lab_pin.sym} 100 -1100 0 0 {name=l_rst1_100_m1100 lab=rst1}
N 120 -1080 100 -1080 {lab=rstb1}
C {lab_pin.sym} 100 -1080 0 0 {name=l_rstb1_100_m1080 lab=rstb1}
N 120 -1060 100 -1060 {lab=cb1}
C {lab_pin.sym} 100 -1060 0 0 {name=l_cb1_100_m1060 lab=cb1}

C {sg13g2_pr/cap_cmim.sym} 600 -1050 0 0 {name=C2_1
model=cap_cmim
w=8.705e-6
l=8.705e-6
m=4
spiceprefix=X
}
N 600 -1080 600 -1100 {lab=out1}
N 600 -1020 600 -1000 {lab=cg1}
C {lab_pin.sym} 600 -1100 0 1 {name=l_out1_600_m1100 lab=out1}
C {lab_pin.sym} 600 -1000 0 1 {name=l_cg1_600_m1000 lab=cg1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -750 0 0 {name=MG_1
l=0.45u
w=2.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -780 20 -800 {lab=cg1}
N 20 -720 20 -700 {lab=cb1}
N -20 -750 -40 -750 {lab=g2}
N 20 -750 40 -750 {lab=vss}
C {lab_pin.sym} 20 -800 0 1 {name=l_cg1_20_m800 lab=cg1}
C {lab_pin.sym} 20 -700 0 1 {name=l_cb1_20_m700 lab=cb1}
C {lab_pin.sym} -40 -750 0 0 {name=l_g2_m40_m750 lab=g2}
C {lab_pin.sym} 40 -750 0 1 {name=l_vss_40_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -750 0 0 {name=MGB_1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 -780 920 -800 {lab=cg1}
N 920 -720 920 -700 {lab=out1}
N 880 -750 860 -750 {lab=g2b}
N 920 -750 940 -750 {lab=vss}
C {lab_pin.sym} 920 -800 0 1 {name=l_cg1_920_m800 lab=cg1}
C {lab_pin.sym} 920 -700 0 1 {name=l_out1_920_m700 lab=out1}
C {lab_pin.sym} 860 -750 0 0 {name=l_g2b_860_m750 lab=g2b}
C {lab_pin.sym} 940 -750 0 1 {name=l_vss_940_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -750 0 0 {name=MS1_1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -780 320 -800 {lab=cb1}
N 320 -720 320 -700 {lab=vss}
N 280 -750 260 -750 {lab=s1_1}
N 320 -750 340 -750 {lab=vss}
C {lab_pin.sym} 320 -800 0 1 {name=l_cb1_320_m800 lab=cb1}
C {lab_pin.sym} 320 -700 0 1 {name=l_vss_320_m700 lab=vss}
C {lab_pin.sym} 260 -750 0 0 {name=l_s1_1_260_m750 lab=s1_1}
C {lab_pin.sym} 340 -750 0 1 {name=l_vss_340_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -750 0 0 {name=MD1_1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 -780 620 -800 {lab=cb1}
N 620 -720 620 -700 {lab=cb1}
N 580 -750 560 -750 {lab=s1b_1}
N 620 -750 640 -750 {lab=vss}
C {lab_pin.sym} 620 -800 0 1 {name=l_cb1_620_m800 lab=cb1}
C {lab_pin.sym} 620 -700 0 1 {name=l_cb1_620_m700 lab=cb1}
C {lab_pin.sym} 560 -750 0 0 {name=l_s1b_1_560_m750 lab=s1b_1}
C {lab_pin.sym} 640 -750 0 1 {name=l_vss_640_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=MS2A_1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -530 20 -550 {lab=cb1}
N 20 -470 20 -450 {lab=isl}
N -20 -500 -40 -500 {lab=s2_1}
N 20 -500 40 -500 {lab=vss}
C {lab_pin.sym} 20 -550 0 1 {name=l_cb1_20_m550 lab=cb1}
C {lab_pin.sym} 20 -450 0 1 {name=l_isl_20_m450 lab=isl}
C {lab_pin.sym} -40 -500 0 0 {name=l_s2_1_m40_m500 lab=s2_1}
C {lab_pin.sym} 40 -500 0 1 {name=l_vss_40_m500 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -500 0 0 {name=MD2A_1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -530 320 -550 {lab=isl}
N 320 -470 320 -450 {lab=isl}
N 280 -500 260 -500 {lab=s2b_1}
N 320 -500 340 -500 {lab=vss}
C {lab_pin.sym} 320 -550 0 1 {name=l_isl_320_m550 lab=isl}
C {lab_pin.sym} 320 -450 0 1 {name=l_isl_320_m450 lab=isl}
C {lab_pin.sym} 260 -500 0 0 {name=l_s2b_1_260_m500 lab=s2b_1}
C {lab_pin.sym} 340 -500 0 1 {name=l_vss_340_m500 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -500 0 0 {name=MS2B_1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 -530 620 -550 {lab=out1}
N 620 -470 620 -450 {lab=vref}
N 580 -500 560 -500 {lab=s2_1}
N 620 -500 640 -500 {lab=vss}
C {lab_pin.sym} 620 -550 0 1 {name=l_out1_620_m550 lab=out1}
C {lab_pin.sym} 620 -450 0 1 {name=l_vref_620_m450 lab=vref}
C {lab_pin.sym} 560 -500 0 0 {name=l_s2_1_560_m500 lab=s2_1}
C {lab_pin.sym} 640 -500 0 1 {name=l_vss_640_m500 lab=vss}
C {tcleval([xschem get current_dirname]/cmi_cell.sym)} 1300 -1200 0 0 {name=X2}
N 1220 -1200 1200 -1200 {lab=vdd}
C {lab_pin.sym} 1200 -1200 0 0 {name=l_vdd_1200_m1200 lab=vdd}
N 1220 -1180 1200 -1180 {lab=vss}
C {lab_pin.sym} 1200 -1180 0 0 {name=l_vss_1200_m1180 lab=vss}
N 1220 -1160 1200 -1160 {lab=det2}
C {lab_pin.sym} 1200 -1160 0 0 {name=l_det2_1200_m1160 lab=det2}
N 1380 -1200 1400 -1200 {lab=out2}
C {lab_pin.sym} 1400 -1200 0 1 {name=l_out2_1400_m1200 lab=out2}
N 1220 -1140 1200 -1140 {lab=vbp}
C {lab_pin.sym} 1200 -1140 0 0 {name=l_vbp_1200_m1140 lab=vbp}
N 1220 -1120 1200 -1120 {lab=vbn}
C {lab_pin.sym} 1200 -1120 0 0 {name=l_vbn_1200_m1120 lab=vbn}
N 1220 -1100 1200 -1100 {lab=rst2}
C {lab_pin.sym} 1200 -1100 0 0 {name=l_rst2_1200_m1100 lab=rst2}
N 1220 -1080 1200 -1080 {lab=rstb2}
C {lab_pin.sym} 1200 -1080 0 0 {name=l_rstb2_1200_m1080 lab=rstb2}
N 1220 -1060 1200 -1060 {lab=cb2}
C {lab_pin.sym} 1200 -1060 0 0 {name=l_cb2_1200_m1060 lab=cb2}

C {sg13g2_pr/cap_cmim.sym} 1700 -1050 0 0 {name=C2_2
model=cap_cmim
w=8.705e-6
l=8.705e-6
m=4
spiceprefix=X
}
N 1700 -1080 1700 -1100 {lab=out2}
N 1700 -1020 1700 -1000 {lab=cg2}
C {lab_pin.sym} 1700 -1100 0 1 {name=l_out2_1700_m1100 lab=out2}
C {lab_pin.sym} 1700 -1000 0 1 {name=l_cg2_1700_m1000 lab=cg2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -750 0 0 {name=MG_2
l=0.45u
w=2.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1120 -780 1120 -800 {lab=cg2}
N 1120 -720 1120 -700 {lab=cb2}
N 1080 -750 1060 -750 {lab=g2}
N 1120 -750 1140 -750 {lab=vss}
C {lab_pin.sym} 1120 -800 0 1 {name=l_cg2_1120_m800 lab=cg2}
C {lab_pin.sym} 1120 -700 0 1 {name=l_cb2_1120_m700 lab=cb2}
C {lab_pin.sym} 1060 -750 0 0 {name=l_g2_1060_m750 lab=g2}
C {lab_pin.sym} 1140 -750 0 1 {name=l_vss_1140_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -750 0 0 {name=MGB_2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2020 -780 2020 -800 {lab=cg2}
N 2020 -720 2020 -700 {lab=out2}
N 1980 -750 1960 -750 {lab=g2b}
N 2020 -750 2040 -750 {lab=vss}
C {lab_pin.sym} 2020 -800 0 1 {name=l_cg2_2020_m800 lab=cg2}
C {lab_pin.sym} 2020 -700 0 1 {name=l_out2_2020_m700 lab=out2}
C {lab_pin.sym} 1960 -750 0 0 {name=l_g2b_1960_m750 lab=g2b}
C {lab_pin.sym} 2040 -750 0 1 {name=l_vss_2040_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -750 0 0 {name=MS1_2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 -780 1420 -800 {lab=cb2}
N 1420 -720 1420 -700 {lab=vss}
N 1380 -750 1360 -750 {lab=s1_2}
N 1420 -750 1440 -750 {lab=vss}
C {lab_pin.sym} 1420 -800 0 1 {name=l_cb2_1420_m800 lab=cb2}
C {lab_pin.sym} 1420 -700 0 1 {name=l_vss_1420_m700 lab=vss}
C {lab_pin.sym} 1360 -750 0 0 {name=l_s1_2_1360_m750 lab=s1_2}
C {lab_pin.sym} 1440 -750 0 1 {name=l_vss_1440_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -750 0 0 {name=MD1_2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1720 -780 1720 -800 {lab=cb2}
N 1720 -720 1720 -700 {lab=cb2}
N 1680 -750 1660 -750 {lab=s1b_2}
N 1720 -750 1740 -750 {lab=vss}
C {lab_pin.sym} 1720 -800 0 1 {name=l_cb2_1720_m800 lab=cb2}
C {lab_pin.sym} 1720 -700 0 1 {name=l_cb2_1720_m700 lab=cb2}
C {lab_pin.sym} 1660 -750 0 0 {name=l_s1b_2_1660_m750 lab=s1b_2}
C {lab_pin.sym} 1740 -750 0 1 {name=l_vss_1740_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -500 0 0 {name=MS2A_2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1120 -530 1120 -550 {lab=cb2}
N 1120 -470 1120 -450 {lab=isl}
N 1080 -500 1060 -500 {lab=s2_2}
N 1120 -500 1140 -500 {lab=vss}
C {lab_pin.sym} 1120 -550 0 1 {name=l_cb2_1120_m550 lab=cb2}
C {lab_pin.sym} 1120 -450 0 1 {name=l_isl_1120_m450 lab=isl}
C {lab_pin.sym} 1060 -500 0 0 {name=l_s2_2_1060_m500 lab=s2_2}
C {lab_pin.sym} 1140 -500 0 1 {name=l_vss_1140_m500 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -500 0 0 {name=MD2A_2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 -530 1420 -550 {lab=isl}
N 1420 -470 1420 -450 {lab=isl}
N 1380 -500 1360 -500 {lab=s2b_2}
N 1420 -500 1440 -500 {lab=vss}
C {lab_pin.sym} 1420 -550 0 1 {name=l_isl_1420_m550 lab=isl}
C {lab_pin.sym} 1420 -450 0 1 {name=l_isl_1420_m450 lab=isl}
C {lab_pin.sym} 1360 -500 0 0 {name=l_s2b_2_1360_m500 lab=s2b_2}
C {lab_pin.sym} 1440 -500 0 1 {name=l_vss_1440_m500 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -500 0 0 {name=MS2B_2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1720 -530 1720 -550 {lab=out2}
N 1720 -470 1720 -450 {lab=vref}
N 1680 -500 1660 -500 {lab=s2_2}
N 1720 -500 1740 -500 {lab=vss}
C {lab_pin.sym} 1720 -550 0 1 {name=l_out2_1720_m550 lab=out2}
C {lab_pin.sym} 1720 -450 0 1 {name=l_vref_1720_m450 lab=vref}
C {lab_pin.sym} 1660 -500 0 0 {name=l_s2_2_1660_m500 lab=s2_2}
C {lab_pin.sym} 1740 -500 0 1 {name=l_vss_1740_m500 lab=vss}
C {tcleval([xschem get current_dirname]/cmi_cell.sym)} 2400 -1200 0 0 {name=X3}
N 2320 -1200 2300 -1200 {lab=vdd}
C {lab_pin.sym} 2300 -1200 0 0 {name=l_vdd_2300_m1200 lab=vdd}
N 2320 -1180 2300 -1180 {lab=vss}
C {lab_pin.sym} 2300 -1180 0 0 {name=l_vss_2300_m1180 lab=vss}
N 2320 -1160 2300 -1160 {lab=det3}
C {lab_pin.sym} 2300 -1160 0 0 {name=l_det3_2300_m1160 lab=det3}
N 2480 -1200 2500 -1200 {lab=out3}
C {lab_pin.sym} 2500 -1200 0 1 {name=l_out3_2500_m1200 lab=out3}
N 2320 -1140 2300 -1140 {lab=vbp}
C {lab_pin.sym} 2300 -1140 0 0 {name=l_vbp_2300_m1140 lab=vbp}
N 2320 -1120 2300 -1120 {lab=vbn}
C {lab_pin.sym} 2300 -1120 0 0 {name=l_vbn_2300_m1120 lab=vbn}
N 2320 -1100 2300 -1100 {lab=rst3}
C {lab_pin.sym} 2300 -1100 0 0 {name=l_rst3_2300_m1100 lab=rst3}
N 2320 -1080 2300 -1080 {lab=rstb3}
C {lab_pin.sym} 2300 -1080 0 0 {name=l_rstb3_2300_m1080 lab=rstb3}
N 2320 -1060 2300 -1060 {lab=cb3}
C {lab_pin.sym} 2300 -1060 0 0 {name=l_cb3_2300_m1060 lab=cb3}

C {sg13g2_pr/cap_cmim.sym} 2800 -1050 0 0 {name=C2_3
model=cap_cmim
w=8.705e-6
l=8.705e-6
m=4
spiceprefix=X
}
N 2800 -1080 2800 -1100 {lab=out3}
N 2800 -1020 2800 -1000 {lab=cg3}
C {lab_pin.sym} 2800 -1100 0 1 {name=l_out3_2800_m1100 lab=out3}
C {lab_pin.sym} 2800 -1000 0 1 {name=l_cg3_2800_m1000 lab=cg3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -750 0 0 {name=MG_3
l=0.45u
w=2.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2220 -780 2220 -800 {lab=cg3}
N 2220 -720 2220 -700 {lab=cb3}
N 2180 -750 2160 -750 {lab=g2}
N 2220 -750 2240 -750 {lab=vss}
C {lab_pin.sym} 2220 -800 0 1 {name=l_cg3_2220_m800 lab=cg3}
C {lab_pin.sym} 2220 -700 0 1 {name=l_cb3_2220_m700 lab=cb3}
C {lab_pin.sym} 2160 -750 0 0 {name=l_g2_2160_m750 lab=g2}
C {lab_pin.sym} 2240 -750 0 1 {name=l_vss_2240_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -750 0 0 {name=MGB_3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3120 -780 3120 -800 {lab=cg3}
N 3120 -720 3120 -700 {lab=out3}
N 3080 -750 3060 -750 {lab=g2b}
N 3120 -750 3140 -750 {lab=vss}
C {lab_pin.sym} 3120 -800 0 1 {name=l_cg3_3120_m800 lab=cg3}
C {lab_pin.sym} 3120 -700 0 1 {name=l_out3_3120_m700 lab=out3}
C {lab_pin.sym} 3060 -750 0 0 {name=l_g2b_3060_m750 lab=g2b}
C {lab_pin.sym} 3140 -750 0 1 {name=l_vss_3140_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -750 0 0 {name=MS1_3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2520 -780 2520 -800 {lab=cb3}
N 2520 -720 2520 -700 {lab=vss}
N 2480 -750 2460 -750 {lab=s1_3}
N 2520 -750 2540 -750 {lab=vss}
C {lab_pin.sym} 2520 -800 0 1 {name=l_cb3_2520_m800 lab=cb3}
C {lab_pin.sym} 2520 -700 0 1 {name=l_vss_2520_m700 lab=vss}
C {lab_pin.sym} 2460 -750 0 0 {name=l_s1_3_2460_m750 lab=s1_3}
C {lab_pin.sym} 2540 -750 0 1 {name=l_vss_2540_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -750 0 0 {name=MD1_3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2820 -780 2820 -800 {lab=cb3}
N 2820 -720 2820 -700 {lab=cb3}
N 2780 -750 2760 -750 {lab=s1b_3}
N 2820 -750 2840 -750 {lab=vss}
C {lab_pin.sym} 2820 -800 0 1 {name=l_cb3_2820_m800 lab=cb3}
C {lab_pin.sym} 2820 -700 0 1 {name=l_cb3_2820_m700 lab=cb3}
C {lab_pin.sym} 2760 -750 0 0 {name=l_s1b_3_2760_m750 lab=s1b_3}
C {lab_pin.sym} 2840 -750 0 1 {name=l_vss_2840_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -500 0 0 {name=MS2A_3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2220 -530 2220 -550 {lab=cb3}
N 2220 -470 2220 -450 {lab=isl}
N 2180 -500 2160 -500 {lab=s2_3}
N 2220 -500 2240 -500 {lab=vss}
C {lab_pin.sym} 2220 -550 0 1 {name=l_cb3_2220_m550 lab=cb3}
C {lab_pin.sym} 2220 -450 0 1 {name=l_isl_2220_m450 lab=isl}
C {lab_pin.sym} 2160 -500 0 0 {name=l_s2_3_2160_m500 lab=s2_3}
C {lab_pin.sym} 2240 -500 0 1 {name=l_vss_2240_m500 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -500 0 0 {name=MD2A_3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2520 -530 2520 -550 {lab=isl}
N 2520 -470 2520 -450 {lab=isl}
N 2480 -500 2460 -500 {lab=s2b_3}
N 2520 -500 2540 -500 {lab=vss}
C {lab_pin.sym} 2520 -550 0 1 {name=l_isl_2520_m550 lab=isl}
C {lab_pin.sym} 2520 -450 0 1 {name=l_isl_2520_m450 lab=isl}
C {lab_pin.sym} 2460 -500 0 0 {name=l_s2b_3_2460_m500 lab=s2b_3}
C {lab_pin.sym} 2540 -500 0 1 {name=l_vss_2540_m500 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -500 0 0 {name=MS2B_3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2820 -530 2820 -550 {lab=out3}
N 2820 -470 2820 -450 {lab=vref}
N 2780 -500 2760 -500 {lab=s2_3}
N 2820 -500 2840 -500 {lab=vss}
C {lab_pin.sym} 2820 -550 0 1 {name=l_out3_2820_m550 lab=out3}
C {lab_pin.sym} 2820 -450 0 1 {name=l_vref_2820_m450 lab=vref}
C {lab_pin.sym} 2760 -500 0 0 {name=l_s2_3_2760_m500 lab=s2_3}
C {lab_pin.sym} 2840 -500 0 1 {name=l_vss_2840_m500 lab=vss}
C {tcleval([xschem get current_dirname]/cmi_cell.sym)} 3500 -1200 0 0 {name=X4}
N 3420 -1200 3400 -1200 {lab=vdd}
C {lab_pin.sym} 3400 -1200 0 0 {name=l_vdd_3400_m1200 lab=vdd}
N 3420 -1180 3400 -1180 {lab=vss}
C {lab_pin.sym} 3400 -1180 0 0 {name=l_vss_3400_m1180 lab=vss}
N 3420 -1160 3400 -1160 {lab=det4}
C {lab_pin.sym} 3400 -1160 0 0 {name=l_det4_3400_m1160 lab=det4}
N 3580 -1200 3600 -1200 {lab=out4}
C {lab_pin.sym} 3600 -1200 0 1 {name=l_out4_3600_m1200 lab=out4}
N 3420 -1140 3400 -1140 {lab=vbp}
C {lab_pin.sym} 3400 -1140 0 0 {name=l_vbp_3400_m1140 lab=vbp}
N 3420 -1120 3400 -1120 {lab=vbn}
C {lab_pin.sym} 3400 -1120 0 0 {name=l_vbn_3400_m1120 lab=vbn}
N 3420 -1100 3400 -1100 {lab=rst4}
C {lab_pin.sym} 3400 -1100 0 0 {name=l_rst4_3400_m1100 lab=rst4}
N 3420 -1080 3400 -1080 {lab=rstb4}
C {lab_pin.sym} 3400 -1080 0 0 {name=l_rstb4_3400_m1080 lab=rstb4}
N 3420 -1060 3400 -1060 {lab=cb4}
C {lab_pin.sym} 3400 -1060 0 0 {name=l_cb4_3400_m1060 lab=cb4}

C {sg13g2_pr/cap_cmim.sym} 3900 -1050 0 0 {name=C2_4
model=cap_cmim
w=8.705e-6
l=8.705e-6
m=4
spiceprefix=X
}
N 3900 -1080 3900 -1100 {lab=out4}
N 3900 -1020 3900 -1000 {lab=cg4}
C {lab_pin.sym} 3900 -1100 0 1 {name=l_out4_3900_m1100 lab=out4}
C {lab_pin.sym} 3900 -1000 0 1 {name=l_cg4_3900_m1000 lab=cg4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -750 0 0 {name=MG_4
l=0.45u
w=2.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3320 -780 3320 -800 {lab=cg4}
N 3320 -720 3320 -700 {lab=cb4}
N 3280 -750 3260 -750 {lab=g2}
N 3320 -750 3340 -750 {lab=vss}
C {lab_pin.sym} 3320 -800 0 1 {name=l_cg4_3320_m800 lab=cg4}
C {lab_pin.sym} 3320 -700 0 1 {name=l_cb4_3320_m700 lab=cb4}
C {lab_pin.sym} 3260 -750 0 0 {name=l_g2_3260_m750 lab=g2}
C {lab_pin.sym} 3340 -750 0 1 {name=l_vss_3340_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -750 0 0 {name=MGB_4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4220 -780 4220 -800 {lab=cg4}
N 4220 -720 4220 -700 {lab=out4}
N 4180 -750 4160 -750 {lab=g2b}
N 4220 -750 4240 -750 {lab=vss}
C {lab_pin.sym} 4220 -800 0 1 {name=l_cg4_4220_m800 lab=cg4}
C {lab_pin.sym} 4220 -700 0 1 {name=l_out4_4220_m700 lab=out4}
C {lab_pin.sym} 4160 -750 0 0 {name=l_g2b_4160_m750 lab=g2b}
C {lab_pin.sym} 4240 -750 0 1 {name=l_vss_4240_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -750 0 0 {name=MS1_4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3620 -780 3620 -800 {lab=cb4}
N 3620 -720 3620 -700 {lab=vss}
N 3580 -750 3560 -750 {lab=s1_4}
N 3620 -750 3640 -750 {lab=vss}
C {lab_pin.sym} 3620 -800 0 1 {name=l_cb4_3620_m800 lab=cb4}
C {lab_pin.sym} 3620 -700 0 1 {name=l_vss_3620_m700 lab=vss}
C {lab_pin.sym} 3560 -750 0 0 {name=l_s1_4_3560_m750 lab=s1_4}
C {lab_pin.sym} 3640 -750 0 1 {name=l_vss_3640_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -750 0 0 {name=MD1_4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3920 -780 3920 -800 {lab=cb4}
N 3920 -720 3920 -700 {lab=cb4}
N 3880 -750 3860 -750 {lab=s1b_4}
N 3920 -750 3940 -750 {lab=vss}
C {lab_pin.sym} 3920 -800 0 1 {name=l_cb4_3920_m800 lab=cb4}
C {lab_pin.sym} 3920 -700 0 1 {name=l_cb4_3920_m700 lab=cb4}
C {lab_pin.sym} 3860 -750 0 0 {name=l_s1b_4_3860_m750 lab=s1b_4}
C {lab_pin.sym} 3940 -750 0 1 {name=l_vss_3940_m750 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -500 0 0 {name=MS2A_4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3320 -530 3320 -550 {lab=cb4}
N 3320 -470 3320 -450 {lab=isl}
N 3280 -500 3260 -500 {lab=s2_4}
N 3320 -500 3340 -500 {lab=vss}
C {lab_pin.sym} 3320 -550 0 1 {name=l_cb4_3320_m550 lab=cb4}
C {lab_pin.sym} 3320 -450 0 1 {name=l_isl_3320_m450 lab=isl}
C {lab_pin.sym} 3260 -500 0 0 {name=l_s2_4_3260_m500 lab=s2_4}
C {lab_pin.sym} 3340 -500 0 1 {name=l_vss_3340_m500 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -500 0 0 {name=MD2A_4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3620 -530 3620 -550 {lab=isl}
N 3620 -470 3620 -450 {lab=isl}
N 3580 -500 3560 -500 {lab=s2b_4}
N 3620 -500 3640 -500 {lab=vss}
C {lab_pin.sym} 3620 -550 0 1 {name=l_isl_3620_m550 lab=isl}
C {lab_pin.sym} 3620 -450 0 1 {name=l_isl_3620_m450 lab=isl}
C {lab_pin.sym} 3560 -500 0 0 {name=l_s2b_4_3560_m500 lab=s2b_4}
C {lab_pin.sym} 3640 -500 0 1 {name=l_vss_3640_m500 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -500 0 0 {name=MS2B_4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3920 -530 3920 -550 {lab=out4}
N 3920 -470 3920 -450 {lab=vref}
N 3880 -500 3860 -500 {lab=s2_4}
N 3920 -500 3940 -500 {lab=vss}
C {lab_pin.sym} 3920 -550 0 1 {name=l_out4_3920_m550 lab=out4}
C {lab_pin.sym} 3920 -450 0 1 {name=l_vref_3920_m450 lab=vref}
C {lab_pin.sym} 3860 -500 0 0 {name=l_s2_4_3860_m500 lab=s2_4}
C {lab_pin.sym} 3940 -500 0 1 {name=l_vss_3940_m500 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CT
model=cap_cmim
w=8.37e-6
l=8.37e-6
m=10
spiceprefix=X
}
N 0 -230 0 -250 {lab=isl}
N 0 -170 0 -150 {lab=ct}
C {lab_pin.sym} 0 -250 0 1 {name=l_isl_0_m250 lab=isl}
C {lab_pin.sym} 0 -150 0 1 {name=l_ct_0_m150 lab=ct}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CT2
model=cap_cmim
w=8.37e-6
l=8.37e-6
m=10
spiceprefix=X
}
N 200 -230 200 -250 {lab=isl}
N 200 -170 200 -150 {lab=ct2}
C {lab_pin.sym} 200 -250 0 1 {name=l_isl_200_m250 lab=isl}
C {lab_pin.sym} 200 -150 0 1 {name=l_ct2_200_m150 lab=ct2}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=MGT
l=0.45u
w=2.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 -230 520 -250 {lab=ct2}
N 520 -170 520 -150 {lab=ct}
N 480 -200 460 -200 {lab=g2}
N 520 -200 540 -200 {lab=vss}
C {lab_pin.sym} 520 -250 0 1 {name=l_ct2_520_m250 lab=ct2}
C {lab_pin.sym} 520 -150 0 1 {name=l_ct_520_m150 lab=ct}
C {lab_pin.sym} 460 -200 0 0 {name=l_g2_460_m200 lab=g2}
C {lab_pin.sym} 540 -200 0 1 {name=l_vss_540_m200 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -50 0 0 {name=MGTP
l=0.45u
w=4.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 520 -80 520 -100 {lab=ct}
N 520 -20 520 0 {lab=ct2}
N 480 -50 460 -50 {lab=g2b}
N 520 -50 540 -50 {lab=vdda}
C {lab_pin.sym} 520 -100 0 1 {name=l_ct_520_m100 lab=ct}
C {lab_pin.sym} 520 0 0 1 {name=l_ct2_520_0 lab=ct2}
C {lab_pin.sym} 460 -50 0 0 {name=l_g2b_460_m50 lab=g2b}
C {lab_pin.sym} 540 -50 0 1 {name=l_vdda_540_m50 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MGTB
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 -230 820 -250 {lab=ct2}
N 820 -170 820 -150 {lab=isl}
N 780 -200 760 -200 {lab=g2b}
N 820 -200 840 -200 {lab=vss}
C {lab_pin.sym} 820 -250 0 1 {name=l_ct2_820_m250 lab=ct2}
C {lab_pin.sym} 820 -150 0 1 {name=l_isl_820_m150 lab=isl}
C {lab_pin.sym} 760 -200 0 0 {name=l_g2b_760_m200 lab=g2b}
C {lab_pin.sym} 840 -200 0 1 {name=l_vss_840_m200 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=COS
model=cap_cmim
w=8.37e-6
l=8.37e-6
m=10
spiceprefix=X
}
N 1100 -230 1100 -250 {lab=isl}
N 1100 -170 1100 -150 {lab=ina}
C {lab_pin.sym} 1100 -250 0 1 {name=l_isl_1100_m250 lab=isl}
C {lab_pin.sym} 1100 -150 0 1 {name=l_ina_1100_m150 lab=ina}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=MAZ
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 -230 1420 -250 {lab=ina}
N 1420 -170 1420 -150 {lab=out}
N 1380 -200 1360 -200 {lab=az}
N 1420 -200 1440 -200 {lab=vss}
C {lab_pin.sym} 1420 -250 0 1 {name=l_ina_1420_m250 lab=ina}
C {lab_pin.sym} 1420 -150 0 1 {name=l_out_1420_m150 lab=out}
C {lab_pin.sym} 1360 -200 0 0 {name=l_az_1360_m200 lab=az}
C {lab_pin.sym} 1440 -200 0 1 {name=l_vss_1440_m200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -200 0 0 {name=MAZD
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1720 -230 1720 -250 {lab=ina}
N 1720 -170 1720 -150 {lab=ina}
N 1680 -200 1660 -200 {lab=azb}
N 1720 -200 1740 -200 {lab=vss}
C {lab_pin.sym} 1720 -250 0 1 {name=l_ina_1720_m250 lab=ina}
C {lab_pin.sym} 1720 -150 0 1 {name=l_ina_1720_m150 lab=ina}
C {lab_pin.sym} 1660 -200 0 0 {name=l_azb_1660_m200 lab=azb}
C {lab_pin.sym} 1740 -200 0 1 {name=l_vss_1740_m200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MIS
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2020 -230 2020 -250 {lab=isl}
N 2020 -170 2020 -150 {lab=vref}
N 1980 -200 1960 -200 {lab=az}
N 2020 -200 2040 -200 {lab=vss}
C {lab_pin.sym} 2020 -250 0 1 {name=l_isl_2020_m250 lab=isl}
C {lab_pin.sym} 2020 -150 0 1 {name=l_vref_2020_m150 lab=vref}
C {lab_pin.sym} 1960 -200 0 0 {name=l_az_1960_m200 lab=az}
C {lab_pin.sym} 2040 -200 0 1 {name=l_vss_2040_m200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -200 0 0 {name=MISD
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2320 -230 2320 -250 {lab=isl}
N 2320 -170 2320 -150 {lab=isl}
N 2280 -200 2260 -200 {lab=azb}
N 2320 -200 2340 -200 {lab=vss}
C {lab_pin.sym} 2320 -250 0 1 {name=l_isl_2320_m250 lab=isl}
C {lab_pin.sym} 2320 -150 0 1 {name=l_isl_2320_m150 lab=isl}
C {lab_pin.sym} 2260 -200 0 0 {name=l_azb_2260_m200 lab=azb}
C {lab_pin.sym} 2340 -200 0 1 {name=l_vss_2340_m200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -200 0 0 {name=MCR
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2620 -230 2620 -250 {lab=ct}
N 2620 -170 2620 -150 {lab=vref}
N 2580 -200 2560 -200 {lab=az}
N 2620 -200 2640 -200 {lab=vss}
C {lab_pin.sym} 2620 -250 0 1 {name=l_ct_2620_m250 lab=ct}
C {lab_pin.sym} 2620 -150 0 1 {name=l_vref_2620_m150 lab=vref}
C {lab_pin.sym} 2560 -200 0 0 {name=l_az_2560_m200 lab=az}
C {lab_pin.sym} 2640 -200 0 1 {name=l_vss_2640_m200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -200 0 0 {name=MCO
l=0.45u
w=2.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2920 -230 2920 -250 {lab=ct}
N 2920 -170 2920 -150 {lab=out}
N 2880 -200 2860 -200 {lab=azb}
N 2920 -200 2940 -200 {lab=vss}
C {lab_pin.sym} 2920 -250 0 1 {name=l_ct_2920_m250 lab=ct}
C {lab_pin.sym} 2920 -150 0 1 {name=l_out_2920_m150 lab=out}
C {lab_pin.sym} 2860 -200 0 0 {name=l_azb_2860_m200 lab=azb}
C {lab_pin.sym} 2940 -200 0 1 {name=l_vss_2940_m200 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -50 0 0 {name=MCOP
l=0.45u
w=4.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2920 -80 2920 -100 {lab=out}
N 2920 -20 2920 0 {lab=ct}
N 2880 -50 2860 -50 {lab=azp}
N 2920 -50 2940 -50 {lab=vdda}
C {lab_pin.sym} 2920 -100 0 1 {name=l_out_2920_m100 lab=out}
C {lab_pin.sym} 2920 0 0 1 {name=l_ct_2920_0 lab=ct}
C {lab_pin.sym} 2860 -50 0 0 {name=l_azp_2860_m50 lab=azp}
C {lab_pin.sym} 2940 -50 0 1 {name=l_vdda_2940_m50 lab=vdda}
C {tcleval([xschem get current_dirname]/tdi_amp.sym)} 3500 -260 0 0 {name=XA}
N 3420 -260 3400 -260 {lab=vdda}
C {lab_pin.sym} 3400 -260 0 0 {name=l_vdda_3400_m260 lab=vdda}
N 3420 -240 3400 -240 {lab=vss}
C {lab_pin.sym} 3400 -240 0 0 {name=l_vss_3400_m240 lab=vss}
N 3420 -220 3400 -220 {lab=vref}
C {lab_pin.sym} 3400 -220 0 0 {name=l_vref_3400_m220 lab=vref}
N 3420 -200 3400 -200 {lab=ina}
C {lab_pin.sym} 3400 -200 0 0 {name=l_ina_3400_m200 lab=ina}
N 3580 -260 3600 -260 {lab=out}
C {lab_pin.sym} 3600 -260 0 1 {name=l_out_3600_m260 lab=out}
N 3420 -180 3400 -180 {lab=iref}
C {lab_pin.sym} 3400 -180 0 0 {name=l_iref_3400_m180 lab=iref}

