* {{ kit.name }} TDI amplifier (thesis 3.3.2, Fig. 3.9), rendered by vamatch
* Two stages: a PMOS differential pair MP1/MP2 (tail MP5) into an NMOS mirror MN3/MN4, then an NMOS
* common source MN6 against the PMOS source MP7. PMOS input so that V+ may sit low (the integrator's
* output rises from V+) and the output swings from V+ to a PMOS saturation voltage below vdd.
* Miller capacitor CC from out to z, nulling element MNZ: an NMOS in triode (gate at vdd) between z and
* x, about the resistance that puts the compensation zero on the second pole.
* Bias on chip from ONE pin: the reference current is drawn out of `iref` through the PMOS diode MPB;
* MP5 and MP7 copy it. Every other bias is the block's own.
* inn is the inverting input (MP1, the mirror's diode side), inp the non-inverting one.
* MDN/MDP: matching dummies (all terminals on the bulk) at the ends of the input pair's row.
* out swings by volts at every transfer: its routing keeps away from x, y, z and the inputs
* layout: loud out
{% macro dev(name, d, g, s, b) -%}
{%- set p = devs[name] -%}
{{ kit.devices[p.dev].inst.format(name=name, d=d, g=g, s=s, b=b, w=p.w, l=p.l, m=p.m) }}
{%- endmacro %}
.subckt tdi_amp vdd vss inp inn out iref
{{ dev('MPB', 'iref', 'iref', 'vdd', 'vdd') }}
{{ dev('MP5', 'tail', 'iref', 'vdd', 'vdd') }}
{{ dev('MP7', 'out', 'iref', 'vdd', 'vdd') }}
{{ dev('MP1', 'y', 'inn', 'tail', 'vdd') }}
{{ dev('MP2', 'x', 'inp', 'tail', 'vdd') }}
{{ dev('MN3', 'y', 'y', 'vss', 'vss') }}
{{ dev('MN4', 'x', 'y', 'vss', 'vss') }}
{{ dev('MN6', 'out', 'x', 'vss', 'vss') }}
{{ dev('MNZ', 'z', 'vdd', 'x', 'vss') }}
{{ dev('MDN', 'vss', 'vss', 'vss', 'vss') }}
{{ dev('MDP', 'vdd', 'vdd', 'vdd', 'vdd') }}
{{ kit.cap.inst.format(name='CC', p='z', n='out', w=cap.w, l=cap.l, m=cap.m) }}
.ends tdi_amp
