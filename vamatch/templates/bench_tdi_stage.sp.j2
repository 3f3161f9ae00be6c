* TDI summing-stage bench (thesis Fig. 3.8), corner {{ corner }}: {{ netlist_kind }} netlist.
* Four CMI cells, each a detector current source in parallel with {{ rdet }} Ohm, share the stage's integrator.
* Timing (one cell k = 0..3 a window of {{ t.tw }} s): the cells are in reset until t_k = {{ t.t0 }} + k x {{ t.tw }};
* cell k then integrates exactly tint = {{ t.tint }} s (reset edge to S1 edge), S1_k opens ({{ t.tedge }} s edges),
* after a {{ t.tgap }} s gap S2_k closes for the window less the edges and gaps, opens {{ t.tgap }} s before the window
* ends, then S1_k closes again and the cell goes back to reset. C_TDI's reset (rt) opens at {{ t.trt }} s,
* before the first transfer. The four transfers follow one another. V_TDI is v(out) at {{ t.tread }} s, {{ t.thold }} s
* after the last window ends ({{ t.tend }} s: vend), the amplifier then settled from the last S2's release.
* Each case sets the four detector currents i1..i4, V+ (vp), cell 1's window length (tw1) and whether
* cells 2..4 transfer at all (en: 0 in the one-transfer settling case, where cell 1 alone transfers over a
* long window).
* Each case writes its waveform to {{ raw.format(k="<k>") }} beside this deck, so the figures can be recomputed
* without the meas lines; each meas is named as its RES line (meas prints 7 digits, echo 6).
{{ models }}
.include {{ netlist }}
* ngspice puts GMIN (default 1e-12 S) across every pn junction: pA at volts, which the cells' nA loops turn
* into detector bias and which would discharge the floating bottom plates between their switch edges.
.option gmin=1e-15
{% if options %}
* charge bookkeeping of a switched-capacitor sum: tight tolerances (a V+ slope of 1e-4 is 5 uV of V_TDI)
.option {{ options }}
{% endif %}
Xstage vdd vdda 0 vref iref vbp vbn det1 det2 det3 det4
+ rst1 rst2 rst3 rst4 rstb1 rstb2 rstb3 rstb4
+ s1_1 s1_2 s1_3 s1_4 s1b_1 s1b_2 s1b_3 s1b_4
+ s2_1 s2_2 s2_3 s2_4 s2b_1 s2b_2 s2b_3 s2b_4
+ rt rtb out tdi_stage
* supplies: the cells (vdd) and the amplifier (vdda) apart, so each current can be read
Vdd vdd 0 {{ vdd }}
Vdda vdda 0 {{ vdd }}
Vbp vbp 0 {{ bias.vbp }}
Vbn vbn 0 {{ bias.vbn }}
* V+: a pin reference (the chip's bias generator), a source here
Vref vref 0 {vp}
* the amplifier's bias: {{ iref }} A drawn out of its iref pin
Iref iref 0 {{ iref }}
* the next stage's input
Cload out 0 {{ cload }}
{% for k in range(1, 5) %}
Idet{{ k }} det{{ k }} 0 {i{{ k }}}
Rdet{{ k }} det{{ k }} 0 {{ rdet }}
{% endfor %}
* switch phases (0 / {{ vdd }} V): rstb_k and s1b_k are vdd minus rst_k and s1_k; s2b_k, the gate of S2a_k's
* dummy, is {{ t.dummy_phase_text }}
{% for k in range(1, 5) %}
{% for node, wave in t.cells[k - 1].sources %}
V{{ node }} {{ node }} 0 pwl({{ wave }})
{% endfor %}
{% endfor %}
Vrt rt 0 pwl(0 {{ vdd }} {{ t.trt }} {{ vdd }} {{ t.trt_e }} 0)
Vrtb rtb 0 pwl(0 0 {{ t.trt }} 0 {{ t.trt_e }} {{ vdd }})
.param i1=0 i2=0 i3=0 i4=0 vp={{ vref }} tw1={{ t.tw }} en=1
* Start-up. With no light a cell's loop carries only V(det)/Rdet (tens of pA), and the all-zero-current
* state is a second DC solution that the operating point may land on (IHP ss did, for the zero-input case
* only: those cells then drifted for microseconds and integrated other than in the other cases; a .nodeset
* did not hold it). So the loop's node voltages are found at each current the cases use, cell 1 alone: a lit
* operating point is unique; at 0 A a DC sweep from {{ seed.zero_from }} A down in {{ seed.zero_steps }} steps follows the biased
* branch. Each case holds every cell's loop nodes at the values for that cell's current while ngspice finds
* the operating point (.ic): the cells start in their own equilibrium.
* (The sweep's values go to control variables (set): a vector lives in the dc plot, which later cases leave.)
.param{% for k in range(1, 5) %}{% for n in seed.nodes %} ns_{{ n }}_{{ k }}=0{% endfor %}{% endfor %}

{% for k in range(1, 5) %}
.ic{% for n in seed.nodes %} v({{ 'det%d' % k if n == 'det' else 'xstage.x%d.%s' % (k, n) }})={ns_{{ n }}_{{ k }}}{% endfor %}

{% endfor %}
.control
{% for j, start, step, idx in seed.points %}
dc Idet1 {{ start }} {{ seed.currents[j] }} {{ step }}
{% for n in seed.nodes %}
let s_{{ n }}_{{ j }} = v({{ 'det1' if n == 'det' else 'xstage.x1.%s' % n }}){{ '[%d]' % idx if idx is not none else '' }}
set s_{{ n }}_{{ j }} = "$&s_{{ n }}_{{ j }}"
{% endfor %}
echo "RES seed_det_{{ j }} $&s_det_{{ j }}"
echo "RES seed_g_{{ j }} $&s_g_{{ j }}"
{% endfor %}
{% for c in cases %}
* case {{ loop.index0 }}: {{ c.what }}
alterparam i1={{ c.i[0] }}
alterparam i2={{ c.i[1] }}
alterparam i3={{ c.i[2] }}
alterparam i4={{ c.i[3] }}
alterparam vp={{ c.vp }}
alterparam tw1={{ c.tw1 }}
alterparam en={{ c.en }}
{% for k in range(1, 5) %}
{% for n in seed.nodes %}
alterparam ns_{{ n }}_{{ k }} = $s_{{ n }}_{{ c.seed[k - 1] }}
{% endfor %}
{% endfor %}
reset
{% if save %}
* reset re-loads the circuit and drops the save list: save again after each one
save all {{ save | join(' ') }}
{% endif %}
tran {{ c.tstep }} {{ c.tstop }} 0 {{ c.tmax }}
write {{ raw.format(k=loop.index0) }} {{ waves | join(' ') }}
{% set n = loop.index0 %}
meas tran v_{{ n }} find v(out) at={{ c.tread }}
meas tran vend_{{ n }} find v(out) at={{ c.tend }}
meas tran vmax_{{ n }} max v(out) from=0 to={{ c.tread }}
meas tran isup_{{ n }} avg i(vdd) from={{ c.tsum }} to={{ c.tread }}
meas tran isupa_{{ n }} avg i(vdda) from={{ c.tsum }} to={{ c.tread }}
meas tran visl_{{ n }} find v(xstage.isl) at={{ c.tread }}
* the bottom plate and the island must not forward-bias a junction: S2 closing kicks the island by
* (V_int - V+) C_int / (C_int + C_TDI + ...)
meas tran vcbmin_{{ n }} min v(xstage.cb1) from={{ t.trt }} to={{ c.tread }}
meas tran vislmin_{{ n }} min v(xstage.isl) from={{ t.ws0 }} to={{ c.tread }}
{% for k in range(1, 5) %}
meas tran vo{{ k }}_{{ n }} find v(xstage.out{{ k }}) at={{ t.cells[k - 1].ws }}
echo "RES vo{{ k }}_{{ n }} $&vo{{ k }}_{{ n }}"
{% endfor %}
{% for m in ['v', 'vend', 'vmax', 'isup', 'isupa', 'visl', 'vcbmin', 'vislmin'] %}
echo "RES {{ m }}_{{ n }} $&{{ m }}_{{ n }}"
{% endfor %}
{% if c.settle %}
* one transfer: cell 1 alone over a long window; the step, the final value, settling and slew
meas tran vpre_{{ n }} find v(out) at={{ c.tclose }}
meas tran vfin_{{ n }} find v(out) at={{ c.tfinal }}
let step_{{ n }} = vfin_{{ n }} - vpre_{{ n }}
let band_{{ n }} = {{ settle }} * abs(step_{{ n }})
let hi_{{ n }} = vfin_{{ n }} + band_{{ n }}
let lo_{{ n }} = vfin_{{ n }} - band_{{ n }}
* the last time v(out) crosses either edge of the band (S2 closing when it never does)
let thi_{{ n }} = {{ c.tclose }}
let tlo_{{ n }} = {{ c.tclose }}
meas tran thi_{{ n }} when v(out)=$&hi_{{ n }} cross=LAST from={{ c.tclose }} to={{ c.tfinal }}
meas tran tlo_{{ n }} when v(out)=$&lo_{{ n }} cross=LAST from={{ c.tclose }} to={{ c.tfinal }}
let tsettle_{{ n }} = max(thi_{{ n }}, tlo_{{ n }}) - {{ c.tclose }}
* slew: the largest |dv(out)/dt| (the switches' edges kick out through C_TDI), and the largest rate in
* the step's own direction (the amplifier's slew)
let dvdt = deriv(v(out))
let dvout = abs(dvdt)
let dvstep = dvdt * step_{{ n }} / abs(step_{{ n }})
meas tran slew_{{ n }} max dvout from={{ c.tclose }} to={{ c.tfinal }}
meas tran slews_{{ n }} max dvstep from={{ c.tclose }} to={{ c.tfinal }}
{% for m in ['vpre', 'vfin', 'step', 'thi', 'tlo', 'tsettle', 'slew', 'slews'] %}
echo "RES {{ m }}_{{ n }} $&{{ m }}_{{ n }}"
{% endfor %}
{% endif %}
{% if c.opcap %}
* operating-point capacitances of the devices on cell 1's bottom plate, before S2 closes (cb at 0) and at
* the end of the window (cb at V+): the hand value of C_p
{% for name, vec in opcap %}
meas tran {{ name }}_a_{{ n }} find {{ vec }} at={{ c.tclose }}
meas tran {{ name }}_b_{{ n }} find {{ vec }} at={{ c.tfinal }}
echo "RES {{ name }}_a_{{ n }} $&{{ name }}_a_{{ n }}"
echo "RES {{ name }}_b_{{ n }} $&{{ name }}_b_{{ n }}"
{% endfor %}
{% endif %}
{% endfor %}
.endc
.end
