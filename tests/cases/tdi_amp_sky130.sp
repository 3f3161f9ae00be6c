* tests/test_amp_layout.py input, fixed: a copy of an EARLIER rendering of the TDI amplifier draft (vamatch/templates/tdi_amp.sp.j2; its sizes are not today's views/<kit>/tdi_amp.sp, which tdi_flow lays out). No command regenerates it: it is the fixed netlist these tests lay out and damage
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
XMPB iref iref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.99 L=1.0 nf=1 m=1 mult=1
XMP5 tail iref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.99 L=1.0 nf=1 m=2 mult=2
XMP7 out iref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.99 L=1.0 nf=1 m=12 mult=12
XMP1 y inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 W=8.91 L=2.0 nf=1 m=8 mult=8
XMP2 x inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 W=8.91 L=2.0 nf=1 m=8 mult=8
XMN3 y y vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=4.0 nf=1 m=1 mult=1
XMN4 x y vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=4.0 nf=1 m=1 mult=1
XMN6 out x vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5.07 L=1.0 nf=1 m=1 mult=1
XMNZ z vdd x vss sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=1.0 nf=1 m=1 mult=1
XMDN vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=4.0 nf=1 m=2 mult=2
XMDP vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8.91 L=2.0 nf=1 m=2 mult=2
XCC z out sky130_fd_pr__cap_mim_m3_1 W=7.26 L=7.26 m=4
.ends tdi_amp
