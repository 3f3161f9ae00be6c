{# Macros of the channel's xschem views (imported `with context`: they read kit, xs, p, pins), drawn as
   xschem_lib.j2's `mos` draws: every pin a short stub ending in a lab_pin, nets joined by name. #}
{% from "xschem_lib.j2" import attrs, lab with context %}
{# a symbol of the view's own folder: the kits' xschemrc do not search it (see xschem.py) #}
{% macro ref(cell) -%}
{{ '{' }}tcleval([xschem get current_dirname]/{{ cell }}.sym){{ '}' }}
{%- endmacro %}
{# the ports of a subckt's .sch, in its .subckt order (the order of the symbol's pins) #}
{% macro ports(cell, x, y) -%}
{% for name, dir, px, py in pins[cell] %}
C {{ '{' }}{{ {'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}[dir] }}.sym{{ '}' }} {{ x }} {{ y + 40 * loop.index0 }} 0 0 {name=p{{ loop.index }} lab={{ name }}}
{% endfor %}
{%- endmacro %}
{# a switch of the channel: NMOS (kit.switch_n, bulk vss) unless pmos (kit.switch_p, bulk b), length
   p.switches.l, one unit; D/S 20 up/down (the NMOS symbols have D on top, the PMOS ones S), G 20 left,
   B 20 right: the kits' MOS symbols' pin offsets #}
{% macro sw(name, x, y, d, g, s, w, pmos=false, b='vss') -%}
{%- set dev = kit.switch_p if pmos else kit.switch_n -%}
{%- set top, bot = (s, d) if pmos else (d, s) -%}
C {{ '{' }}{{ xs.lib }}{{ dev }}.sym{{ '}' }} {{ x }} {{ y }} 0 0 {{ attrs(xs.mos_params, name, w=w, l=p.switches.l, m=1, dev=dev) }}
N {{ x + 20 }} {{ y - 30 }} {{ x + 20 }} {{ y - 50 }} {lab={{ top }}}
N {{ x + 20 }} {{ y + 30 }} {{ x + 20 }} {{ y + 50 }} {lab={{ bot }}}
N {{ x - 20 }} {{ y }} {{ x - 40 }} {{ y }} {lab={{ g }}}
N {{ x + 20 }} {{ y }} {{ x + 40 }} {{ y }} {lab={{ b }}}
{{ lab(x + 20, y - 50, top, 1) }}
{{ lab(x + 20, y + 50, bot, 1) }}
{{ lab(x - 40, y, g, 0) }}
{{ lab(x + 40, y, b, 1) }}
{%- endmacro %}
{# a transmission gate between a and b (channel.sp.j2's `tg`): the NMOS `name` (gate gn, width wn) at
   (x, y), the PMOS `name`P (gate gp, width wp, bulk bp) 150 below it; both with D on a, S on b #}
{% macro tg(name, x, y, a, gn, gp, b, wn, wp, bp) -%}
{{ sw(name, x, y, a, gn, b, wn) }}
{{ sw(name ~ 'P', x, y + 150, a, gp, b, wp, pmos=true, b=bp) }}
{%- endmacro %}
{# a MIM of c (w, l in um, m units) from top to bot: the kits' cap symbols have c0 at (0, -30), c1 at (0, 30) #}
{% macro cap(name, x, y, top, bot, c) -%}
C {{ '{' }}{{ xs.lib }}{{ xs.cap_symbol }}{{ '}' }} {{ x }} {{ y }} 0 0 {{ attrs(xs.cap_params, name, w=c.w, l=c.l, m=c.m) }}
N {{ x }} {{ y - 30 }} {{ x }} {{ y - 50 }} {lab={{ top }}}
N {{ x }} {{ y + 30 }} {{ x }} {{ y + 50 }} {lab={{ bot }}}
{{ lab(x, y - 50, top, 1) }}
{{ lab(x, y + 50, bot, 1) }}
{%- endmacro %}
{# an instance of a subckt's symbol; nets: {pin: net} where they differ from the pin's name; open: pins
   whose net is left open on purpose (the replica's detector inputs), marked by a noconn (a `* noconn`
   comment in the netlist): without it xschem's check lists them as `open net` whenever it prints, i.e.
   beside any other error, and netlist() would name that first #}
{% macro inst(cell, name, x, y, nets={}, open=()) -%}
C {{ ref(cell) }} {{ x }} {{ y }} 0 0 {name={{ name }}}
{% for pin, dir, px, py in pins[cell] %}
{% set net = nets.get(pin, pin) %}
{% set ox = px + 20 if px > 0 else px - 20 %}
N {{ x + px }} {{ y + py }} {{ x + ox }} {{ y + py }} {lab={{ net }}}
{{ lab(x + ox, y + py, net, 1 if px > 0 else 0) }}
{% if pin in open %}
C {noconn.sym} {{ x + ox }} {{ y + py }} 0 {{ 0 if px > 0 else 1 }} {name=nc_{{ net }}_{{ (x + ox)|string|replace('-', 'm') }}_{{ (y + py)|string|replace('-', 'm') }}}
{% endif %}
{% endfor %}
{%- endmacro %}
