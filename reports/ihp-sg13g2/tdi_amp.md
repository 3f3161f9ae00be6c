# TDI amplifier on ihp-sg13g2: measured

Written by `vamatch layout tdi --kit ihp-sg13g2`.
Every figure below was measured by ngspice, Magic, Netgen and KLayout in that run. The amplifier of the TDI summing stage (thesis Fig. 3.9): PMOS
pair, NMOS mirror, NMOS common source, Miller MIM with an NMOS in triode as the nulling
element, biased from one reference-current pin.

- Load (the stage's): C_TDI 1064 fF, C_int 460 fF, next stage 500 fF; transfer beta 0.664
- Miller C 850 fF (7 MIM units), nulling element 8.2 kOhm predicted
- Predicted: gain 90.8 dB, UGB 9.36 MHz, PM 85 (transfer) / 82 (reset) deg, supply 42.9 uA, input noise 97.6 uV rms over 100 kHz-9.44 MHz, sigma(Vos) 2.77 mV
- Layout area: 3334.9 um2 (0.00333 mm2)
- DRC, KLayout run_drc.py, the kit's own deck: 0 errors; options: --no_density --mp=1 --density_thr=1
- LVS (netgen): match True, property errors False, pins matched True
- LVS (klayout): match True, property errors False, pins matched True
- Layout check: 2 closed guard ring(s), 6 tied-off dummy device(s)
  - nfet region: 9 of 9 gates inside a closed p+ tap ring
  - pfet region: 36 of 36 gates inside a closed n+ tap in the nwell ring
  - pair on inn / inp: 4 + 4 units, centroids 0.000 um apart, dummies at the ends 1 / 1
  - mirror on a_2452_5416#: 2 + 2 units, centroids 0.000 um apart, dummies at the ends 1 / 1
  - mirror on iref: 2 + 4 + 18 units, centroids 0.000 um apart, dummies at the ends 1 / 1
  - verdict: found (each region's ring, each matched group's common centroid and dummies)

| corner | netlist | gain (dB) | UGB (MHz) | PM transfer (deg) | PM reset (deg) | offset (mV) | supply (uA) | input noise (uV rms) |
|---|---|---|---|---|---|---|---|---|
| tt | predicted | 90.8 | 9.36 | 84.8 | 82.3 | - | 42.9 | 97.6 |
| tt | schematic | 81.4 | 9.03 | 78.6 | 76.9 | +0.183 | 43.5 | 103.4 |
| tt | extracted | 80.7 | 8.68 | 75.7 | 73.0 | +0.225 | 43.5 | - |
| ff | predicted | 90.8 | 9.54 | 84.0 | 81.1 | - | 42.9 | - |
| ff | schematic | 81.3 | 9.20 | 78.0 | 76.1 | +0.182 | 43.5 | - |
| ff | extracted | 80.5 | 8.84 | 75.2 | 72.3 | +0.223 | 43.5 | - |
| ss | predicted | 90.7 | 9.18 | 86.0 | 83.9 | - | 42.9 | - |
| ss | schematic | 81.6 | 8.86 | 79.1 | 77.8 | +0.187 | 43.4 | - |
| ss | extracted | 80.8 | 8.52 | 76.3 | 73.9 | +0.228 | 43.4 | - |

The summing stage (four schematic unit cells, S1/S2 with half-size dummies, C_TDI, this
amplifier): gain error = dV(four at I) / (4 dV(cell 1 alone at I)) - 1; nonlinearity over
1.2-55 nA of dV(four); the C_p term of eq. 3.4 (slope of V_TDI against V+ at zero input, less
1) measured and by hand; one transfer at 55 nA: settling to 0.05 % of its step from S2 closing,
and the amplifier's slew in the step's direction; the amplifier's mean current over the sum.

| corner | amplifier | gain error 1.2n / 12.3n / 55n (%) | nonlinearity (mV) | C_p term meas / hand | settling (ns) | slew (V/us) | amp current (uA) | max v(out) (V) |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | +0.021 / +0.008 / +0.006 | 0.068 | 0.00913 / 0.00856 | 178.2 | 27.8 | 43.5 | 2.652 |
| tt | extracted | - | - | - | 161.8 | 25.6 | 43.3 | 1.113 |
| ff | schematic | +0.001 / +0.007 / +0.006 | 0.248 | 0.00915 / 0.00859 | 173.5 | 28.2 | 43.5 | 2.652 |
| ff | extracted | - | - | - | 156.2 | 26.0 | 43.4 | 1.112 |
| ss | schematic | +0.022 / +0.006 / +0.007 | 0.032 | 0.00907 / 0.00854 | 183.4 | 27.4 | 43.4 | 2.652 |
| ss | extracted | - | - | - | 167.9 | 25.1 | 43.3 | 1.113 |

Open loop with the stage's real load, broken at the inverting input (DC closed through
a 1e9 H choke, AC injected through 1 F). Transfer loop: C_TDI from out to the island,
C_int to V+, the bottom-plate estimate to ground. Reset loop: out on inn (beta = 1). PM is
180 deg plus the phase of the loop gain where it crosses 0 dB; the row takes the lower of
the two loops. Offset: out - V+ with out on inn. Supply: i(vdd), the reference current
included (it is drawn from vdd through the diode MPB). Predicted: the sizing's hand figures
from each corner's gm/ID tables (gds at VDS = vdd/2, so the gain reads high where a device
sits at a lower VDS; the pair's drain junctions on x and y are not in the tables, so the
margins read high).
