* Pelgrom pair Monte Carlo of {{ dev.model }} ({{ models_note }}): one matched pair a geometry,
* A and B alike, drains at {{ vd }} V, source and bulk at {{ vs }} V (saturation, |VDS| = VDD/2).
* Each gate follows g<i> = weak + (strong - weak) v(sel): one two-point `dc` on sel gives both
* biases of one draw. {{ runs }} draws, seed {{ seed }}; each draw appends two rows to {{ out }}
* (sel, then id and gm of A and B per geometry, in the order of the save line).
{{ models }}
{% for g in geoms %}
{% set i = loop.index %}
* geometry {{ i }}: W = {{ g.w }} um, L = {{ g.l }} um, |VGS| {{ g.vw }} / {{ g.vs }} V
{{ dev.inst.format(name='a%d' % i, d='d', g='ga%d' % i, s='s', b='b', w=g.wa, l=g.l, m=1) }}
{{ dev.inst.format(name='b%d' % i, d='d', g='g%d' % i, s='s', b='b', w=g.w, l=g.l, m=1) }}
Vw{{ i }} w{{ i }} 0 {{ g.gw }}
E{{ i }} g{{ i }} w{{ i }} sel 0 {{ g.gs - g.gw }}
{# A's gate source: 0 V (goff of the rows); an offset there shifts A's threshold by exactly that much #}
Vp{{ i }} ga{{ i }} g{{ i }} {{ g.goff }}
{% endfor %}
Vd d 0 {{ vd }}
Vs s 0 {{ vs }}
Vb b 0 {{ vs }}
Vsel sel 0 0
.control
set appendwrite
set wr_singlescale
{# without the mc_source right after setseed the first draw is unseeded (KITNOTES) #}
setseed {{ seed }}
mc_source
let run = 0
while run < {{ runs }}
{#  mc_source builds a new circuit and drops its save list: without a fresh one the op-point
    vectors hold only the last sweep point, read after the analysis #}
  save {{ vectors | join(' ') }}
  dc vsel 0 1 1
  wrdata {{ out }} {{ vectors | join(' ') }}
  mc_source
  let run = run + 1
end
.endc
.end
