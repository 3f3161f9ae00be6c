* Readout-channel transient noise (spec noise_e), corner {{ corner }}: {{ what }}.
* The channel flattened to the kit's devices ({{ netlist }}), {{ nsrc }} trnoise sources in it (each device at its own
* operating point: white gate-referred + flicker on active devices, 4 k T Ron on switches{% if not noisy %}; NONE in this
* deck: the noiseless frame that sizes them{% endif %}).
* {{ frames }} frame(s) of {{ tf }} s: the channel bench's single-frame schedule repeated; V_out read at {{ reads[0] }} s + k x {{ tf }} s.
* Detectors: i_k with the 1 MOhm shunt (a transient resistor makes no noise: the detector's own noise is not
* counted); the replica's inputs open.
{{ models }}
.include {{ netlist }}
.option gmin=1e-15
.option {{ options }}
XC vdd vdda vdds vddb 0 vref vro iref det1 det2 det3 det4
+ rst1 rst2 rst3 rst4 rstb1 rstb2 rstb3 rstb4
+ s1_1 s1_2 s1_3 s1_4 s1b_1 s1b_2 s1b_3 s1b_4
+ s2_1 s2_2 s2_3 s2_4 s2b_1 s2b_2 s2b_3 s2b_4
+ az azb azp az3 az3b p1 p1b p2 p2b g2 g2b out channel
Vdd vdd 0 {{ vdd }}
Vdda vdda 0 {{ vdd }}
Vdds vdds 0 {{ vdd }}
Vddb vddb 0 {{ vdd }}
Vref vref 0 {{ vref }}
Vro vro 0 {{ vro }}
Iref iref 0 {{ iref }}
Cload out 0 {{ cload }}
{% for k in range(1, 5) %}
Idet{{ k }} det{{ k }} 0 {{ i[k - 1] }}
Rdet{{ k }} det{{ k }} 0 {{ rdet }}
{% endfor %}
{% for net, wave in pwl.items() %}
V{{ net }} {{ net }} 0 {{ wave }}
{% endfor %}
* the 460 fF setting
Vg2 g2 0 0
Vg2b g2b 0 {{ vdd }}
* start-up ({{ hold }}): the signal cells' loops at one cell's operating point of their current, the replica's (open) held
{% for k in range(1, 5) %}
.{{ hold }}{% for n in seed.nodes %} v({{ 'det%d' % k if n == 'det' else 'xc.xs.x%d.%s' % (k, n) }})={{ seed.at[i[k - 1]][n] }}{% endfor %}

{% endfor %}
{% for k in range(1, 5) %}
.ic{% for n in seed.nodes %} v({{ 'xc.xr.x%d.%s' % (k, n) if n != 'det' else 'xc.rdet%d' % k }})={{ seed.at.open[n] }}{% endfor %}

{% endfor %}
.control
{% if saves %}
save {{ saves | join(' ') }}
{% else %}
save {{ waves | join(' ') }}
{% endif %}
{% if stop %}
* trnoise draws each source's whole sequence for the run's length: the transient keeps the long form's stop
* time, so its first frames are the long form's, and halts after {{ reads | length }} of them
stop when time > {{ stop }}
{% endif %}
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
write {{ raw }}{% if not saves %} {{ waves | join(' ') }}{% endif %}

{% for r in reads %}
meas tran vf{{ loop.index0 }} find v(out) at={{ r }}
echo "RES vf{{ loop.index0 }} $&vf{{ loop.index0 }}"
{% endfor %}
.endc
.end
