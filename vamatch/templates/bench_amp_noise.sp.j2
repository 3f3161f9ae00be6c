{#- rendered by vamatch/benches/amp_noise.py deck(): the channel's amplifiers (the view's tdi_amp) in the
    loops they close when their noise is frozen, ideal capacitors of the view's MIM values (bench elements) -#}
* The channel's amplifiers' noise, corner {{ corner }}: the view's tdi_amp in each loop it closes when its noise
* is frozen, with the view's capacitors (ideal C here: bench elements). Every loop is an island of its own
* (its own amplifier, reference current and input source Vin_<loop> in series with the non-inverting pin),
* so `ac` gives each loop's complex gain from its Vin in one run and `noise v(<out>) Vin_<loop>` its own
* amplifier's noise alone (the other loops meet it only through ideal sources).
*   a  TDI amplifier in az: unity feedback (ina = out), C_OS to the island on V+, C_S on out (p1: the
*      subtraction's input into its virtual ground): its output IS ina, the voltage C_OS stores.
*   t  a transfer: C_TDI out -> isl, C_OS isl -> ina, one cell's C_int (top plate on V+) and C_p on isl:
*      read at isl (what S2's opening leaves on the cell's bottom plate).
*   h  the hold after the transfers (V_TDI sampled by C_S at az3's opening; the replica's read at the output's
*      read): as t without C_int, read at out.
*   z  the subtraction's amplifier in az3: unity feedback (sg = out), C_S to V_TDI, C_F to V_ro, the load.
*   r  the read (p2): C_F out -> sg, C_S sg -> sa (on V_replica, an AC ground here), the load; read at out.
*   g  as r, driven at sa instead (Vsa ac 1): the subtraction's gain from V_replica (ac only).
* Floating nodes take their DC through 1e13 Ohm, noisy=0 (no noise; 0.016 Hz with 1 pF, and fA of
* gate and junction leakage move them by uV: 1e15 Ohm moved the IHP hold loop's output by 0.5 mV); a case of
* input I shifts the output's DC by 4 I tint / C_TDI through a DC source in series with that resistor.
{{ models }}
.include {{ netlist }}
* GMIN across every junction is pA at volts (README); the floating nodes hold their DC through 1e13 Ohm
.option gmin=1e-15
.temp {{ temp_c }}
Vdd vdd 0 {{ vdd }}
Vref vref 0 {{ vref }}
Vro vro 0 {{ vro }}
{% for c in cases %}
{% set s = c.tag %}
* ---- case {{ s }}: {{ c.what }} (output shift {{ c.shift }} V) ----
* a: az
Xa{{ s }} vdd 0 pa{{ s }} outa{{ s }} outa{{ s }} ira{{ s }} tdi_amp
Ira{{ s }} ira{{ s }} 0 {{ iref }}
Vin_a{{ s }} pa{{ s }} vref dc 0 ac 1
Cosa{{ s }} outa{{ s }} vref {{ cos }}
Csa{{ s }} outa{{ s }} 0 {{ cs }}
* t: a transfer
Xt{{ s }} vdd 0 pt{{ s }} inat{{ s }} outt{{ s }} irt{{ s }} tdi_amp
Irt{{ s }} irt{{ s }} 0 {{ iref }}
Vin_t{{ s }} pt{{ s }} vref dc 0 ac 1
Ctdit{{ s }} islt{{ s }} outt{{ s }} {{ ctdi }}
Cost{{ s }} islt{{ s }} inat{{ s }} {{ cos }}
Cintt{{ s }} islt{{ s }} vref {{ cint }}
Cpt{{ s }} islt{{ s }} 0 {{ cp }}
Cst{{ s }} outt{{ s }} 0 {{ cs }}
Rdct{{ s }} outt{{ s }} nt{{ s }} 1e13 noisy=0
Vsht{{ s }} nt{{ s }} inat{{ s }} dc {{ c.shift_t }}
Rist{{ s }} islt{{ s }} vref 1e13 noisy=0
* h: the hold
Xh{{ s }} vdd 0 ph{{ s }} inah{{ s }} outh{{ s }} irh{{ s }} tdi_amp
Irh{{ s }} irh{{ s }} 0 {{ iref }}
Vin_h{{ s }} ph{{ s }} vref dc 0 ac 1
Ctdih{{ s }} islh{{ s }} outh{{ s }} {{ ctdi }}
Cosh{{ s }} islh{{ s }} inah{{ s }} {{ cos }}
Cph{{ s }} islh{{ s }} 0 {{ cp }}
Csh{{ s }} outh{{ s }} 0 {{ cs }}
Rdch{{ s }} outh{{ s }} nh{{ s }} 1e13 noisy=0
Vshh{{ s }} nh{{ s }} inah{{ s }} dc {{ c.shift }}
Rish{{ s }} islh{{ s }} vref 1e13 noisy=0
* z: the subtraction in az3
Xz{{ s }} vdd 0 pz{{ s }} outz{{ s }} outz{{ s }} irz{{ s }} tdi_amp
Irz{{ s }} irz{{ s }} 0 {{ iref }}
Vin_z{{ s }} pz{{ s }} vro dc 0 ac 1
Csz{{ s }} outz{{ s }} vref {{ cs }}
Cfz{{ s }} outz{{ s }} vro {{ cs }}
Clz{{ s }} outz{{ s }} 0 {{ cload }}
* r: the read
Xr{{ s }} vdd 0 pr{{ s }} sgr{{ s }} outr{{ s }} irr{{ s }} tdi_amp
Irr{{ s }} irr{{ s }} 0 {{ iref }}
Vin_r{{ s }} pr{{ s }} vro dc 0 ac 1
Csr{{ s }} sgr{{ s }} sar{{ s }} {{ cs }}
Vsar{{ s }} sar{{ s }} 0 dc {{ vref }}
Cfr{{ s }} sgr{{ s }} outr{{ s }} {{ cs }}
Clr{{ s }} outr{{ s }} 0 {{ cload }}
Rdcr{{ s }} outr{{ s }} nr{{ s }} 1e13 noisy=0
Vshr{{ s }} nr{{ s }} sgr{{ s }} dc {{ c.shift }}
* g: the read driven from V_replica (ac only)
Xg{{ s }} vdd 0 vro sgg{{ s }} outg{{ s }} irg{{ s }} tdi_amp
Irg{{ s }} irg{{ s }} 0 {{ iref }}
Csg{{ s }} sgg{{ s }} sag{{ s }} {{ cs }}
Vsag{{ s }} sag{{ s }} 0 dc {{ vref }} ac 1
Cfg{{ s }} sgg{{ s }} outg{{ s }} {{ cs }}
Clg{{ s }} outg{{ s }} 0 {{ cload }}
Rdcg{{ s }} outg{{ s }} ng{{ s }} 1e13 noisy=0
Vshg{{ s }} ng{{ s }} sgg{{ s }} dc {{ c.shift }}
{% endfor %}
.control
op
{% for c in cases %}
echo "RES vout_a{{ c.tag }} $&v(outa{{ c.tag }})"
echo "RES vout_h{{ c.tag }} $&v(outh{{ c.tag }})"
echo "RES vout_r{{ c.tag }} $&v(outr{{ c.tag }})"
{% endfor %}
ac dec {{ ppd }} {{ fmin }} {{ fmax }}
write ac.raw{% for c in cases %} v(outa{{ c.tag }}) v(islt{{ c.tag }}) v(outh{{ c.tag }}) v(outz{{ c.tag }}) v(outr{{ c.tag }}) v(outg{{ c.tag }}){% endfor %}

{% for c in cases %}
{% for lp, node in (('a', 'outa'), ('t', 'islt'), ('h', 'outh'), ('z', 'outz'), ('r', 'outr')) %}
noise v({{ node }}{{ c.tag }}) Vin_{{ lp }}{{ c.tag }} dec {{ ppd }} {{ fmin }} {{ fmax }}
* noise leaves the integrated-noise plot current; the spectra are the plot before it
setplot previous
write noise_{{ lp }}{{ c.tag }}.raw onoise_spectrum inoise_spectrum
{% endfor %}
{% endfor %}
.endc
.end
