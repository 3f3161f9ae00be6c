v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
{#
  {{ kit.name }} CMI unit cell as an xschem schematic, rendered by vamatch.
  Same topology and nets as cmi_cell.sp.j2 (the SPICE view is the reference; the
  netgen test in tests/test_xschem.py keeps the two equal). Nets are joined by
  name: every device pin gets a short wire stub ending in a lab_pin, so the
  drawing stays readable without routing and a moved symbol cannot short nets.
  Rows: PMOS mirror, PMOS cascodes, NMOS cascodes, NMOS pair + switches; one
  column a branch (input, feedback, output), dummies and the cap on the right.
  Kit differences are data (`xs`, the kit's `xschem` section, see xschem.py): the
  symbol library, the symbols' parameter lines, the cap symbol. Both kits' symbols
  put the pins at the same offsets, so the drawing is shared.
#}
{% from "xschem_lib.j2" import attrs, lab, mos with context %}
{# ports in the subckt order of cmi_cell.sp.j2: vdd vss det out vbp vbn rst rstb cb #}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=det}
C {opin.sym} -400 -280 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=rst}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=rstb}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=cb}
{# PMOS mirror: MP1 diode side (gate vm), MP2 feedback copy, MP3 output copy #}
{{ mos('MP1', 0, -400, 'a', 'vm', 'vdd', 'vdd') }}
{{ mos('MP2', 300, -400, 'b', 'vm', 'vdd', 'vdd') }}
{{ mos('MP3', 600, -400, 'c', 'vm', 'vdd', 'vdd') }}
{{ mos('MDP', 900, -400, 'vdd', 'vdd', 'vdd', 'vdd') }}
{# PMOS cascodes (gate vbp) #}
{{ mos('MP1C', 0, -250, 'vm', 'vbp', 'a', 'vdd') }}
{{ mos('MP2C', 300, -250, 'g', 'vbp', 'b', 'vdd') }}
{{ mos('MP3C', 600, -250, 'out', 'vbp', 'c', 'vdd') }}
{# NMOS cascodes (gate vbn) #}
{{ mos('MN1C', 0, -100, 'vm', 'vbn', 'p', 'vss') }}
{{ mos('MN2C', 300, -100, 'g', 'vbn', 'q', 'vss') }}
{# NMOS pair: MN1 source on the detector, MN2 source on vss #}
{{ mos('MN1', 0, 50, 'p', 'g', 'det', 'vss') }}
{{ mos('MN2', 300, 50, 'q', 'g', 'vss', 'vss') }}
{# reset switch and its half-size dummy on out #}
{{ mos('MR', 600, 50, 'out', 'rst', 'vss', 'vss') }}
{{ mos('MRD', 900, 50, 'out', 'rstb', 'out', 'vss') }}
{{ mos('MDN', 1200, 50, 'vss', 'vss', 'vss', 'vss') }}
{# integration cap: MIM, cap.m parallel units #}
C {{ '{' }}{{ xs.lib }}{{ xs.cap_symbol }}{{ '}' }} 900 -250 0 0 {{ attrs(xs.cap_params, 'C1', w=cap.w, l=cap.l, m=cap.m) }}
N 900 -280 900 -300 {lab=out}
N 900 -220 900 -200 {lab=cb}
{{ lab(900, -300, 'out', 1) }}
{{ lab(900, -200, 'cb', 1) }}
