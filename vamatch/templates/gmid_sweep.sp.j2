* gm/ID sweep of {{ dev.model }} at {{ corner }}: one instance a length, W = {{ w }} um,
* |VDS| = {{ vds }} V, |VSB| = {{ vsb }} V, |VGS| from 0 to {{ vdd }} V. All instances share the nodes; their
* operating points are read per instance, so they do not disturb each other.
{{ models }}
{% for l in lengths %}
{{ dev.inst.format(name='M%d' % loop.index, d='d', g='g', s='s', b='b', w=w, l=l, m=1) }}
{% endfor %}
Vs s 0 {{ vs }}
Vb b 0 {{ vb }}
Vd d 0 {{ vd }}
Vg g 0 {{ vs }}
.control
{% for l in lengths %}
{% set i = loop.index %}
save {% for p in params %}{{ dev.op.format(name='m%d' % i, param=dev.get('op_names', {}).get(p, p)) }} {% endfor %}

{% endfor %}
dc vg {{ vs }} {{ vend }} {{ step }}
{% for l in lengths %}
{% set i = loop.index %}
wrdata sweep_{{ i }}.txt {% for p in params %}{{ dev.op.format(name='m%d' % i, param=dev.get('op_names', {}).get(p, p)) }} {% endfor %}

{% endfor %}
.endc
.end
