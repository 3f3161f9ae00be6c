v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
{#
  {{ kit.name }} TDI amplifier as an xschem schematic, rendered by vamatch. Same topology and nets
  as tdi_amp.sp.j2 (the SPICE view is the reference; tests/test_xschem.py compares the two with
  netgen). Drawn as the cell's view is: every pin a stub and a lab_pin, nets joined by name.
  Rows: PMOS reference, tail and source; PMOS input pair and dummies; NMOS mirror, second stage,
  nulling element and dummies; the Miller cap on the right.
#}
{% from "xschem_lib.j2" import attrs, lab, mos with context %}
{# ports in the subckt order of tdi_amp.sp.j2: vdd vss inp inn out iref #}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=iref}
{{ mos('MPB', 0, -400, 'iref', 'iref', 'vdd', 'vdd') }}
{{ mos('MP5', 300, -400, 'tail', 'iref', 'vdd', 'vdd') }}
{{ mos('MP7', 600, -400, 'out', 'iref', 'vdd', 'vdd') }}
{{ mos('MP1', 0, -250, 'y', 'inn', 'tail', 'vdd') }}
{{ mos('MP2', 300, -250, 'x', 'inp', 'tail', 'vdd') }}
{{ mos('MDP', 600, -250, 'vdd', 'vdd', 'vdd', 'vdd') }}
{{ mos('MN3', 0, -100, 'y', 'y', 'vss', 'vss') }}
{{ mos('MN4', 300, -100, 'x', 'y', 'vss', 'vss') }}
{{ mos('MN6', 600, -100, 'out', 'x', 'vss', 'vss') }}
{{ mos('MNZ', 900, -100, 'z', 'vdd', 'x', 'vss') }}
{{ mos('MDN', 1200, -100, 'vss', 'vss', 'vss', 'vss') }}
{# Miller cap: MIM, cap.m parallel units; top plate z, bottom plate out #}
C {{ '{' }}{{ xs.lib }}{{ xs.cap_symbol }}{{ '}' }} 900 -250 0 0 {{ attrs(xs.cap_params, 'CC', w=cap.w, l=cap.l, m=cap.m) }}
N 900 -280 900 -300 {lab=z}
N 900 -220 900 -200 {lab=out}
{{ lab(900, -300, 'z', 1) }}
{{ lab(900, -200, 'out', 1) }}
