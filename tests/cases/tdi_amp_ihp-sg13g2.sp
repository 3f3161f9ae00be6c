* tests/test_amp_layout.py input, fixed: a copy of an EARLIER rendering of the TDI amplifier draft (vamatch/templates/tdi_amp.sp.j2; its sizes are not today's views/<kit>/tdi_amp.sp, which tdi_flow lays out). No command regenerates it: it is the fixed netlist these tests lay out and damage
* ihp-sg13g2 TDI amplifier (thesis 3.3.2, Fig. 3.9), rendered by vamatch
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
XMPB iref iref vdd vdd sg13_hv_pmos w=1.87u l=1.0u ng=1 m=1
XMP5 tail iref vdd vdd sg13_hv_pmos w=1.87u l=1.0u ng=1 m=2
XMP7 out iref vdd vdd sg13_hv_pmos w=1.87u l=1.0u ng=1 m=12
XMP1 y inn tail vdd sg13_hv_pmos w=7.07u l=1.0u ng=1 m=3
XMP2 x inp tail vdd sg13_hv_pmos w=7.07u l=1.0u ng=1 m=3
XMN3 y y vss vss sg13_hv_nmos w=1.17u l=2.0u ng=1 m=1
XMN4 x y vss vss sg13_hv_nmos w=1.17u l=2.0u ng=1 m=1
XMN6 out x vss vss sg13_hv_nmos w=6.26u l=1.0u ng=1 m=1
XMNZ z vdd x vss sg13_hv_nmos w=0.31u l=1.0u ng=1 m=1
XMDN vss vss vss vss sg13_hv_nmos w=1.17u l=2.0u ng=1 m=2
XMDP vdd vdd vdd vdd sg13_hv_pmos w=7.07u l=1.0u ng=1 m=2
XCC z out cap_cmim w=8.495u l=8.495u m=4
.ends tdi_amp
