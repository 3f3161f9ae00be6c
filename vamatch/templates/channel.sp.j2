{#- rendered by vamatch/blocks/channel.py netlist(): kit, p (the channel's parameter view: switches,
    ctdi, cos, cs, cell_cap, bias devices), ext (schematic diffusion length of the switches, um, or none) -#}
* {{ kit.name }} readout channel (thesis 3.3.2-3.3.3, Fig. 3.8 and 3.12, eq. 3.4, 3.7, 3.8), rendered by vamatch
* Built of the blocks' own subckts: cmi_cell (the unit cell), tdi_amp (the TDI amplifier, also the
* subtraction's). Three subckts of its own:
*   tdi_az    a TDI summing stage: four cells, S1/S2 with dummies, C_TDI, the amplifier with its input
*             offset stored on C_OS (autozero), the 920 fF setting (g2);
*   chan_sub  the subtraction V_out = V_TDI - V_replica + V_ro, an offset-compensated switched-capacitor
*             stage (its own amplifier's offset stored on C_F);
*   chan_bias the cells' cascode biases vbn/vbp and the three amplifiers' bias currents, off ONE pin iref.
* channel = a signal tdi_az (detectors on det1..4) + a replica tdi_az (its four inputs open: zero
* current; the same switches, dummies and phases) + chan_sub + chan_bias.
*
* Offset cancellation (Enz and Temes, Proc. IEEE 1996, input offset storage): during az the amplifier
* is in unity feedback (MAZ: ina to out), the island isl and C_TDI's output-side plate ct are held on
* V+ (MIS, MCR), so C_OS holds the amplifier's offset and C_TDI is empty. When az opens and azb closes
* MCO (ct to out), the loop holds ina at V+ + Vos, hence the island at V+ exactly: every transfer
* moves C_int V_int + C_p V+ and nothing of Vos, and the output starts from V+ (no 1 x Vos either).
* What is left is the switches' charge; the replica makes the same and the subtraction removes it.
*
* Dummies (half width, source and drain on the node they guard, on the complementary phase):
*   cells: MRD (in cmi_cell), MD1_k (S1 on cb_k), MD2A_k (S2a on the island, on after S2 opens);
*   stage: MAZD on ina and MISD on isl (gate azb);
*   subtraction: MAZ3D on the virtual ground sg (gate az3b).
* Switches NMOS, gates 0 / vdd, where their nodes stay low (cells, island, V+, offset storage); where a
* node swings to the output's top (C_TDI's plate ct, the outputs the subtraction samples, C_F's plate)
* a transmission gate (NMOS + PMOS `<name>P`, complementary gates): an NMOS alone stops conducting
* above vdd - VT (with body effect about 2.2 V on SKY130), where the output still has to go.
* g2/g2b are static (the gain setting): no dummy.
* layout: loud out vtdi vrep sa sf{% for k in range(1, 5) %} out{{ k }} s1_{{ k }} s1b_{{ k }} s2_{{ k }} s2b_{{ k }} rst{{ k }} rstb{{ k }}{% endfor %} az azb azp az3 az3b p1 p1b p2 p2b
{% macro sw(name, d, g, s, w) -%}
{%- set dv = kit.devices[kit.switch_n] -%}
{{ dv.inst.format(name=name, d=d, g=g, s=s, b='vss', w=w, l=p.switches.l, m=1) }}
{%- if ext %} AD={{ '%.4g' % (w * ext) }} AS={{ '%.4g' % (w * ext) }} PD={{ '%.4g' % (2 * (w + ext)) }} PS={{ '%.4g' % (2 * (w + ext)) }}{% endif %}
{%- endmacro %}
{% macro tg(name, a, gn, gp, b, wn, wp, bp) -%}
{{ sw(name, a, gn, b, wn) }}
{{ kit.devices[kit.switch_p].inst.format(name=name + 'P', d=a, g=gp, s=b, b=bp, w=wp, l=p.switches.l, m=1) }}
{%- if ext %} AD={{ '%.4g' % (wp * ext) }} AS={{ '%.4g' % (wp * ext) }} PD={{ '%.4g' % (2 * (wp + ext)) }} PS={{ '%.4g' % (2 * (wp + ext)) }}{% endif %}
{%- endmacro %}
{% macro dev(name, d, g, s, b) -%}
{%- set q = p.bias.devices[name] -%}
{{ kit.devices[q.dev].inst.format(name=name, d=d, g=g, s=s, b=b, w=q.w, l=q.l, m=q.m) }}
{%- endmacro %}
{% macro cap(name, a, b, c) -%}
{{ kit.cap.inst.format(name=name, p=a, n=b, w=c.w, l=c.l, m=c.m) }}
{%- endmacro %}

{% macro stage(name) %}
.subckt {{ name }} vdd vdda vss vref iref vbp vbn{% for k in range(1, 5) %} det{{ k }}{% endfor %}

+{% for k in range(1, 5) %} rst{{ k }}{% endfor %}{% for k in range(1, 5) %} rstb{{ k }}{% endfor %}

+{% for k in range(1, 5) %} s1_{{ k }}{% endfor %}{% for k in range(1, 5) %} s1b_{{ k }}{% endfor %}

+{% for k in range(1, 5) %} s2_{{ k }}{% endfor %}{% for k in range(1, 5) %} s2b_{{ k }}{% endfor %}

+ az azb azp g2 g2b out
{% for k in range(1, 5) %}
* cell {{ k }}: C1 (in the cell) out{{ k }} -> cb{{ k }}; C2 out{{ k }} -> cg{{ k }}, joined to cb{{ k }} by MG_{{ k }} at 920 fF (g2 high),
* shorted by MGB_{{ k }} at 460 fF (g2b high: no floating plate)
X{{ k }} vdd vss det{{ k }} out{{ k }} vbp vbn rst{{ k }} rstb{{ k }} cb{{ k }} cmi_cell
{{ cap('C2_%d' % k, 'out%d' % k, 'cg%d' % k, p.cell_cap) }}
{{ sw('MG_%d' % k, 'cg%d' % k, 'g2', 'cb%d' % k, p.switches.w_gain) }}
{{ sw('MGB_%d' % k, 'cg%d' % k, 'g2b', 'out%d' % k, p.switches.w) }}
{{ sw('MS1_%d' % k, 'cb%d' % k, 's1_%d' % k, 'vss', p.switches.w) }}
{{ sw('MD1_%d' % k, 'cb%d' % k, 's1b_%d' % k, 'cb%d' % k, p.switches.dummy_w) }}
{{ sw('MS2A_%d' % k, 'cb%d' % k, 's2_%d' % k, 'isl', p.switches.w) }}
{{ sw('MD2A_%d' % k, 'isl', 's2b_%d' % k, 'isl', p.switches.dummy_w) }}
{{ sw('MS2B_%d' % k, 'out%d' % k, 's2_%d' % k, 'vref', p.switches.w) }}
{% endfor %}
* the integrator: C_TDI from the island to ct (on out through MCO, on V+ during az); the second C_TDI
* (CT2, joined by MGT at the second setting, so the output holds cint[1] / cint[0] times the charge: gain ratio
* C_TDI / (C_TDI + CT2), 0.5 at 460/920 fF; shorted to the island by MGTB at the first)
{{ cap('CT', 'isl', 'ct', p.ctdi) }}
{{ cap('CT2', 'isl', 'ct2', p.ct2) }}
{{ tg('MGT', 'ct2', 'g2', 'g2b', 'ct', p.switches.w_gain, p.switches.wp_gain, 'vdda') }}
{{ sw('MGTB', 'ct2', 'g2b', 'isl', p.switches.w) }}
* offset storage: C_OS between the island and the amplifier's inverting input ina
{{ cap('COS', 'isl', 'ina', p.cos) }}
{{ sw('MAZ', 'ina', 'az', 'out', p.switches.w) }}
{{ sw('MAZD', 'ina', 'azb', 'ina', p.switches.dummy_w) }}
{{ sw('MIS', 'isl', 'az', 'vref', p.switches.w) }}
{{ sw('MISD', 'isl', 'azb', 'isl', p.switches.dummy_w) }}
{{ sw('MCR', 'ct', 'az', 'vref', p.switches.w) }}
{{ tg('MCO', 'ct', 'azb', 'azp', 'out', p.switches.w_gain, p.switches.wp_gain, 'vdda') }}
XA vdda vss vref ina out iref tdi_amp
.ends {{ name }}
{% endmacro %}
{{ stage('tdi_az') }}

* the subtraction: during az3 the amplifier is in unity feedback (MAZ3: sg to out) and C_F's plate sf
* sits on V_ro, so C_F stores the amplifier's offset; during p1 C_S samples V_TDI onto sg. Then az3
* opens (first: sg's charge is set while the input plate is still driven), p1 opens, and p2 puts C_S
* on V_replica and C_F's plate on out: V_out = V_ro + (C_S / C_F) (V_TDI - V_replica), no Vos.
.subckt chan_sub vdds vss vro vtdi vrep az3 az3b p1 p1b p2 p2b iref out
{{ cap('CS', 'sa', 'sg', p.cs) }}
{{ cap('CF', 'sg', 'sf', p.cs) }}
{{ tg('MI1', 'vtdi', 'p1', 'p1b', 'sa', p.switches.w, p.switches.wp, 'vdds') }}
{{ tg('MI2', 'vrep', 'p2', 'p2b', 'sa', p.switches.w, p.switches.wp, 'vdds') }}
{{ sw('MAZ3', 'sg', 'az3', 'out', p.switches.w) }}
{{ sw('MAZ3D', 'sg', 'az3b', 'sg', p.switches.dummy_w) }}
{{ sw('MFR', 'sf', 'p1', 'vro', p.switches.w) }}
{{ tg('MFO', 'sf', 'p2', 'p2b', 'out', p.switches.w_gain, p.switches.wp_gain, 'vdds') }}
XA vdds vss vro sg out iref tdi_amp
.ends chan_sub

* the bias: iref is drawn out of the pin through the PMOS diode MBP0; MBP1/MBP2 copy it into the NMOS
* diode MBN0 and the vbn diode MCN; MBN1..3 sink each amplifier's reference current out of its iref
* pin (its own PMOS diode), MBN4 sinks the vbp diode MCP's. MCN and MCP take the cascodes' length, so
* their VGS follows the cascodes' threshold over the corners.
.subckt chan_bias vddb vss iref vbn vbp ia1 ia2 ia3
{{ dev('MBP0', 'iref', 'iref', 'vddb', 'vddb') }}
{{ dev('MBP1', 'bn', 'iref', 'vddb', 'vddb') }}
{{ dev('MBP2', 'vbn', 'iref', 'vddb', 'vddb') }}
{{ dev('MBN0', 'bn', 'bn', 'vss', 'vss') }}
{{ dev('MBN1', 'ia1', 'bn', 'vss', 'vss') }}
{{ dev('MBN2', 'ia2', 'bn', 'vss', 'vss') }}
{{ dev('MBN3', 'ia3', 'bn', 'vss', 'vss') }}
{{ dev('MBN4', 'vbp', 'bn', 'vss', 'vss') }}
{{ dev('MCN', 'vbn', 'vbn', 'vss', 'vss') }}
{{ dev('MCP', 'vbp', 'vbp', 'vddb', 'vddb') }}
.ends chan_bias

.subckt channel vdd vdda vdds vddb vss vref vro iref{% for k in range(1, 5) %} det{{ k }}{% endfor %}

+{% for k in range(1, 5) %} rst{{ k }}{% endfor %}{% for k in range(1, 5) %} rstb{{ k }}{% endfor %}

+{% for k in range(1, 5) %} s1_{{ k }}{% endfor %}{% for k in range(1, 5) %} s1b_{{ k }}{% endfor %}

+{% for k in range(1, 5) %} s2_{{ k }}{% endfor %}{% for k in range(1, 5) %} s2b_{{ k }}{% endfor %}

+ az azb azp az3 az3b p1 p1b p2 p2b g2 g2b out
XS vdd vdda vss vref ia1 vbp vbn{% for k in range(1, 5) %} det{{ k }}{% endfor %}{% for k in range(1, 5) %} rst{{ k }}{% endfor %}{% for k in range(1, 5) %} rstb{{ k }}{% endfor %}{% for k in range(1, 5) %} s1_{{ k }}{% endfor %}{% for k in range(1, 5) %} s1b_{{ k }}{% endfor %}{% for k in range(1, 5) %} s2_{{ k }}{% endfor %}{% for k in range(1, 5) %} s2b_{{ k }}{% endfor %} az azb azp g2 g2b vtdi tdi_az
* the replica: its detector inputs rdet1..4 are open (zero current)
XR vdd vdda vss vref ia2 vbp vbn{% for k in range(1, 5) %} rdet{{ k }}{% endfor %}{% for k in range(1, 5) %} rst{{ k }}{% endfor %}{% for k in range(1, 5) %} rstb{{ k }}{% endfor %}{% for k in range(1, 5) %} s1_{{ k }}{% endfor %}{% for k in range(1, 5) %} s1b_{{ k }}{% endfor %}{% for k in range(1, 5) %} s2_{{ k }}{% endfor %}{% for k in range(1, 5) %} s2b_{{ k }}{% endfor %} az azb azp g2 g2b vrep tdi_az
XD vdds vss vro vtdi vrep az3 az3b p1 p1b p2 p2b ia3 out chan_sub
XB vddb vss iref vbn vbp ia1 ia2 ia3 chan_bias
.ends channel
