{#- rendered by vamatch/benches/tdi_stage.py stage_netlist(): kit, switches (sizing/tdi.py: w, l, dummy_w),
    ctdi (MIM w, l, m), ext (schematic diffusion
    length of the switches, um, or none where the kit's model computes AS/AD) #}
* {{ kit.name }} TDI summing stage (thesis 3.3.2, Fig. 3.8, eq. 3.4), rendered by vamatch
* Four CMI unit cells X1..X4 (cmi_cell: integration capacitor C1 from the cell's out_k to its bottom
* plate cb_k) share one switched-capacitor integrator: the amplifier XA (tdi_amp, inp = vref,
* inn = the island `isl`) with C_TDI (CT) from isl to out.
* Per cell k:
*   MS1_k  cb_k -> vss   gate s1_k : on while the cell integrates (bottom plate on ground)
*   MS2A_k cb_k -> isl   gate s2_k : on during the cell's transfer
*   MS2B_k out_k -> vref gate s2_k : on during the cell's transfer (top plate on V+)
* With S1 open and S2 closed both plates of C1 end at V+ and the island takes C1 V_int + C_p V+
* (C_p: all of cb_k's capacitance to AC ground), which the amplifier puts on C_TDI (eq. 3.4).
* Half-size dummy switches (source and drain on the node they guard; the gate turns on as the switch
* opens) take back the channel charge a switch releases where it becomes output error:
*   MD1_k  on cb_k, gate s1b_k (S1's release onto the floating bottom plate, which is transferred;
*          on through the transfer, its channel is part of C_p)
*   MD2A_k on isl, gate s2b_k (S2a's release onto the island). s2b_k must not turn the dummy OFF
*          while the island holds the sum: a dummy on the complementary phase of S2 gives its channel
*          to the island as S2 closes and takes it back as S2 opens, net nothing. The bench drives it
*          off until S2_k opens and on until C_TDI's next reset (MRT shorts the island then).
*   MRTD   on isl, gate rtb (the C_TDI reset switch MRT's release onto the island)
* MRT (gate rt) shorts C_TDI (isl to out) before the sum: the amplifier then sits in unity feedback.
* vref is V+, a PIN: the chip's shared bias generator drives it (a bench source here); it takes the
* cells' current while their top plates are held on it. iref is the amplifier's bias pin (a current
* drawn out of it). vdda is the amplifier's supply (tied to vdd on chip; its own pin so its current
* can be read). All switches NMOS, gates 0 / vdd.
{% if ext %}
* Switch drains/sources carry the junction of a contacted diffusion {{ ext }} um long (AD = W x {{ ext }},
* PD = 2 (W + {{ ext }})), as this kit's extraction of the cell's reset switch gives: the kit's model
* leaves AD/AS at 0 in a schematic, and the bottom plate's junctions are part of C_p.
{% endif %}
* layout: loud out{% for k in range(1, 5) %} out{{ k }} s1_{{ k }} s1b_{{ k }} s2_{{ k }} s2b_{{ k }} rst{{ k }} rstb{{ k }}{% endfor %} rt rtb
{% macro sw(name, d, g, s, w) -%}
{%- set dv = kit.devices[kit.switch_n] -%}
{{ dv.inst.format(name=name, d=d, g=g, s=s, b='vss', w=w, l=switches.l, m=1) }}
{%- if ext %} AD={{ '%.4g' % (w * ext) }} AS={{ '%.4g' % (w * ext) }} PD={{ '%.4g' % (2 * (w + ext)) }} PS={{ '%.4g' % (2 * (w + ext)) }}{% endif %}
{%- endmacro %}
.subckt tdi_stage vdd vdda vss vref iref vbp vbn{% for k in range(1, 5) %} det{{ k }}{% endfor %}

+{% for k in range(1, 5) %} rst{{ k }}{% endfor %}{% for k in range(1, 5) %} rstb{{ k }}{% endfor %}

+{% for k in range(1, 5) %} s1_{{ k }}{% endfor %}{% for k in range(1, 5) %} s1b_{{ k }}{% endfor %}

+{% for k in range(1, 5) %} s2_{{ k }}{% endfor %}{% for k in range(1, 5) %} s2b_{{ k }}{% endfor %}

+ rt rtb out
{% for k in range(1, 5) %}
* cell {{ k }}
X{{ k }} vdd vss det{{ k }} out{{ k }} vbp vbn rst{{ k }} rstb{{ k }} cb{{ k }} cmi_cell
{{ sw('MS1_%d' % k, 'cb%d' % k, 's1_%d' % k, 'vss', switches.w) }}
{{ sw('MD1_%d' % k, 'cb%d' % k, 's1b_%d' % k, 'cb%d' % k, switches.dummy_w) }}
{{ sw('MS2A_%d' % k, 'cb%d' % k, 's2_%d' % k, 'isl', switches.w) }}
{{ sw('MD2A_%d' % k, 'isl', 's2b_%d' % k, 'isl', switches.dummy_w) }}
{{ sw('MS2B_%d' % k, 'out%d' % k, 's2_%d' % k, 'vref', switches.w) }}
{% endfor %}
* the integrator: C_TDI (top plate on the island, bottom plate on the driven out), its reset switch
* and dummy, the amplifier
{{ kit.cap.inst.format(name='CT', p='isl', n='out', w=ctdi.w, l=ctdi.l, m=ctdi.m) }}
{{ sw('MRT', 'isl', 'rt', 'out', switches.w) }}
{{ sw('MRTD', 'isl', 'rtb', 'isl', switches.dummy_w) }}
XA vdda vss vref isl out iref tdi_amp
.ends tdi_stage
