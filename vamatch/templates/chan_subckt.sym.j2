v {xschem version=3.4.5 file_version=1.2
}
{#
  Symbol of the subckt {{ cell }} for the channel's xschem view, rendered by vamatch (xschem.py,
  channel_schematic). Its pins (B 5 boxes) are written in the .subckt order of the SPICE view: xschem
  writes an instance's nets and the child's .subckt line in this order, and benches instantiate by
  position. Drawn: in/inout pins down the left side, out pins down the right (xschem.symbol_pins, which
  chan_lib.j2's `inst` also reads to put its stubs on them). The schematic is {{ cell }}.sch beside it.
#}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
lvs_format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -{{ body }} -20 {{ body }} -20 {}
L 4 {{ body }} -20 {{ body }} {{ bottom }} {}
L 4 {{ body }} {{ bottom }} -{{ body }} {{ bottom }} {}
L 4 -{{ body }} {{ bottom }} -{{ body }} -20 {}
T {@symname} -{{ body }} -44 0 0 0.3 0.3 {}
T {@name} -{{ body }} {{ bottom + 6 }} 0 0 0.2 0.2 {}
{% for name, dir, x, y in pins %}
{% set inner = x - 20 if x > 0 else x + 20 %}
B 5 {{ x - 2.5 }} {{ y - 2.5 }} {{ x + 2.5 }} {{ y + 2.5 }} {name={{ name }} dir={{ dir }}}
L 4 {{ x }} {{ y }} {{ inner }} {{ y }} {}
T {{ '{' }}{{ name }}{{ '}' }} {{ inner - 4 if x > 0 else inner + 4 }} {{ y - 6 }} 0 {{ 1 if x > 0 else 0 }} 0.15 0.15 {}
{% endfor %}
