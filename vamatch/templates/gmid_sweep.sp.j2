* gm/ID sweep at {{ corner }} of {{ devs|map(attribute='key')|join(', ') }}: one instance a device and
* length, W = {{ w }} um, |VDS| = {{ vds }} V, |VSB| = {{ vsb }} V. One source sweeps |VGS| from 0 to
* {{ vdd }} V for every device (a PMOS gate follows its source less vg through a unity VCVS), so one
* process loads the models once for all devices of the kit. Instances of a device share its nodes;
* their operating points are read per instance, so they do not disturb each other.
{{ models }}
Vg g 0 0
{% for d in devs %}
{% set k = loop.index %}
{% for l in lengths[d.key] %}
{{ d.inst.format(name='m%d_%d' % (k, loop.index), d='d%d' % k, g='g%d' % k, s='s%d' % k, b='b%d' % k, w=w, l=l, m=1) }}
{% endfor %}
Vs{{ k }} s{{ k }} 0 {{ d.vs }}
Vb{{ k }} b{{ k }} 0 {{ d.vb }}
Vd{{ k }} d{{ k }} 0 {{ d.vd }}
E{{ k }} g{{ k }} s{{ k }} g 0 {{ -1 if d.pmos else 1 }}
{% endfor %}
.control
{% for d in devs %}
{% for ops in d.ops %}
save {{ ops|join(' ') }}
{% endfor %}
{% endfor %}
dc vg 0 {{ vdd }} {{ step }}
* one binary raw file, read back with spicelib's RawRead (vamatch/models/gmid.py)
write {{ raw }}{% for d in devs %}{% for ops in d.ops %} {{ ops|join(' ') }}{% endfor %}{% endfor %}

.endc
.end
