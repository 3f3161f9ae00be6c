* kT/C through trnoise: the cell's reset switch MR ({{ dev }} W={{ w }} L={{ l }} m={{ m }}) on the cell's MIM, {{ cycles }}
* open/close cycles of {{ period }} s (on {{ ton }} s, {{ tedge }} s edges, gates 0 / {{ vdd }} V), its channel noise a
* white source in series with its drain, 4 k T Ron = {{ density }} V^2/Hz{% if noisy %}: trnoise({{ args }}){% endif %}.
* The held voltage is read in the middle of each open phase.
{{ models }}
.option gmin=1e-15
.option {{ options }}
{{ switch }}
{{ cap }}
{% if noisy %}
VN top topn dc 0 trnoise({{ args }})
{% else %}
VN top topn dc 0
{% endif %}
Vg g 0 pwl({{ gate }}) r=0
.control
{% if noisy %}
save v(top)
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
write ktc.raw v(top)
{% for r in reads %}
meas tran h{{ loop.index0 }} find v(top) at={{ r }}
echo "RES h{{ loop.index0 }} $&h{{ loop.index0 }}"
{% endfor %}
{% else %}
save {{ gds }}
op
echo "RES gds $&{{ gds }}"
{% endif %}
.endc
.end
