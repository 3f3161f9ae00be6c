v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
{#
  {{ kit.name }} readout channel (subckt channel of channel.sp.j2) as an xschem schematic, rendered by
  vamatch (xschem.channel_schematic); the SPICE view is the reference (tests/test_channel_xschem.py).
  XS: the signal TDI stage (detectors det1..4, output vtdi, bias sink ia1); XR: the replica, the same
  stage with its detector inputs rdet1..4 open (zero current), output vrep, sink ia2; XD: the
  subtraction (its amplifier's sink ia3); XB: the bias off the one pin iref. The symbols and their
  schematics lie in this file's folder.
#}
{% from "chan_lib.j2" import ports, inst with context %}
{{ ports(cell, -700, -800) }}
{{ inst('tdi_az', 'XS', 0, -800, {'iref': 'ia1', 'out': 'vtdi'}) }}
{% set rdet = {'det1': 'rdet1', 'det2': 'rdet2', 'det3': 'rdet3', 'det4': 'rdet4'} %}
{{ inst('tdi_az', 'XR', 600, -800, dict(rdet, iref='ia2', out='vrep'), open=rdet.keys() | list) }}
{{ inst('chan_sub', 'XD', 1200, -800, {'iref': 'ia3'}) }}
{{ inst('chan_bias', 'XB', 1200, -400) }}
