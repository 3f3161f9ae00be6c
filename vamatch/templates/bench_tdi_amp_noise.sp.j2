* TDI amplifier noise in its transfer loop, corner {{ corner }}: {{ netlist_kind }} netlist.
* The loop as the stage closes it during a transfer (C_TDI from out to the island, C_int from the
* island to V+, C_p to ground, the load). The noise input Vin sits in series with the amplifier's
* non-inverting pin only, so inoise = onoise / |v(out)/v(in)| is the amplifier's own input-referred
* noise (every noise source of the loop is in the amplifier: the bench's capacitors are noiseless,
* Rdc's 1 TOhm is 1e-20 V2/Hz at the island, the ideal reference current and supplies none).
* noise's inoise_total is the integral of inoise^2 over the sweep: the band the transfer sees.
{{ models }}
.include {{ netlist }}
.option gmin=1e-15
X1 vdd 0 inp isl out iref tdi_amp
Vdd vdd 0 {{ vdd }}
Iref iref 0 {{ iref }}
Vref vref 0 {{ vref }}
Vin inp vref dc 0 ac 1
Ctdi out isl {{ ctdi }}
Cint isl vref {{ cint }}
Cp isl 0 {{ cp }}
Rdc out isl 1e12
Cload out 0 {{ cload }}
.control
op
noise v(out) Vin dec {{ ppd }} {{ f1 }} {{ f2 }}
setplot noise1
write {{ raw }} onoise_spectrum inoise_spectrum
setplot noise2
echo "RES inoise_total $&inoise_total"
echo "RES onoise_total $&onoise_total"
.endc
.end
