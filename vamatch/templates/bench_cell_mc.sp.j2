* CMI unit cell, local-mismatch Monte Carlo: {{ runs }} runs, seed {{ seed }}, DC operating points.
* Models: {{ sections | join(', ') }} ({{ 'the kit\'s local-mismatch sections' if runs else 'nominal: the reference alone' }}).
* Per run and input current, one `op` with the reset switch off and `out` held by Vout; V(det)
* and the output current I(Vout) are appended to {{ out }} as `MC <what> <k> <vdet> <iout>` lines:
* `ref` the mismatch-free reference (done first), then `run` lines in run order. A file, not
* stdout: ngspice's stderr notes (gmin stepping) land in the middle of piped stdout lines.
* KITNOTES' recipe: setseed, mc_source, then repeat { op ...; mc_source }; never `.option seed`
* (re-applied at each mc_source: every run alike).
{{ models }}
.include {{ netlist }}
* ngspice's default gmin (1e-12 S across every junction) is pA of false leakage at nA currents
.option gmin=1e-15
X1 vdd 0 det out vbp vbn rst rstb 0 cmi_cell
Vdd vdd 0 {{ vdd }}
Vbp vbp 0 {{ bias.vbp }}
Vbn vbn 0 {{ bias.vbn }}
* integrating: MR off, its dummy MRD on (as after the reset edge)
Vrst rst 0 0
Vrstb rstb 0 {{ vdd }}
Idet det 0 0
Rdet det 0 {{ rdet }}
* out held at {{ vout }} V, the middle of the integration ramp (reset level vss up to the largest
* swing): the copy moves with V(out) only through the cascoded output resistance, linearly, so
* the mid-ramp current is the window's average
Vout out 0 {{ vout }}
.control
{% macro ops(run) %}
{% for i in currents %}
alter idet dc = {{ i }}
op
let vd = v(det)
let io = i(vout)
echo "MC {{ run }} {{ loop.index0 }} $&vd $&io" >> {{ out }}
{% endfor %}
{% endmacro %}
{% if nominal %}
{# the mismatch switches of the section at their nominal values; reset re-parses the deck #}
{% for k, v in nominal %}
alterparam {{ k }}={{ v }}
{% endfor %}
reset
{% endif %}
{{ ops("ref") }}
{% if runs %}
{% for k, v in mismatch %}
alterparam {{ k }}={{ v }}
{% endfor %}
{# without the mc_source right after setseed the first draw is unseeded (KITNOTES) #}
setseed {{ seed }}
mc_source
repeat {{ runs }}
{{ ops("run") }}
  mc_source
end
{% endif %}
.endc
.end
