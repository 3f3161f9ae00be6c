* sky130 current-mirroring-integration (CMI) unit cell, rendered by vamatch
* Topology (thesis 3.3.1.1, Fig. 3.6): MN1/MN2 hold the detector node at the
* ground potential of MN2's source (near-zero detector bias); the PMOS mirror
* MP1/MP2/MP3 regenerates the photocurrent off-pixel into the integration cap.
* NMOS and PMOS cascodes (gates vbn, vbp) equalise the drain voltages of the
* matched pairs, so DIBL does not turn into detector bias (1 nA per mV on a 1 MOhm detector).
* MRD is the dummy switch: half of MR, source and drain on `out`, driven by rstb,
* so it absorbs the channel charge MR releases at the end of reset.
* out ramps by up to a volt an integration and rst/rstb switch 3.3 V: their routing keeps away
* from the loop's nodes (det, g, vm, p, q, a, b), behind the supplies
* cb is the integration capacitor's bottom plate: on vss in the cell's own benches; in the TDI stage
* S1 holds it at vss while the cell integrates and S2 puts it on the amplifier's input (thesis Fig. 3.8)
* layout: loud out rst rstb
.subckt cmi_cell vdd vss det out vbp vbn rst rstb cb
XMN1 p g det vss sky130_fd_pr__nfet_g5v0d10v5 W=2.23 L=20.0 nf=1 m=2 mult=2
XMN1C vm vbn p vss sky130_fd_pr__nfet_g5v0d10v5 W=2.23 L=20.0 nf=1 m=1 mult=1
XMN2 q g vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.23 L=20.0 nf=1 m=2 mult=2
XMN2C g vbn q vss sky130_fd_pr__nfet_g5v0d10v5 W=2.23 L=20.0 nf=1 m=1 mult=1
XMP1 a vm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.83 L=20.0 nf=1 m=2 mult=2
XMP1C vm vbp a vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.83 L=20.0 nf=1 m=1 mult=1
XMP2 b vm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.83 L=20.0 nf=1 m=2 mult=2
XMP2C g vbp b vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.83 L=20.0 nf=1 m=1 mult=1
XMP3 c vm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.83 L=20.0 nf=1 m=2 mult=2
XMP3C out vbp c vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.83 L=20.0 nf=1 m=1 mult=1
XMR out rst vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1
XMRD out rstb out vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1
XMDN vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.23 L=20.0 nf=1 m=2 mult=2
XMDP vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.83 L=20.0 nf=1 m=2 mult=2
XC1 out cb sky130_fd_pr__cap_mim_m3_1 W=7.23 L=7.23 m=4
.ends cmi_cell

* sky130 TDI amplifier (thesis 3.3.2, Fig. 3.9), rendered by vamatch
* Two stages: a PMOS differential pair MP1/MP2 (tail MP5) into an NMOS mirror MN3/MN4, then an NMOS
* common source MN6 against the PMOS source MP7. PMOS input so that V+ may sit low (the integrator's
* output rises from V+) and the output swings from V+ to a PMOS saturation voltage below vdd.
* Miller capacitor CC from out to z, nulling element MNZ: an NMOS in triode (gate at vdd) between z and
* x, about the resistance that puts the compensation zero on the second pole.
* Bias on chip from ONE pin: the reference current is drawn out of `iref` through the PMOS diode MPB;
* MP5 and MP7 copy it. Every other bias is the block's own.
* inn is the inverting input (MP1, the mirror's diode side), inp the non-inverting one.
* MDN/MDP: matching dummies (all terminals on the bulk) at the ends of the input pair's row.
* out swings by volts at every transfer: its routing keeps away from x, y, z and the inputs
* layout: loud out
.subckt tdi_amp vdd vss inp inn out iref
XMPB iref iref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.1 L=1.0 nf=1 m=1 mult=1
XMP5 tail iref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.1 L=1.0 nf=1 m=2 mult=2
XMP7 out iref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.1 L=1.0 nf=1 m=11 mult=11
XMP1 y inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 W=8.91 L=2.0 nf=1 m=8 mult=8
XMP2 x inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 W=8.91 L=2.0 nf=1 m=8 mult=8
XMN3 y y vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.22 L=2.0 nf=1 m=1 mult=1
XMN4 x y vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.22 L=2.0 nf=1 m=1 mult=1
XMN6 out x vss vss sky130_fd_pr__nfet_g5v0d10v5 W=9.88 L=1.0 nf=1 m=1 mult=1
XMNZ z vdd x vss sky130_fd_pr__nfet_g5v0d10v5 W=0.87 L=0.5 nf=1 m=1 mult=1
XMDN vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.22 L=2.0 nf=1 m=2 mult=2
XMDP vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8.91 L=2.0 nf=1 m=2 mult=2
XCC z out sky130_fd_pr__cap_mim_m3_1 W=7.67 L=7.67 m=7
.ends tdi_amp

* sky130 readout channel (thesis 3.3.2-3.3.3, Fig. 3.8 and 3.12, eq. 3.4, 3.7, 3.8), rendered by vamatch
* Built of the blocks' own subckts: cmi_cell (the unit cell), tdi_amp (the TDI amplifier, also the
* subtraction's). Three subckts of its own:
*   tdi_az    a TDI summing stage: four cells, S1/S2 with dummies, C_TDI, the amplifier with its input
*             offset stored on C_OS (autozero), the 920 fF setting (g2);
*   chan_sub  the subtraction V_out = V_TDI - V_replica + V_ro, an offset-compensated switched-capacitor
*             stage (its own amplifier's offset stored on C_F);
*   chan_bias the cells' cascode biases vbn/vbp and the three amplifiers' bias currents, off ONE pin iref.
* channel = a signal tdi_az (detectors on det1..4) + a replica tdi_az (its four inputs open: zero
* current; the same switches, dummies and phases) + chan_sub + chan_bias.
*
* Offset cancellation (Enz and Temes, Proc. IEEE 1996, input offset storage): during az the amplifier
* is in unity feedback (MAZ: ina to out), the island isl and C_TDI's output-side plate ct are held on
* V+ (MIS, MCR), so C_OS holds the amplifier's offset and C_TDI is empty. When az opens and azb closes
* MCO (ct to out), the loop holds ina at V+ + Vos, hence the island at V+ exactly: every transfer
* moves C_int V_int + C_p V+ and nothing of Vos, and the output starts from V+ (no 1 x Vos either).
* What is left is the switches' charge; the replica makes the same and the subtraction removes it.
*
* Dummies (half width, source and drain on the node they guard, on the complementary phase):
*   cells: MRD (in cmi_cell), MD1_k (S1 on cb_k), MD2A_k (S2a on the island, on after S2 opens);
*   stage: MAZD on ina and MISD on isl (gate azb);
*   subtraction: MAZ3D on the virtual ground sg (gate az3b).
* Switches NMOS, gates 0 / vdd, where their nodes stay low (cells, island, V+, offset storage); where a
* node swings to the output's top (C_TDI's plate ct, the outputs the subtraction samples, C_F's plate)
* a transmission gate (NMOS + PMOS `<name>P`, complementary gates): an NMOS alone stops conducting
* above vdd - VT (with body effect about 2.2 V on SKY130), where the output still has to go.
* g2/g2b are static (the gain setting): no dummy.
* layout: loud out vtdi vrep sa sf out1 s1_1 s1b_1 s2_1 s2b_1 rst1 rstb1 out2 s1_2 s1b_2 s2_2 s2b_2 rst2 rstb2 out3 s1_3 s1b_3 s2_3 s2b_3 rst3 rstb3 out4 s1_4 s1b_4 s2_4 s2b_4 rst4 rstb4 az azb azp az3 az3b p1 p1b p2 p2b

.subckt tdi_az vdd vdda vss vref iref vbp vbn det1 det2 det3 det4
+ rst1 rst2 rst3 rst4 rstb1 rstb2 rstb3 rstb4
+ s1_1 s1_2 s1_3 s1_4 s1b_1 s1b_2 s1b_3 s1b_4
+ s2_1 s2_2 s2_3 s2_4 s2b_1 s2b_2 s2b_3 s2b_4
+ az azb azp g2 g2b out
* cell 1: C1 (in the cell) out1 -> cb1; C2 out1 -> cg1, joined to cb1 by MG_1 at 920 fF (g2 high),
* shorted by MGB_1 at 460 fF (g2b high: no floating plate)
X1 vdd vss det1 out1 vbp vbn rst1 rstb1 cb1 cmi_cell
XC2_1 out1 cg1 sky130_fd_pr__cap_mim_m3_1 W=7.43 L=7.43 m=4
XMG_1 cg1 g2 cb1 vss sky130_fd_pr__nfet_g5v0d10v5 W=3.36 L=0.5 nf=1 m=1 mult=1 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
XMGB_1 cg1 g2b out1 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMS1_1 cb1 s1_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMD1_1 cb1 s1b_1 cb1 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS2A_1 cb1 s2_1 isl vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMD2A_1 isl s2b_1 isl vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS2B_1 out1 s2_1 vref vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* cell 2: C1 (in the cell) out2 -> cb2; C2 out2 -> cg2, joined to cb2 by MG_2 at 920 fF (g2 high),
* shorted by MGB_2 at 460 fF (g2b high: no floating plate)
X2 vdd vss det2 out2 vbp vbn rst2 rstb2 cb2 cmi_cell
XC2_2 out2 cg2 sky130_fd_pr__cap_mim_m3_1 W=7.43 L=7.43 m=4
XMG_2 cg2 g2 cb2 vss sky130_fd_pr__nfet_g5v0d10v5 W=3.36 L=0.5 nf=1 m=1 mult=1 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
XMGB_2 cg2 g2b out2 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMS1_2 cb2 s1_2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMD1_2 cb2 s1b_2 cb2 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS2A_2 cb2 s2_2 isl vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMD2A_2 isl s2b_2 isl vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS2B_2 out2 s2_2 vref vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* cell 3: C1 (in the cell) out3 -> cb3; C2 out3 -> cg3, joined to cb3 by MG_3 at 920 fF (g2 high),
* shorted by MGB_3 at 460 fF (g2b high: no floating plate)
X3 vdd vss det3 out3 vbp vbn rst3 rstb3 cb3 cmi_cell
XC2_3 out3 cg3 sky130_fd_pr__cap_mim_m3_1 W=7.43 L=7.43 m=4
XMG_3 cg3 g2 cb3 vss sky130_fd_pr__nfet_g5v0d10v5 W=3.36 L=0.5 nf=1 m=1 mult=1 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
XMGB_3 cg3 g2b out3 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMS1_3 cb3 s1_3 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMD1_3 cb3 s1b_3 cb3 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS2A_3 cb3 s2_3 isl vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMD2A_3 isl s2b_3 isl vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS2B_3 out3 s2_3 vref vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* cell 4: C1 (in the cell) out4 -> cb4; C2 out4 -> cg4, joined to cb4 by MG_4 at 920 fF (g2 high),
* shorted by MGB_4 at 460 fF (g2b high: no floating plate)
X4 vdd vss det4 out4 vbp vbn rst4 rstb4 cb4 cmi_cell
XC2_4 out4 cg4 sky130_fd_pr__cap_mim_m3_1 W=7.43 L=7.43 m=4
XMG_4 cg4 g2 cb4 vss sky130_fd_pr__nfet_g5v0d10v5 W=3.36 L=0.5 nf=1 m=1 mult=1 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
XMGB_4 cg4 g2b out4 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMS1_4 cb4 s1_4 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMD1_4 cb4 s1b_4 cb4 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS2A_4 cb4 s2_4 isl vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMD2A_4 isl s2b_4 isl vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS2B_4 out4 s2_4 vref vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* the integrator: C_TDI from the island to ct (on out through MCO, on V+ during az); the second C_TDI
* (CT2, joined by MGT at the second setting, so the output holds cint[1] / cint[0] times the charge: gain ratio
* C_TDI / (C_TDI + CT2), 0.5 at 460/920 fF; shorted to the island by MGTB at the first)
XCT isl ct sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 m=10
XCT2 isl ct2 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 m=10
XMGT ct2 g2 ct vss sky130_fd_pr__nfet_g5v0d10v5 W=3.36 L=0.5 nf=1 m=1 mult=1 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
XMGTP ct2 g2b ct vdda sky130_fd_pr__pfet_g5v0d10v5 W=6.72 L=0.5 nf=1 m=1 mult=1 AD=1.949 AS=1.949 PD=14.02 PS=14.02
XMGTB ct2 g2b isl vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* offset storage: C_OS between the island and the amplifier's inverting input ina
XCOS isl ina sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 m=10
XMAZ ina az out vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMAZD ina azb ina vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMIS isl az vref vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMISD isl azb isl vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMCR ct az vref vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMCO ct azb out vss sky130_fd_pr__nfet_g5v0d10v5 W=3.36 L=0.5 nf=1 m=1 mult=1 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
XMCOP ct azp out vdda sky130_fd_pr__pfet_g5v0d10v5 W=6.72 L=0.5 nf=1 m=1 mult=1 AD=1.949 AS=1.949 PD=14.02 PS=14.02
XA vdda vss vref ina out iref tdi_amp
.ends tdi_az


* the subtraction: during az3 the amplifier is in unity feedback (MAZ3: sg to out) and C_F's plate sf
* sits on V_ro, so C_F stores the amplifier's offset; during p1 C_S samples V_TDI onto sg. Then az3
* opens (first: sg's charge is set while the input plate is still driven), p1 opens, and p2 puts C_S
* on V_replica and C_F's plate on out: V_out = V_ro + (C_S / C_F) (V_TDI - V_replica), no Vos.
.subckt chan_sub vdds vss vro vtdi vrep az3 az3b p1 p1b p2 p2b iref out
XCS sa sg sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 m=5
XCF sg sf sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 m=5
XMI1 vtdi p1 sa vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMI1P vtdi p1b sa vdds sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5 nf=1 m=1 mult=1 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XMI2 vrep p2 sa vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMI2P vrep p2b sa vdds sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5 nf=1 m=1 mult=1 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XMAZ3 sg az3 out vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMAZ3D sg az3b sg vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMFR sf p1 vro vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 m=1 mult=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMFO sf p2 out vss sky130_fd_pr__nfet_g5v0d10v5 W=3.36 L=0.5 nf=1 m=1 mult=1 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
XMFOP sf p2b out vdds sky130_fd_pr__pfet_g5v0d10v5 W=6.72 L=0.5 nf=1 m=1 mult=1 AD=1.949 AS=1.949 PD=14.02 PS=14.02
XA vdds vss vro sg out iref tdi_amp
.ends chan_sub

* the bias: iref is drawn out of the pin through the PMOS diode MBP0; MBP1/MBP2 copy it into the NMOS
* diode MBN0 and the vbn diode MCN; MBN1..3 sink each amplifier's reference current out of its iref
* pin (its own PMOS diode), MBN4 sinks the vbp diode MCP's. MCN and MCP take the cascodes' length, so
* their VGS follows the cascodes' threshold over the corners.
.subckt chan_bias vddb vss iref vbn vbp ia1 ia2 ia3
XMBP0 iref iref vddb vddb sky130_fd_pr__pfet_g5v0d10v5 W=2.1 L=1.0 nf=1 m=1 mult=1
XMBP1 bn iref vddb vddb sky130_fd_pr__pfet_g5v0d10v5 W=2.1 L=1.0 nf=1 m=1 mult=1
XMBP2 vbn iref vddb vddb sky130_fd_pr__pfet_g5v0d10v5 W=2.1 L=1.0 nf=1 m=1 mult=1
XMBN0 bn bn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.26 L=4.0 nf=1 m=1 mult=1
XMBN1 ia1 bn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.26 L=4.0 nf=1 m=1 mult=1
XMBN2 ia2 bn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.26 L=4.0 nf=1 m=1 mult=1
XMBN3 ia3 bn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.26 L=4.0 nf=1 m=1 mult=1
XMBN4 vbp bn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.26 L=4.0 nf=1 m=1 mult=1
XMCN vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=7.89 L=20.0 nf=1 m=2 mult=2
XMCP vbp vbp vddb vddb sky130_fd_pr__pfet_g5v0d10v5 W=8.18 L=20.0 nf=1 m=2 mult=2
.ends chan_bias

.subckt channel vdd vdda vdds vddb vss vref vro iref det1 det2 det3 det4
+ rst1 rst2 rst3 rst4 rstb1 rstb2 rstb3 rstb4
+ s1_1 s1_2 s1_3 s1_4 s1b_1 s1b_2 s1b_3 s1b_4
+ s2_1 s2_2 s2_3 s2_4 s2b_1 s2b_2 s2b_3 s2b_4
+ az azb azp az3 az3b p1 p1b p2 p2b g2 g2b out
XS vdd vdda vss vref ia1 vbp vbn det1 det2 det3 det4 rst1 rst2 rst3 rst4 rstb1 rstb2 rstb3 rstb4 s1_1 s1_2 s1_3 s1_4 s1b_1 s1b_2 s1b_3 s1b_4 s2_1 s2_2 s2_3 s2_4 s2b_1 s2b_2 s2b_3 s2b_4 az azb azp g2 g2b vtdi tdi_az
* the replica: its detector inputs rdet1..4 are open (zero current)
XR vdd vdda vss vref ia2 vbp vbn rdet1 rdet2 rdet3 rdet4 rst1 rst2 rst3 rst4 rstb1 rstb2 rstb3 rstb4 s1_1 s1_2 s1_3 s1_4 s1b_1 s1b_2 s1b_3 s1b_4 s2_1 s2_2 s2_3 s2_4 s2b_1 s2b_2 s2b_3 s2b_4 az azb azp g2 g2b vrep tdi_az
XD vdds vss vro vtdi vrep az3 az3b p1 p1b p2 p2b ia3 out chan_sub
XB vddb vss iref vbn vbp ia1 ia2 ia3 chan_bias
.ends channel
