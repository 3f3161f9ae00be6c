v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
{#
  {{ kit.name }} channel bias (subckt chan_bias of channel.sp.j2) as an xschem schematic, rendered by
  vamatch (xschem.channel_schematic); the SPICE view is the reference. Sizes: p.bias.devices (devs).
  Top row: the PMOS diode MBP0 on the iref pin, its copies MBP1 (into the NMOS diode MBN0) and MBP2
  (into the vbn diode MCN), the vbp diode MCP. Bottom row: MBN0, the sinks MBN1..3 of the three
  amplifiers' iref pins, MBN4 (MCP's current), MCN.
#}
{% from "chan_lib.j2" import ports with context %}
{% from "xschem_lib.j2" import mos with context %}
{{ ports(cell, -600, -400) }}
{{ mos('MBP0', 0, -300, 'iref', 'iref', 'vddb', 'vddb') }}
{{ mos('MBP1', 300, -300, 'bn', 'iref', 'vddb', 'vddb') }}
{{ mos('MBP2', 600, -300, 'vbn', 'iref', 'vddb', 'vddb') }}
{{ mos('MCP', 900, -300, 'vbp', 'vbp', 'vddb', 'vddb') }}
{{ mos('MBN0', 0, 0, 'bn', 'bn', 'vss', 'vss') }}
{{ mos('MBN1', 300, 0, 'ia1', 'bn', 'vss', 'vss') }}
{{ mos('MBN2', 600, 0, 'ia2', 'bn', 'vss', 'vss') }}
{{ mos('MBN3', 900, 0, 'ia3', 'bn', 'vss', 'vss') }}
{{ mos('MBN4', 1200, 0, 'vbp', 'bn', 'vss', 'vss') }}
{{ mos('MCN', 1500, 0, 'vbn', 'vbn', 'vss', 'vss') }}
