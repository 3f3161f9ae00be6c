v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -760 0 0 {name=p2 lab=vdda}
C {iopin.sym} -700 -720 0 0 {name=p3 lab=vdds}
C {iopin.sym} -700 -680 0 0 {name=p4 lab=vddb}
C {iopin.sym} -700 -640 0 0 {name=p5 lab=vss}
C {ipin.sym} -700 -600 0 0 {name=p6 lab=vref}
C {ipin.sym} -700 -560 0 0 {name=p7 lab=vro}
C {iopin.sym} -700 -520 0 0 {name=p8 lab=iref}
C {iopin.sym} -700 -480 0 0 {name=p9 lab=det1}
C {iopin.sym} -700 -440 0 0 {name=p10 lab=det2}
C {iopin.sym} -700 -400 0 0 {name=p11 lab=det3}
C {iopin.sym} -700 -360 0 0 {name=p12 lab=det4}
C {ipin.sym} -700 -320 0 0 {name=p13 lab=rst1}
C {ipin.sym} -700 -280 0 0 {name=p14 lab=rst2}
C {ipin.sym} -700 -240 0 0 {name=p15 lab=rst3}
C {ipin.sym} -700 -200 0 0 {name=p16 lab=rst4}
C {ipin.sym} -700 -160 0 0 {name=p17 lab=rstb1}
C {ipin.sym} -700 -120 0 0 {name=p18 lab=rstb2}
C {ipin.sym} -700 -80 0 0 {name=p19 lab=rstb3}
C {ipin.sym} -700 -40 0 0 {name=p20 lab=rstb4}
C {ipin.sym} -700 0 0 0 {name=p21 lab=s1_1}
C {ipin.sym} -700 40 0 0 {name=p22 lab=s1_2}
C {ipin.sym} -700 80 0 0 {name=p23 lab=s1_3}
C {ipin.sym} -700 120 0 0 {name=p24 lab=s1_4}
C {ipin.sym} -700 160 0 0 {name=p25 lab=s1b_1}
C {ipin.sym} -700 200 0 0 {name=p26 lab=s1b_2}
C {ipin.sym} -700 240 0 0 {name=p27 lab=s1b_3}
C {ipin.sym} -700 280 0 0 {name=p28 lab=s1b_4}
C {ipin.sym} -700 320 0 0 {name=p29 lab=s2_1}
C {ipin.sym} -700 360 0 0 {name=p30 lab=s2_2}
C {ipin.sym} -700 400 0 0 {name=p31 lab=s2_3}
C {ipin.sym} -700 440 0 0 {name=p32 lab=s2_4}
C {ipin.sym} -700 480 0 0 {name=p33 lab=s2b_1}
C {ipin.sym} -700 520 0 0 {name=p34 lab=s2b_2}
C {ipin.sym} -700 560 0 0 {name=p35 lab=s2b_3}
C {ipin.sym} -700 600 0 0 {name=p36 lab=s2b_4}
C {ipin.sym} -700 640 0 0 {name=p37 lab=az}
C {ipin.sym} -700 680 0 0 {name=p38 lab=azb}
C {ipin.sym} -700 720 0 0 {name=p39 lab=azp}
C {ipin.sym} -700 760 0 0 {name=p40 lab=az3}
C {ipin.sym} -700 800 0 0 {name=p41 lab=az3b}
C {ipin.sym} -700 840 0 0 {name=p42 lab=p1}
C {ipin.sym} -700 880 0 0 {name=p43 lab=p1b}
C {ipin.sym} -700 920 0 0 {name=p44 lab=p2}
C {ipin.sym} -700 960 0 0 {name=p45 lab=p2b}
C {ipin.sym} -700 1000 0 0 {name=p46 lab=g2}
C {ipin.sym} -700 1040 0 0 {name=p47 lab=g2b}
C {opin.sym} -700 1080 0 0 {name=p48 lab=out}

C {tcleval([xschem get current_dirname]/tdi_az.sym)} 0 -800 0 0 {name=XS}
N -80 -800 -100 -800 {lab=vdd}
C {lab_pin.sym} -100 -800 0 0 {name=l_vdd_m100_m800 lab=vdd}
N -80 -780 -100 -780 {lab=vdda}
C {lab_pin.sym} -100 -780 0 0 {name=l_vdda_m100_m780 lab=vdda}
N -80 -760 -100 -760 {lab=vss}
C {lab_pin.sym} -100 -760 0 0 {name=l_vss_m100_m760 lab=vss}
N -80 -740 -100 -740 {lab=vref}
C {lab_pin.sym} -100 -740 0 0 {name=l_vref_m100_m740 lab=vref}
N -80 -720 -100 -720 {lab=ia1}
C {lab_pin.sym} -100 -720 0 0 {name=l_ia1_m100_m720 lab=ia1}
N -80 -700 -100 -700 {lab=vbp}
C {lab_pin.sym} -100 -700 0 0 {name=l_vbp_m100_m700 lab=vbp}
N -80 -680 -100 -680 {lab=vbn}
C {lab_pin.sym} -100 -680 0 0 {name=l_vbn_m100_m680 lab=vbn}
N -80 -660 -100 -660 {lab=det1}
C {lab_pin.sym} -100 -660 0 0 {name=l_det1_m100_m660 lab=det1}
N -80 -640 -100 -640 {lab=det2}
C {lab_pin.sym} -100 -640 0 0 {name=l_det2_m100_m640 lab=det2}
N -80 -620 -100 -620 {lab=det3}
C {lab_pin.sym} -100 -620 0 0 {name=l_det3_m100_m620 lab=det3}
N -80 -600 -100 -600 {lab=det4}
C {lab_pin.sym} -100 -600 0 0 {name=l_det4_m100_m600 lab=det4}
N -80 -580 -100 -580 {lab=rst1}
C {lab_pin.sym} -100 -580 0 0 {name=l_rst1_m100_m580 lab=rst1}
N -80 -560 -100 -560 {lab=rst2}
C {lab_pin.sym} -100 -560 0 0 {name=l_rst2_m100_m560 lab=rst2}
N -80 -540 -100 -540 {lab=rst3}
C {lab_pin.sym} -100 -540 0 0 {name=l_rst3_m100_m540 lab=rst3}
N -80 -520 -100 -520 {lab=rst4}
C {lab_pin.sym} -100 -520 0 0 {name=l_rst4_m100_m520 lab=rst4}
N -80 -500 -100 -500 {lab=rstb1}
C {lab_pin.sym} -100 -500 0 0 {name=l_rstb1_m100_m500 lab=rstb1}
N -80 -480 -100 -480 {lab=rstb2}
C {lab_pin.sym} -100 -480 0 0 {name=l_rstb2_m100_m480 lab=rstb2}
N -80 -460 -100 -460 {lab=rstb3}
C {lab_pin.sym} -100 -460 0 0 {name=l_rstb3_m100_m460 lab=rstb3}
N -80 -440 -100 -440 {lab=rstb4}
C {lab_pin.sym} -100 -440 0 0 {name=l_rstb4_m100_m440 lab=rstb4}
N -80 -420 -100 -420 {lab=s1_1}
C {lab_pin.sym} -100 -420 0 0 {name=l_s1_1_m100_m420 lab=s1_1}
N -80 -400 -100 -400 {lab=s1_2}
C {lab_pin.sym} -100 -400 0 0 {name=l_s1_2_m100_m400 lab=s1_2}
N -80 -380 -100 -380 {lab=s1_3}
C {lab_pin.sym} -100 -380 0 0 {name=l_s1_3_m100_m380 lab=s1_3}
N -80 -360 -100 -360 {lab=s1_4}
C {lab_pin.sym} -100 -360 0 0 {name=l_s1_4_m100_m360 lab=s1_4}
N -80 -340 -100 -340 {lab=s1b_1}
C {lab_pin.sym} -100 -340 0 0 {name=l_s1b_1_m100_m340 lab=s1b_1}
N -80 -320 -100 -320 {lab=s1b_2}
C {lab_pin.sym} -100 -320 0 0 {name=l_s1b_2_m100_m320 lab=s1b_2}
N -80 -300 -100 -300 {lab=s1b_3}
C {lab_pin.sym} -100 -300 0 0 {name=l_s1b_3_m100_m300 lab=s1b_3}
N -80 -280 -100 -280 {lab=s1b_4}
C {lab_pin.sym} -100 -280 0 0 {name=l_s1b_4_m100_m280 lab=s1b_4}
N -80 -260 -100 -260 {lab=s2_1}
C {lab_pin.sym} -100 -260 0 0 {name=l_s2_1_m100_m260 lab=s2_1}
N -80 -240 -100 -240 {lab=s2_2}
C {lab_pin.sym} -100 -240 0 0 {name=l_s2_2_m100_m240 lab=s2_2}
N -80 -220 -100 -220 {lab=s2_3}
C {lab_pin.sym} -100 -220 0 0 {name=l_s2_3_m100_m220 lab=s2_3}
N -80 -200 -100 -200 {lab=s2_4}
C {lab_pin.sym} -100 -200 0 0 {name=l_s2_4_m100_m200 lab=s2_4}
N -80 -180 -100 -180 {lab=s2b_1}
C {lab_pin.sym} -100 -180 0 0 {name=l_s2b_1_m100_m180 lab=s2b_1}
N -80 -160 -100 -160 {lab=s2b_2}
C {lab_pin.sym} -100 -160 0 0 {name=l_s2b_2_m100_m160 lab=s2b_2}
N -80 -140 -100 -140 {lab=s2b_3}
C {lab_pin.sym} -100 -140 0 0 {name=l_s2b_3_m100_m140 lab=s2b_3}
N -80 -120 -100 -120 {lab=s2b_4}
C {lab_pin.sym} -100 -120 0 0 {name=l_s2b_4_m100_m120 lab=s2b_4}
N -80 -100 -100 -100 {lab=az}
C {lab_pin.sym} -100 -100 0 0 {name=l_az_m100_m100 lab=az}
N -80 -80 -100 -80 {lab=azb}
C {lab_pin.sym} -100 -80 0 0 {name=l_azb_m100_m80 lab=azb}
N -80 -60 -100 -60 {lab=azp}
C {lab_pin.sym} -100 -60 0 0 {name=l_azp_m100_m60 lab=azp}
N -80 -40 -100 -40 {lab=g2}
C {lab_pin.sym} -100 -40 0 0 {name=l_g2_m100_m40 lab=g2}
N -80 -20 -100 -20 {lab=g2b}
C {lab_pin.sym} -100 -20 0 0 {name=l_g2b_m100_m20 lab=g2b}
N 80 -800 100 -800 {lab=vtdi}
C {lab_pin.sym} 100 -800 0 1 {name=l_vtdi_100_m800 lab=vtdi}

C {tcleval([xschem get current_dirname]/tdi_az.sym)} 600 -800 0 0 {name=XR}
N 520 -800 500 -800 {lab=vdd}
C {lab_pin.sym} 500 -800 0 0 {name=l_vdd_500_m800 lab=vdd}
N 520 -780 500 -780 {lab=vdda}
C {lab_pin.sym} 500 -780 0 0 {name=l_vdda_500_m780 lab=vdda}
N 520 -760 500 -760 {lab=vss}
C {lab_pin.sym} 500 -760 0 0 {name=l_vss_500_m760 lab=vss}
N 520 -740 500 -740 {lab=vref}
C {lab_pin.sym} 500 -740 0 0 {name=l_vref_500_m740 lab=vref}
N 520 -720 500 -720 {lab=ia2}
C {lab_pin.sym} 500 -720 0 0 {name=l_ia2_500_m720 lab=ia2}
N 520 -700 500 -700 {lab=vbp}
C {lab_pin.sym} 500 -700 0 0 {name=l_vbp_500_m700 lab=vbp}
N 520 -680 500 -680 {lab=vbn}
C {lab_pin.sym} 500 -680 0 0 {name=l_vbn_500_m680 lab=vbn}
N 520 -660 500 -660 {lab=rdet1}
C {lab_pin.sym} 500 -660 0 0 {name=l_rdet1_500_m660 lab=rdet1}
C {noconn.sym} 500 -660 0 1 {name=nc_rdet1_500_m660}
N 520 -640 500 -640 {lab=rdet2}
C {lab_pin.sym} 500 -640 0 0 {name=l_rdet2_500_m640 lab=rdet2}
C {noconn.sym} 500 -640 0 1 {name=nc_rdet2_500_m640}
N 520 -620 500 -620 {lab=rdet3}
C {lab_pin.sym} 500 -620 0 0 {name=l_rdet3_500_m620 lab=rdet3}
C {noconn.sym} 500 -620 0 1 {name=nc_rdet3_500_m620}
N 520 -600 500 -600 {lab=rdet4}
C {lab_pin.sym} 500 -600 0 0 {name=l_rdet4_500_m600 lab=rdet4}
C {noconn.sym} 500 -600 0 1 {name=nc_rdet4_500_m600}
N 520 -580 500 -580 {lab=rst1}
C {lab_pin.sym} 500 -580 0 0 {name=l_rst1_500_m580 lab=rst1}
N 520 -560 500 -560 {lab=rst2}
C {lab_pin.sym} 500 -560 0 0 {name=l_rst2_500_m560 lab=rst2}
N 520 -540 500 -540 {lab=rst3}
C {lab_pin.sym} 500 -540 0 0 {name=l_rst3_500_m540 lab=rst3}
N 520 -520 500 -520 {lab=rst4}
C {lab_pin.sym} 500 -520 0 0 {name=l_rst4_500_m520 lab=rst4}
N 520 -500 500 -500 {lab=rstb1}
C {lab_pin.sym} 500 -500 0 0 {name=l_rstb1_500_m500 lab=rstb1}
N 520 -480 500 -480 {lab=rstb2}
C {lab_pin.sym} 500 -480 0 0 {name=l_rstb2_500_m480 lab=rstb2}
N 520 -460 500 -460 {lab=rstb3}
C {lab_pin.sym} 500 -460 0 0 {name=l_rstb3_500_m460 lab=rstb3}
N 520 -440 500 -440 {lab=rstb4}
C {lab_pin.sym} 500 -440 0 0 {name=l_rstb4_500_m440 lab=rstb4}
N 520 -420 500 -420 {lab=s1_1}
C {lab_pin.sym} 500 -420 0 0 {name=l_s1_1_500_m420 lab=s1_1}
N 520 -400 500 -400 {lab=s1_2}
C {lab_pin.sym} 500 -400 0 0 {name=l_s1_2_500_m400 lab=s1_2}
N 520 -380 500 -380 {lab=s1_3}
C {lab_pin.sym} 500 -380 0 0 {name=l_s1_3_500_m380 lab=s1_3}
N 520 -360 500 -360 {lab=s1_4}
C {lab_pin.sym} 500 -360 0 0 {name=l_s1_4_500_m360 lab=s1_4}
N 520 -340 500 -340 {lab=s1b_1}
C {lab_pin.sym} 500 -340 0 0 {name=l_s1b_1_500_m340 lab=s1b_1}
N 520 -320 500 -320 {lab=s1b_2}
C {lab_pin.sym} 500 -320 0 0 {name=l_s1b_2_500_m320 lab=s1b_2}
N 520 -300 500 -300 {lab=s1b_3}
C {lab_pin.sym} 500 -300 0 0 {name=l_s1b_3_500_m300 lab=s1b_3}
N 520 -280 500 -280 {lab=s1b_4}
C {lab_pin.sym} 500 -280 0 0 {name=l_s1b_4_500_m280 lab=s1b_4}
N 520 -260 500 -260 {lab=s2_1}
C {lab_pin.sym} 500 -260 0 0 {name=l_s2_1_500_m260 lab=s2_1}
N 520 -240 500 -240 {lab=s2_2}
C {lab_pin.sym} 500 -240 0 0 {name=l_s2_2_500_m240 lab=s2_2}
N 520 -220 500 -220 {lab=s2_3}
C {lab_pin.sym} 500 -220 0 0 {name=l_s2_3_500_m220 lab=s2_3}
N 520 -200 500 -200 {lab=s2_4}
C {lab_pin.sym} 500 -200 0 0 {name=l_s2_4_500_m200 lab=s2_4}
N 520 -180 500 -180 {lab=s2b_1}
C {lab_pin.sym} 500 -180 0 0 {name=l_s2b_1_500_m180 lab=s2b_1}
N 520 -160 500 -160 {lab=s2b_2}
C {lab_pin.sym} 500 -160 0 0 {name=l_s2b_2_500_m160 lab=s2b_2}
N 520 -140 500 -140 {lab=s2b_3}
C {lab_pin.sym} 500 -140 0 0 {name=l_s2b_3_500_m140 lab=s2b_3}
N 520 -120 500 -120 {lab=s2b_4}
C {lab_pin.sym} 500 -120 0 0 {name=l_s2b_4_500_m120 lab=s2b_4}
N 520 -100 500 -100 {lab=az}
C {lab_pin.sym} 500 -100 0 0 {name=l_az_500_m100 lab=az}
N 520 -80 500 -80 {lab=azb}
C {lab_pin.sym} 500 -80 0 0 {name=l_azb_500_m80 lab=azb}
N 520 -60 500 -60 {lab=azp}
C {lab_pin.sym} 500 -60 0 0 {name=l_azp_500_m60 lab=azp}
N 520 -40 500 -40 {lab=g2}
C {lab_pin.sym} 500 -40 0 0 {name=l_g2_500_m40 lab=g2}
N 520 -20 500 -20 {lab=g2b}
C {lab_pin.sym} 500 -20 0 0 {name=l_g2b_500_m20 lab=g2b}
N 680 -800 700 -800 {lab=vrep}
C {lab_pin.sym} 700 -800 0 1 {name=l_vrep_700_m800 lab=vrep}

C {tcleval([xschem get current_dirname]/chan_sub.sym)} 1200 -800 0 0 {name=XD}
N 1120 -800 1100 -800 {lab=vdds}
C {lab_pin.sym} 1100 -800 0 0 {name=l_vdds_1100_m800 lab=vdds}
N 1120 -780 1100 -780 {lab=vss}
C {lab_pin.sym} 1100 -780 0 0 {name=l_vss_1100_m780 lab=vss}
N 1120 -760 1100 -760 {lab=vro}
C {lab_pin.sym} 1100 -760 0 0 {name=l_vro_1100_m760 lab=vro}
N 1120 -740 1100 -740 {lab=vtdi}
C {lab_pin.sym} 1100 -740 0 0 {name=l_vtdi_1100_m740 lab=vtdi}
N 1120 -720 1100 -720 {lab=vrep}
C {lab_pin.sym} 1100 -720 0 0 {name=l_vrep_1100_m720 lab=vrep}
N 1120 -700 1100 -700 {lab=az3}
C {lab_pin.sym} 1100 -700 0 0 {name=l_az3_1100_m700 lab=az3}
N 1120 -680 1100 -680 {lab=az3b}
C {lab_pin.sym} 1100 -680 0 0 {name=l_az3b_1100_m680 lab=az3b}
N 1120 -660 1100 -660 {lab=p1}
C {lab_pin.sym} 1100 -660 0 0 {name=l_p1_1100_m660 lab=p1}
N 1120 -640 1100 -640 {lab=p1b}
C {lab_pin.sym} 1100 -640 0 0 {name=l_p1b_1100_m640 lab=p1b}
N 1120 -620 1100 -620 {lab=p2}
C {lab_pin.sym} 1100 -620 0 0 {name=l_p2_1100_m620 lab=p2}
N 1120 -600 1100 -600 {lab=p2b}
C {lab_pin.sym} 1100 -600 0 0 {name=l_p2b_1100_m600 lab=p2b}
N 1120 -580 1100 -580 {lab=ia3}
C {lab_pin.sym} 1100 -580 0 0 {name=l_ia3_1100_m580 lab=ia3}
N 1280 -800 1300 -800 {lab=out}
C {lab_pin.sym} 1300 -800 0 1 {name=l_out_1300_m800 lab=out}

C {tcleval([xschem get current_dirname]/chan_bias.sym)} 1200 -400 0 0 {name=XB}
N 1120 -400 1100 -400 {lab=vddb}
C {lab_pin.sym} 1100 -400 0 0 {name=l_vddb_1100_m400 lab=vddb}
N 1120 -380 1100 -380 {lab=vss}
C {lab_pin.sym} 1100 -380 0 0 {name=l_vss_1100_m380 lab=vss}
N 1120 -360 1100 -360 {lab=iref}
C {lab_pin.sym} 1100 -360 0 0 {name=l_iref_1100_m360 lab=iref}
N 1280 -400 1300 -400 {lab=vbn}
C {lab_pin.sym} 1300 -400 0 1 {name=l_vbn_1300_m400 lab=vbn}
N 1280 -380 1300 -380 {lab=vbp}
C {lab_pin.sym} 1300 -380 0 1 {name=l_vbp_1300_m380 lab=vbp}
N 1120 -340 1100 -340 {lab=ia1}
C {lab_pin.sym} 1100 -340 0 0 {name=l_ia1_1100_m340 lab=ia1}
N 1120 -320 1100 -320 {lab=ia2}
C {lab_pin.sym} 1100 -320 0 0 {name=l_ia2_1100_m320 lab=ia2}
N 1120 -300 1100 -300 {lab=ia3}
C {lab_pin.sym} 1100 -300 0 0 {name=l_ia3_1100_m300 lab=ia3}

