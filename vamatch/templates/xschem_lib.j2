{# Macros shared by the xschem views (imported `with context`: they read kit, xs, devs). #}
{# instance attributes: fmt is the kit's `key=value` words, written one a line #}
{% macro attrs(fmt, name) -%}
{name={{ name }}
{{ fmt.format(**kwargs).split() | join('\n') }}
}
{%- endmacro %}
{% macro lab(x, y, net, flip) -%}
C {lab_pin.sym} {{ x }} {{ y }} 0 {{ flip }} {name=l_{{ net }}_{{ x|string|replace('-', 'm') }}_{{ y|string|replace('-', 'm') }} lab={{ net }}}
{%- endmacro %}
{# a MOS with stubs: D/S 20 up/down, G 20 left, B 20 right (pin offsets of the kit symbols:
   D/S at (20, -/+30), G at (-20, 0), B at (20, 0); n has D on top, p has S on top) #}
{% macro mos(name, x, y, d, g, s, b) -%}
{%- set p = devs[name] -%}
{%- set k = kit.devices[p.dev] -%}
{%- set top, bot = (d, s) if k.type == 'n' else (s, d) -%}
C {{ '{' }}{{ xs.lib }}{{ p.dev }}.sym{{ '}' }} {{ x }} {{ y }} 0 0 {{ attrs(xs.mos_params, name, w=p.w, l=p.l, m=p.m, dev=p.dev) }}
N {{ x + 20 }} {{ y - 30 }} {{ x + 20 }} {{ y - 50 }} {lab={{ top }}}
N {{ x + 20 }} {{ y + 30 }} {{ x + 20 }} {{ y + 50 }} {lab={{ bot }}}
N {{ x - 20 }} {{ y }} {{ x - 40 }} {{ y }} {lab={{ g }}}
N {{ x + 20 }} {{ y }} {{ x + 40 }} {{ y }} {lab={{ b }}}
{{ lab(x + 20, y - 50, top, 1) }}
{{ lab(x + 20, y + 50, bot, 1) }}
{{ lab(x - 40, y, g, 0) }}
{{ lab(x + 40, y, b, 1) }}
{%- endmacro %}
