* TDI amplifier, open loop with its stage's real load, corner {{ corner }}: {{ netlist_kind }} netlist.
* Two copies of the amplifier, each with its own supply and reference current, so one op and one
* ac run serve both loops the stage closes:
*   T (transfer): the island holds C_TDI from out, C_int to V+ (its top plate is on the V+ pin
*     during a transfer, AC ground), C_p to ground; beta = C_TDI / (C_TDI + C_int + C_p + C_in).
*   R (reset of C_TDI): out shorted on inn, beta = 1.
* The loop is broken at the inverting input: DC through Lb (the op point is the closed loop's), AC
* injected through Cb; the island node keeps the input's capacitance as a copy of the input pair's
* gate (Cin, the amp's own op value is read below). Loop gain T = -v(isl)/v(inj), open-loop gain
* A = -v(out)/v(inj). Rdc (1 TOhm) gives the transfer loop its DC path (the reset phase's).
* The reference current is pulled out of the iref pin by an ideal source: it stands for the chip's
* shared bias generator, and it flows from vdd, so i(vdd) counts it.
{{ models }}
.include {{ netlist }}
.option gmin=1e-15
{% for cfg in ["t", "r"] %}
X{{ cfg }} vdd_{{ cfg }} 0 vref inn_{{ cfg }} out_{{ cfg }} iref_{{ cfg }} tdi_amp
Vdd_{{ cfg }} vdd_{{ cfg }} 0 {{ vdd }}
Iref_{{ cfg }} iref_{{ cfg }} 0 {{ iref }}
Cload_{{ cfg }} out_{{ cfg }} 0 {{ cload }}
Lb_{{ cfg }} isl_{{ cfg }} inn_{{ cfg }} 1e9
Cb_{{ cfg }} inn_{{ cfg }} inj 1
Cin_{{ cfg }} isl_{{ cfg }} 0 {{ cin }}
{% endfor %}
Vref vref 0 {{ vref }}
Vinj inj 0 dc 0 ac 1
Ctdi out_t isl_t {{ ctdi }}
Cint isl_t vref {{ cint }}
Cp isl_t 0 {{ cp }}
Rdc out_t isl_t 1e12
Vsh out_r isl_r 0
.control
op
let isup = -i(vdd_t)
echo "RES isup $&isup"
echo "RES vout $&v(out_t)"
echo "RES vinn $&v(inn_t)"
* out on inn (the reset loop): out - V+ is the input offset
let vos = v(out_r) - v(vref)
echo "RES vos $&vos"
ac dec {{ ppd }} {{ fmin }} {{ fmax }}
write {{ raw }} v(isl_t) v(out_t) v(isl_r) v(out_r) v(inj)
let tt = -v(isl_t)
let tr = -v(isl_r)
let aa = -v(out_t)
let mt = db(tt)
let mr = db(tr)
let ma = db(aa)
let pt = 180 + cph(tt) * 180 / pi
let pr = 180 + cph(tr) * 180 / pi
meas ac a0 find ma at={{ fmin }}
meas ac fct when mt=0
meas ac fcr when mr=0
meas ac ugb when ma=0
meas ac pmt find pt when mt=0
meas ac pmr find pr when mr=0
echo "RES a0 $&a0"
echo "RES fct $&fct"
echo "RES fcr $&fcr"
echo "RES ugb $&ugb"
echo "RES pmt $&pmt"
echo "RES pmr $&pmr"
.endc
.end
