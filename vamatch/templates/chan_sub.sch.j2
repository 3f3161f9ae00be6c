v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
{#
  {{ kit.name }} subtraction stage (subckt chan_sub of channel.sp.j2) as an xschem schematic, rendered by
  vamatch (xschem.channel_schematic); the SPICE view is the reference. V_out = V_ro + (C_S / C_F)
  (V_TDI - V_replica): C_S (sa -> sg) samples V_TDI (MI1, p1) then V_replica (MI2, p2); C_F (sg -> sf)
  holds the amplifier's offset (MAZ3 sg to out, MFR sf to V_ro) and then closes the loop (MFO, p2).
  MI1, MI2 and MFO are transmission gates: their PMOS halves MI1P, MI2P, MFOP (gates p1b, p2b, p2b;
  bulk vdds) below them.
#}
{% from "chan_lib.j2" import ports, sw, tg, cap, inst with context %}
{% set s = p.switches %}
{{ ports(cell, -600, -400) }}
{{ cap('CS', 0, -300, 'sa', 'sg', p.cs) }}
{{ cap('CF', 300, -300, 'sg', 'sf', p.cs) }}
{{ tg('MI1', 0, 0, 'vtdi', 'p1', 'p1b', 'sa', s.w, s.wp, 'vdds') }}
{{ tg('MI2', 300, 0, 'vrep', 'p2', 'p2b', 'sa', s.w, s.wp, 'vdds') }}
{{ sw('MAZ3', 600, 0, 'sg', 'az3', 'out', s.w) }}
{{ sw('MAZ3D', 900, 0, 'sg', 'az3b', 'sg', s.dummy_w) }}
{{ sw('MFR', 1200, 0, 'sf', 'p1', 'vro', s.w) }}
{{ tg('MFO', 1500, 0, 'sf', 'p2', 'p2b', 'out', s.w_gain, s.wp_gain, 'vdds') }}
{{ inst('tdi_amp', 'XA', 800, -360, {'vdd': 'vdds', 'inp': 'vro', 'inn': 'sg'}) }}
