v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
{#
  {{ kit.name }} TDI summing stage with autozero (subckt tdi_az of channel.sp.j2) as an xschem schematic,
  rendered by vamatch (xschem.channel_schematic). Same devices, nets and sizes as the SPICE view (the
  reference; tests/test_channel_xschem.py compares the two with netgen). Drawn as the cell's view is:
  every pin a stub and a lab_pin, nets joined by name.
  One column a cell (k = 1..4): the cell, its second integration cap C2_k, the 920 fF switch MG_k and
  MGB_k (shorts C2_k at 460 fF, gate g2b), then S1 (MS1_k, dummy MD1_k on cb_k) and S2 (MS2A_k, dummy
  MD2A_k on the island; MS2B_k out_k to V+).
  Bottom row: C_TDI (CT, CT2 joined to ct by the transmission gate MGT/MGTP, shorted to the island by
  MGTB at 460 fF), the offset store COS, the autozero switches and dummies, the transmission gate
  MCO/MCOP (ct to out) and the amplifier XA; the gates' PMOS halves (bulk vdda) below their NMOS.
#}
{% from "chan_lib.j2" import ports, sw, tg, cap, inst with context %}
{% set s = p.switches %}
{{ ports(cell, -800, -1300) }}
{% for k in range(1, 5) %}
{% set x0 = (k - 1) * 1100 %}
{{ inst('cmi_cell', 'X%d' % k, x0 + 200, -1200, {'det': 'det%d' % k, 'out': 'out%d' % k, 'rst': 'rst%d' % k, 'rstb': 'rstb%d' % k, 'cb': 'cb%d' % k}) }}
{{ cap('C2_%d' % k, x0 + 600, -1050, 'out%d' % k, 'cg%d' % k, p.cell_cap) }}
{{ sw('MG_%d' % k, x0, -750, 'cg%d' % k, 'g2', 'cb%d' % k, s.w_gain) }}
{{ sw('MGB_%d' % k, x0 + 900, -750, 'cg%d' % k, 'g2b', 'out%d' % k, s.w) }}
{{ sw('MS1_%d' % k, x0 + 300, -750, 'cb%d' % k, 's1_%d' % k, 'vss', s.w) }}
{{ sw('MD1_%d' % k, x0 + 600, -750, 'cb%d' % k, 's1b_%d' % k, 'cb%d' % k, s.dummy_w) }}
{{ sw('MS2A_%d' % k, x0, -500, 'cb%d' % k, 's2_%d' % k, 'isl', s.w) }}
{{ sw('MD2A_%d' % k, x0 + 300, -500, 'isl', 's2b_%d' % k, 'isl', s.dummy_w) }}
{{ sw('MS2B_%d' % k, x0 + 600, -500, 'out%d' % k, 's2_%d' % k, 'vref', s.w) }}
{% endfor %}
{# the integrator: C_TDI isl -> ct, the second C_TDI isl -> ct2 joined to ct by MGT/MGTP (g2, g2b),
   shorted to the island by MGTB (g2b) #}
{{ cap('CT', 0, -200, 'isl', 'ct', p.ctdi) }}
{{ cap('CT2', 200, -200, 'isl', 'ct2', p.ct2) }}
{{ tg('MGT', 500, -200, 'ct2', 'g2', 'g2b', 'ct', s.w_gain, s.wp_gain, 'vdda') }}
{{ sw('MGTB', 800, -200, 'ct2', 'g2b', 'isl', s.w) }}
{# offset storage: C_OS from the island to the amplifier's inverting input ina #}
{{ cap('COS', 1100, -200, 'isl', 'ina', p.cos) }}
{{ sw('MAZ', 1400, -200, 'ina', 'az', 'out', s.w) }}
{{ sw('MAZD', 1700, -200, 'ina', 'azb', 'ina', s.dummy_w) }}
{{ sw('MIS', 2000, -200, 'isl', 'az', 'vref', s.w) }}
{{ sw('MISD', 2300, -200, 'isl', 'azb', 'isl', s.dummy_w) }}
{{ sw('MCR', 2600, -200, 'ct', 'az', 'vref', s.w) }}
{{ tg('MCO', 2900, -200, 'ct', 'azb', 'azp', 'out', s.w_gain, s.wp_gain, 'vdda') }}
{{ inst('tdi_amp', 'XA', 3500, -260, {'vdd': 'vdda', 'inp': 'vref', 'inn': 'ina'}) }}
