* CMI unit-cell noise bench, corner {{ corner }}: the cell in its integration state (rst = 0, rstb = vdd,
* cb on vss). The detector is Idet (dc the photocurrent, ac 1) in parallel with its {{ rdet }} Ohm shunt,
* made noiseless (noisy=0): the detector's own noise is reported beside the cell's, not counted in it.
* out is held at mid-swing ({{ vout }} V) by Vo, whose current H turns into v(nout) (1 V/A), so
* `noise v(nout) Idet` gives the output current noise (onoise, A/rtHz) and the input-referred current
* noise (inoise = onoise / |i_out / i_det|), and `ac` the loop's current transfer |i_out / i_det|.
* Per current k (alterparam + reset, one process): op (op_k.raw: the loop's nodes and its devices'
* op-point values), ac (ac_k.raw), noise with the shunt quiet (noise_k.raw) and noisy (noisy_k.raw: the
* difference is the shunt's 4kT/R as the loop passes it). Binary raw files, read with spicelib.
{{ models }}
.include {{ netlist }}
* GMIN across every junction is pA at volts: the loop carries 0.1 nA at zero light (README)
.option gmin=1e-15
.temp {{ temp_c }}
Xcell vdd 0 det out vbp vbn 0 vdd 0 cmi_cell
Vdd vdd 0 {{ vdd }}
Vbp vbp 0 {{ bias.vbp }}
Vbn vbn 0 {{ bias.vbn }}
Idet det 0 dc {idet} ac 1
Rdet det 0 {{ rdet }} noisy=0
Vo out 0 {{ vout }}
Hout nout 0 Vo 1
.param idet=0
.control
* the save list filters what op, ac and noise write too
save v(nout) v(det) onoise_spectrum inoise_spectrum {{ saves|join(' ') }}
{% for i in currents %}
{% set k = loop.index0 %}
alterparam idet={{ i }}
reset
op
write op_{{ k }}.raw v(nout) v(det) {{ saves|join(' ') }}
ac dec {{ ppd }} {{ fac }} {{ fmax }}
write ac_{{ k }}.raw v(nout)
alter rdet noisy=0
noise v(nout) Idet dec {{ ppd }} {{ fnoise }} {{ fmax }}
* noise leaves the integrated-noise plot current; the spectra are the plot before it
setplot previous
write noise_{{ k }}.raw onoise_spectrum inoise_spectrum
alter rdet noisy=1
noise v(nout) Idet dec {{ ppd }} {{ fnoise }} {{ fmax }}
setplot previous
write noisy_{{ k }}.raw onoise_spectrum inoise_spectrum
alter rdet noisy=0
{% endfor %}
.endc
.end
