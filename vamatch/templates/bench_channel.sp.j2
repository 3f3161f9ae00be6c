* Readout-channel bench (thesis Fig. 3.8 and 3.12), corner {{ corner }}: {{ netlist_kind }} netlist{% if seeds %}, local-mismatch
* Monte Carlo: runs {{ seeds[0] - seed0 }}..{{ seeds[-1] - seed0 }} (setseed {{ seed0 }} + run){% endif %}.
* The channel (signal TDI stage, replica, subtraction, bias) with four detectors on det1..4: each a current
* source i_k and a shunt rdet_k ({{ rdet }} Ohm; {{ open }} Ohm where a case holds the input by its 0 A source alone,
* as the replica's inputs are). Timing, a window of {{ t.tw }} s a cell: cells in reset until {{ t.t0 }} + k x {{ t.tw }} s,
* then each integrates exactly tint = {{ t.tint }} s and transfers in its window; az (offset storage, C_TDI empty)
* opens at {{ t.trt }} s, {{ t.trt_e - t.trt }} s edges, azb closes {{ t.tgap }} s later. The last window ends at {{ t.tend }} s; the
* subtraction samples V_TDI (p1, its amplifier's offset on C_F during az3) until {{ sub.tp1 }} s, p2 puts C_S on
* V_replica from {{ sub.tp2 }} s, and the channel's output is read at {{ sub.tread }} s. Switch edges {{ t.tedge }} s, gates 0 / {{ vdd }} V.
* g2 high selects the 920 fF setting (a second C_int per cell and a second C_TDI).
{% if seeds %}
* Monte Carlo: every case of run j re-seeds (setseed) before its reset, so the cases of one run share
* one draw of the kits' mismatch (devices and MIM); ngspice's `reset` re-draws from the seed.
{% endif %}
{{ models }}
.include {{ netlist }}
* ngspice puts GMIN (default 1e-12 S) across every pn junction: pA at volts, which the cells' nA loops turn
* into detector bias and which would discharge the floating plates between their switch edges.
.option gmin=1e-15
* charge bookkeeping of a switched-capacitor channel: tight tolerances
.option {{ options }}
XC vdd vdda vdds vddb 0 vref vro iref det1 det2 det3 det4
+ rst1 rst2 rst3 rst4 rstb1 rstb2 rstb3 rstb4
+ s1_1 s1_2 s1_3 s1_4 s1b_1 s1b_2 s1b_3 s1b_4
+ s2_1 s2_2 s2_3 s2_4 s2b_1 s2b_2 s2b_3 s2b_4
+ az azb azp az3 az3b p1 p1b p2 p2b g2 g2b out channel
* supplies: the cells (vdd), the two TDI amplifiers (vdda), the subtraction's (vdds), the bias (vddb)
Vdd vdd 0 {{ vdd }}
Vdda vdda 0 {{ vdd }}
Vdds vdds 0 {{ vdd }}
Vddb vddb 0 {{ vdd }}
* V+ and the output reference: pins (the array's shared references), sources here
Vref vref 0 {{ vref }}
Vro vro 0 {{ vro }}
* the channel's ONE reference current, drawn out of its iref pin
Iref iref 0 {{ iref }}
* the next stage's input
Cload out 0 {{ cload }}
{% for k in range(1, 5) %}
Idet{{ k }} det{{ k }} 0 {i{{ k }}}
Rdet{{ k }} det{{ k }} 0 {rsh}
{% endfor %}
{% for c in t.cells %}
{% for node, wave in c.sources %}
V{{ node }} {{ node }} 0 pwl({{ wave }})
{% endfor %}
{% endfor %}
Vaz az 0 pwl(0 {{ vdd }} {{ t.trt }} {{ vdd }} {{ t.trt_e }} 0)
Vazb azb 0 pwl(0 0 {{ sub.tazb }} 0 {{ sub.tazb_e }} {{ vdd }})
Vazp azp 0 pwl(0 {{ vdd }} {{ sub.tazb }} {{ vdd }} {{ sub.tazb_e }} 0)
Vaz3 az3 0 pwl(0 {{ vdd }} {{ sub.taz3 }} {{ vdd }} {{ sub.taz3_e }} 0)
Vaz3b az3b 0 pwl(0 0 {{ sub.taz3b }} 0 {{ sub.taz3b_e }} {{ vdd }})
Vp1 p1 0 pwl(0 {{ vdd }} {{ sub.tp1 }} {{ vdd }} {{ sub.tp1_e }} 0)
Vp1b p1b 0 pwl(0 0 {{ sub.tp1 }} 0 {{ sub.tp1_e }} {{ vdd }})
Vp2 p2 0 pwl(0 0 {{ sub.tp2 }} 0 {{ sub.tp2_e }} {{ vdd }})
Vp2b p2b 0 pwl(0 {{ vdd }} {{ sub.tp2 }} {{ vdd }} {{ sub.tp2_e }} 0)
Vg2 g2 0 {g2v}
Vg2b g2b 0 {{ '{' }}{{ vdd }} - g2v{{ '}' }}
.param i1=0 i2=0 i3=0 i4=0 rsh={{ rdet }} g2v=0 tw1={{ t.tw }} en=1
{% if probe %}
* sensitivity probes: a gate shift and the width and length of each probed device, as parameters
.param {{ probe | join(' ') }}
{% endif %}
* Start-up ({{ hold }}): each case guides every signal cell's loop nodes to the operating point of its own current
* while ngspice solves the operating point, found beforehand by DC runs of one cell alone in reset with its
* shunt (a sweep down to 0 A for no light: it follows the biased branch);
* an open input (no shunt, 0 A) at the off state of a cell alone with its input open; the replica's cells
* always so, and always held (.ic).
.param{% for k in range(1, 5) %}{% for n in seed.nodes %} ns_{{ n }}_{{ k }}=0{% endfor %}{% endfor %}

{% for k in range(1, 5) %}
.{{ hold }}{% for n in seed.nodes %} v({{ 'det%d' % k if n == 'det' else 'xc.xs.x%d.%s' % (k, n) }})={ns_{{ n }}_{{ k }}}{% endfor %}

{% endfor %}
{% for k in range(1, 5) %}
.ic{% for n in seed.nodes %} v({{ 'xc.rdet%d' % k if n == 'det' else 'xc.xr.x%d.%s' % (k, n) }})={{ seed.at.open[n] }}{% endfor %}

{% endfor %}
.control
{% for r in (seeds or [none]) %}
{% set rl = loop.index0 %}
{% for c in cases %}
* {{ 'run %d, ' % (r - seed0) if r is not none else '' }}case {{ loop.index0 }}: {{ c.what }}
{% set n = ('%d_%d' % (rl, loop.index0)) if r is not none else loop.index0 %}
alterparam i1={{ c.i[0] }}
alterparam i2={{ c.i[1] }}
alterparam i3={{ c.i[2] }}
alterparam i4={{ c.i[3] }}
alterparam rsh={{ c.rsh }}
alterparam g2v={{ c.g2 }}
{% for k, v in c.params.items() %}
alterparam {{ k }}={{ v }}
{% endfor %}
{% for k in range(1, 5) %}
{% for nd in seed.nodes %}
alterparam ns_{{ nd }}_{{ k }}={{ seed.at[c.seed[k - 1]][nd] }}
{% endfor %}
{% endfor %}
{% if r is not none %}
setseed {{ r }}
{% endif %}
reset
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
{% if raw %}
write {{ raw.format(k=n) }} {{ waves | join(' ') }}
{% endif %}
meas tran v_{{ n }} find v(out) at={{ sub.tread }}
meas tran vt_{{ n }} find v(xc.vtdi) at={{ sub.tread }}
meas tran vr_{{ n }} find v(xc.vrep) at={{ sub.tread }}
{% if r is none %}
meas tran vt0_{{ n }} find v(xc.vtdi) at={{ t.ws0 }}
meas tran vr0_{{ n }} find v(xc.vrep) at={{ t.ws0 }}
meas tran vmax_{{ n }} max v(out) from=0 to={{ sub.tread }}
meas tran vtmax_{{ n }} max v(xc.vtdi) from=0 to={{ sub.tread }}
meas tran vislmin_{{ n }} min v(xc.xs.isl) from={{ t.ws0 }} to={{ sub.tread }}
meas tran vsgmin_{{ n }} min v(xc.xd.sg) from={{ sub.tp1 }} to={{ sub.tread }}
{% for s in supplies %}
meas tran i{{ s }}_{{ n }} avg i(v{{ s }}) from={{ t.ws0 }} to={{ sub.tread }}
{% endfor %}
{% for m in ['vt0', 'vr0', 'vmax', 'vtmax', 'vislmin', 'vsgmin'] + supplies_i %}
echo "RES {{ m }}_{{ n }} $&{{ m }}_{{ n }}"
{% endfor %}
{% endif %}
{% if c.steps %}
* V_TDI before each cell's transfer and after the last: each cell's own charge on C_TDI
{% for k in range(4) %}
meas tran vw{{ k }}_{{ n }} find v(xc.vtdi) at={{ t.cells[k].ws }}
echo "RES vw{{ k }}_{{ n }} $&vw{{ k }}_{{ n }}"
{% endfor %}
meas tran vw4_{{ n }} find v(xc.vtdi) at={{ sub.tp1 }}
echo "RES vw4_{{ n }} $&vw4_{{ n }}"
{% endif %}
{% if c.det %}
* detector nodes in the middle of each cell's integration (a starved input sits at -i x rdet)
{% for k in range(1, 5) %}
meas tran vd{{ k }}_{{ n }} find v(det{{ k }}) at={{ t.cells[k - 1].trel + t.tint / 2 }}
echo "RES vd{{ k }}_{{ n }} $&vd{{ k }}_{{ n }}"
{% endfor %}
{% endif %}
{% for m in ['v', 'vt', 'vr'] %}
echo "RES {{ m }}_{{ n }} $&{{ m }}_{{ n }}"
{% endfor %}
{% endfor %}
{% endfor %}
.endc
.end
