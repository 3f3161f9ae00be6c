* Device noise at {{ corner }}: {{ points|length }} point(s), one instance each, bulk on source,
* |VDS| held by an ideal source, the drain current sensed through it (H: 1 V/A on node n<i>).
* The gate source of point i (g<i> to s<i>) is set by a bisection on the measured drain current
* (op after op, every point at once), so the gate sees an ideal source: zero impedance to AC,
* no noise added, no servo in the small-signal circuit. Then op at |VGS| +- {{ dv }} V
* (finite-difference gm), op at the bias (the values read), ac (the gate-to-drain transfer) and
* one `noise` a point: v(n<i>) against vg<i>. Every result goes to a binary raw file (RawRead).
{{ models }}
.option gmin={{ gmin }}
.temp {{ temp_c }}
{% for p in points %}
{% set i = loop.index %}
* point {{ i }}: {{ p.dev }} W = {{ p.w }} um, L = {{ p.l }} um, m = {{ p.m }}, |ID| = {{ p.id }} A, |VDS| = {{ p.vds }} V
{{ p.inst }}
Vs{{ i }} s{{ i }} 0 {{ p.vs }}
Vg{{ i }} g{{ i }} s{{ i }} dc 0 ac 1
Vd{{ i }} d{{ i }} s{{ i }} {{ p.sign * p.vds }}
H{{ i }} n{{ i }} 0 Vd{{ i }} 1
{% endfor %}
.control
* the save list also holds what ac and noise write (it filters their plots too)
save onoise_spectrum inoise_spectrum{% for p in points %} v(n{{ loop.index }}){% endfor %} {{ saves|join(' ') }}
* bisection on |VGS| in [0, {{ vmax }}] V, all points at once: ID rises with |VGS|
{% for p in points %}
let lo{{ loop.index }} = 0
let hi{{ loop.index }} = {{ vmax }}
{% endfor %}
let k = 0
while k < {{ steps }}
{% for p in points %}
  let mid{{ loop.index }} = (lo{{ loop.index }} + hi{{ loop.index }}) / 2
  alter vg{{ loop.index }} dc = {{ p.sign }} * mid{{ loop.index }}
{% endfor %}
  op
{% for p in points %}
  if abs(i(vd{{ loop.index }})) > {{ p.id }}
    let hi{{ loop.index }} = mid{{ loop.index }}
  else
    let lo{{ loop.index }} = mid{{ loop.index }}
  end
{% endfor %}
  destroy all
  let k = k + 1
end
{% for p in points %}
let vgs{{ loop.index }} = (lo{{ loop.index }} + hi{{ loop.index }}) / 2
{% endfor %}
{% for tag, dvs in [('plus', dv), ('minus', -dv), ('bias', 0)] %}
{% for p in points %}
alter vg{{ loop.index }} dc = {{ p.sign }} * (vgs{{ loop.index }} + {{ dvs }})
{% endfor %}
op
{% for p in points %}
let vgs_{{ loop.index }} = vgs{{ loop.index }} + {{ dvs }}
{% endfor %}
write {{ tag }}.raw {{ saves|join(' ') }}{% for p in points %} vgs_{{ loop.index }}{% endfor %}

{% endfor %}
ac dec {{ ppd }} {{ fmin }} {{ fmax }}
write ac.raw{% for p in points %} v(n{{ loop.index }}){% endfor %}

{% for p in points %}
noise v(n{{ loop.index }}) vg{{ loop.index }} dec {{ ppd }} {{ fmin }} {{ fmax }}
* noise leaves the integrated-noise plot current; the spectra are the plot before it
setplot previous
write noise{{ loop.index }}.raw onoise_spectrum inoise_spectrum
{% endfor %}
.endc
.end
