* CMI unit-cell bench, corner {{ corner }}: {{ netlist_kind }} netlist.
* Detector: a current source in parallel with {{ rdet }} Ohm. Reset high until t0, then the
* cell integrates for tint; v(out) is read at ts (after the reset edge) and t0 + tint. One process runs every input.
* v(det) is read at t0, the loop's operating point at the end of reset (the systematic detector bias: the
* loop does not see out), and at t0 + tint, where the out ramp's coupling into the loop adds to it.
* Each input's waveform (v(out), v(det), i(vdd) against time) is written to {{ raw.format(k="<k>") }}
* (k = 0 the zero-current run), so the figures can be recomputed without the meas lines.
* Each meas is named as its RES line: meas prints 7 digits, echo 6 (ngspice.results takes the 7).
{{ models }}
.include {{ netlist }}
* ngspice puts GMIN (default 1e-12 S) across every pn junction: 2.5 pA at 2.5 V of reverse bias, which
* silicon does not leak (the models' own junction currents are ~10 fA here) and which the loop of the
* cell turns into detector bias (4 pA of it held the detector 460 uV off ground at zero light).
.option gmin=1e-15
X1 vdd 0 det out vbp vbn rst rstb 0 cmi_cell
Vdd vdd 0 {{ vdd }}
Vbp vbp 0 {{ bias.vbp }}
Vbn vbn 0 {{ bias.vbn }}
Vrst rst 0 pwl(0 {{ vdd }} {{ t0 }} {{ vdd }} {{ t0 + tedge }} 0)
Vrstb rstb 0 pwl(0 0 {{ t0 }} 0 {{ t0 + tedge }} {{ vdd }})
Idet det 0 {idet}
Rdet det 0 {{ rdet }}
{% if cpar %}
* pre-layout estimate of the out-node layout parasitic (back-annotated from the last
* extraction); a bench load only, the extracted netlist carries the real one
Cpar out 0 {{ cpar }}
{% endif %}
.param idet=0
.control
{% for i in currents %}
alterparam idet={{ i }}
reset
tran {{ tstep }} {{ t0 + tint + 20 * tstep }}
write {{ raw.format(k=loop.index0) }} v(out) v(det) i(vdd)
meas tran vs_{{ loop.index0 }} find v(out) at={{ ts }}
meas tran v_{{ loop.index0 }} find v(out) at={{ t0 + tint }}
meas tran vdet_{{ loop.index0 }} find v(det) at={{ t0 }}
meas tran vdete_{{ loop.index0 }} find v(det) at={{ t0 + tint }}
meas tran isup_{{ loop.index0 }} avg i(vdd) from={{ t0 + tedge }} to={{ t0 + tint }}
echo "RES v_{{ loop.index0 }} $&v_{{ loop.index0 }}"
echo "RES vs_{{ loop.index0 }} $&vs_{{ loop.index0 }}"
echo "RES vdet_{{ loop.index0 }} $&vdet_{{ loop.index0 }}"
echo "RES vdete_{{ loop.index0 }} $&vdete_{{ loop.index0 }}"
echo "RES isup_{{ loop.index0 }} $&isup_{{ loop.index0 }}"
{% endfor %}
.endc
.end
