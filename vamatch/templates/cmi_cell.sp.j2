* {{ kit.name }} current-mirroring-integration (CMI) unit cell, rendered by vamatch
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
{% macro dev(name, d, g, s, b) -%}
{%- set p = devs[name] -%}
{{ kit.devices[p.dev].inst.format(name=name, d=d, g=g, s=s, b=b, w=p.w, l=p.l, m=p.m) }}
{%- endmacro %}
.subckt cmi_cell vdd vss det out vbp vbn rst rstb cb
{{ dev('MN1', 'p', 'g', 'det', 'vss') }}
{{ dev('MN1C', 'vm', 'vbn', 'p', 'vss') }}
{{ dev('MN2', 'q', 'g', 'vss', 'vss') }}
{{ dev('MN2C', 'g', 'vbn', 'q', 'vss') }}
{{ dev('MP1', 'a', 'vm', 'vdd', 'vdd') }}
{{ dev('MP1C', 'vm', 'vbp', 'a', 'vdd') }}
{{ dev('MP2', 'b', 'vm', 'vdd', 'vdd') }}
{{ dev('MP2C', 'g', 'vbp', 'b', 'vdd') }}
{{ dev('MP3', 'c', 'vm', 'vdd', 'vdd') }}
{{ dev('MP3C', 'out', 'vbp', 'c', 'vdd') }}
{{ dev('MR', 'out', 'rst', 'vss', 'vss') }}
{{ dev('MRD', 'out', 'rstb', 'out', 'vss') }}
{{ dev('MDN', 'vss', 'vss', 'vss', 'vss') }}
{{ dev('MDP', 'vdd', 'vdd', 'vdd', 'vdd') }}
{{ kit.cap.inst.format(name='C1', p='out', n='cb', w=cap.w, l=cap.l, m=cap.m) }}
.ends cmi_cell
