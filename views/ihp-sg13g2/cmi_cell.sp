* ihp-sg13g2 current-mirroring-integration (CMI) unit cell, rendered by vamatch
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
XMN1 p g det vss sg13_hv_nmos w=4.65u l=20.0u ng=1 m=2
XMN1C vm vbn p vss sg13_hv_nmos w=4.65u l=20.0u ng=1 m=1
XMN2 q g vss vss sg13_hv_nmos w=4.65u l=20.0u ng=1 m=2
XMN2C g vbn q vss sg13_hv_nmos w=4.65u l=20.0u ng=1 m=1
XMP1 a vm vdd vdd sg13_hv_pmos w=1.82u l=20.0u ng=1 m=2
XMP1C vm vbp a vdd sg13_hv_pmos w=1.82u l=20.0u ng=1 m=1
XMP2 b vm vdd vdd sg13_hv_pmos w=1.82u l=20.0u ng=1 m=2
XMP2C g vbp b vdd sg13_hv_pmos w=1.82u l=20.0u ng=1 m=1
XMP3 c vm vdd vdd sg13_hv_pmos w=1.82u l=20.0u ng=1 m=2
XMP3C out vbp c vdd sg13_hv_pmos w=1.82u l=20.0u ng=1 m=1
XMR out rst vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMRD out rstb out vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMDN vss vss vss vss sg13_hv_nmos w=4.65u l=20.0u ng=1 m=2
XMDP vdd vdd vdd vdd sg13_hv_pmos w=1.82u l=20.0u ng=1 m=2
XC1 out cb cap_cmim w=8.45u l=8.45u m=4
.ends cmi_cell
