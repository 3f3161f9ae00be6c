* The input loop's lag, corner {{ corner }}: ONE CMI unit cell (the view's cmi_cell), its detector a current
* source in parallel with {{ rdet }} Ohm.
* 1. ac: reset open (rst at 0 V DC), out held at mid swing ({{ vmid }} V) by Vhold through Rhold ({{ rclose }} Ohm
*    here); i(vhold) / i(Idet) from {{ fmin }} to {{ fmax }} Hz at each current, its -3 dB frequency against
*    its lowest-frequency value; waveform in {{ ac_raw.format(k="<k>") }}.
* 2. tran: periodic frames of {{ frame }} s: rst high for {{ treset }} s from each frame's start (edges
*    {{ tedge }} s, the falling one ending at frame start + {{ treset }} s), the cell integrates {{ tint }} s on C_int and v(out)
*    is sampled at the frame's end, where the next frame's reset starts. Rhold is {{ ropen }} Ohm (out free).
*    The photocurrent is a pwl that steps (in {{ tedge }} s) at the start of a frame: ia until frame {{ pre }},
*    ib until the case's second step (t2), ic after. Waveform of case k in {{ tran_raw.format(k="<k>") }}.
* Start-up: the loop nodes of each level are guided (.nodeset) to values found by a DC run first (for no light
* a sweep from {{ seed_zero }} A down to 0 A in {{ seed_steps }} steps: it follows the biased branch), so the
* frames before a step are settled; the first {{ pre }} frames of each case show it.
{{ models }}
.include {{ netlist }}
* ngspice puts GMIN (default 1e-12 S) across every pn junction: pA at volts, which the cell's nA loop turns
* into detector bias.
.option gmin=1e-15
.option {{ options }}
X1 vdd 0 det out vbp vbn rst rstb 0 cmi_cell
Vdd vdd 0 {{ vdd }}
Vbp vbp 0 {{ bias.vbp }}
Vbn vbn 0 {{ bias.vbn }}
* ngspice solves every operating point (the transient's too) on the DC values: rdc = 0 (reset open) for the ac,
* {{ vdd }} (in reset, as the frames start) for the transients
Vrst rst 0 dc {rdc} pwl({{ rst }})
Vrstb rstb 0 dc {{ '{' }}{{ vdd }} - rdc{{ '}' }} pwl({{ rstb }})
Vhold hold 0 {{ vmid }}
Rhold out hold {rhold}
Idet det 0 dc {idc} ac 1 pwl(0 {ia} {{ t1 }} {ia} {{ t1e }} {ib} {t2} {ib} {t2e} {ic})
Rdet det 0 {{ rdet }}
{% if cpar %}
* pre-layout estimate of the out-node layout parasitic (back-annotated from the last extraction); a bench load
Cpar out 0 {{ cpar }}
{% endif %}
.param idc=0 ia=0 ib=0 ic=0 t2=1 t2e=2 rdc=0 rhold={{ rclose }}
.param{% for n in nodes %} ns_{{ n }}=0{% endfor %}

.nodeset{% for n in nodes %} v({{ 'det' if n == 'det' else 'x1.' + n }})={ns_{{ n }}}{% endfor %}

.control
* operating points of the loop (reset open, out at mid swing), echoed and kept (as variables: a vector lives in
* its plot only) for the .nodeset of each case
{% for i in levels %}
{% set j = loop.index0 %}
{% if i %}
dc Idet {{ i }} {{ i }} 1
{% set idx = '' %}
{% else %}
dc Idet {{ seed_zero }} 0 {{ seed_step }}
{% set idx = '[%d]' % seed_steps %}
{% endif %}
{% for n in nodes %}
let s = {{ 'v(det)' if n == 'det' else 'v(x1.' + n + ')' }}{{ idx }}
set s_{{ n }}_{{ j }} = $&s
echo "RES s_{{ n }}_{{ j }} $s_{{ n }}_{{ j }}"
{% endfor %}
{% endfor %}
{% for i in levels %}
{% set j = loop.index0 %}
* ac at {{ i }} A
{% for n in nodes %}
alterparam ns_{{ n }}=$s_{{ n }}_{{ j }}
{% endfor %}
alterparam idc={{ i }}
alterparam rhold={{ rclose }}
alterparam rdc=0
reset
ac dec {{ ppd }} {{ fmin }} {{ fmax }}
write {{ ac_raw.format(k=j) }} i(vhold) v(det)
let m_{{ j }} = mag(i(vhold))
let m0_{{ j }} = m_{{ j }}[0]
let m3_{{ j }} = m0_{{ j }} / sqrt(2)
meas ac f3_{{ j }} when m_{{ j }}=$&m3_{{ j }} fall=1
echo "RES m0_{{ j }} $&m0_{{ j }}"
echo "RES f3_{{ j }} $&f3_{{ j }}"
{% endfor %}
{% for c in cases %}
{% set k = loop.index0 %}
* case {{ k }} ({{ c.key }}): {{ c.ia }} A, {{ c.ib }} A from frame {{ pre }}, {{ c.ic }} A from frame {{ c.n2 }}; {{ c.frames }} frames
{% for n in nodes %}
alterparam ns_{{ n }}=$s_{{ n }}_{{ levels.index(c.ia) }}
{% endfor %}
alterparam idc={{ c.ia }}
alterparam ia={{ c.ia }}
alterparam ib={{ c.ib }}
alterparam ic={{ c.ic }}
alterparam t2={{ c.t2 }}
alterparam t2e={{ c.t2e }}
alterparam rhold={{ ropen }}
alterparam rdc={{ vdd }}
reset
tran {{ tstep }} {{ c.tstop }} 0 {{ tmax }}
write {{ tran_raw.format(k=k) }} v(out) v(det) v(rst)
{% for s in c.samples %}
meas tran v_{{ k }}_{{ loop.index0 }} find v(out) at={{ s }}
echo "RES v_{{ k }}_{{ loop.index0 }} $&v_{{ k }}_{{ loop.index0 }}"
{% endfor %}
{% endfor %}
.endc
.end
