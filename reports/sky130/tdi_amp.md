# TDI amplifier on sky130: measured

Written by `vamatch layout tdi --kit sky130`.
Every figure below was measured by ngspice, Magic, Netgen and KLayout in that run. The amplifier of the TDI summing stage (thesis Fig. 3.9): PMOS
pair, NMOS mirror, NMOS common source, Miller MIM with an NMOS in triode as the nulling
element, biased from one reference-current pin.

- Load (the stage's): C_TDI 1080 fF, C_int 460 fF, next stage 500 fF; transfer beta 0.620
- Miller C 856 fF (7 MIM units), nulling element 7.9 kOhm predicted
- Predicted: gain 84.3 dB, UGB 9.31 MHz, PM 85 (transfer) / 82 (reset) deg, supply 41.9 uA, input noise 91.4 uV rms over 100 kHz-8.91 MHz, sigma(Vos) 2.98 mV
- Layout area: 3657.8 um2 (0.00366 mm2)
- DRC, Magic drc(full), euclidean: 0 errors
- DRC, KLayout sky130A_mr.drc (feol, beol, offgrid): 0 errors
- LVS (netgen): match True, property errors False, pins matched True
- Layout check: 2 closed guard ring(s), 6 tied-off dummy device(s)
  - nfet region: 8 of 8 gates inside a closed p+ tap ring
  - pfet region: 48 of 48 gates inside a closed n+ tap in the nwell ring
  - pair on inn / inp: 8 + 8 units, centroids 0.000 um apart, dummies at the ends 1 / 1
  - mirror on y: 2 + 2 units, centroids 0.000 um apart, dummies at the ends 1 / 1
  - mirror on iref: 2 + 4 + 22 units, centroids 0.000 um apart, dummies at the ends 1 / 1
  - verdict: found (each region's ring, each matched group's common centroid and dummies)

| corner | netlist | gain (dB) | UGB (MHz) | PM transfer (deg) | PM reset (deg) | offset (mV) | supply (uA) | input noise (uV rms) |
|---|---|---|---|---|---|---|---|---|
| tt | predicted | 84.3 | 9.31 | 85.1 | 82.2 | - | 41.9 | 91.4 |
| tt | schematic | 75.5 | 9.10 | 78.1 | 74.0 | +0.194 | 44.7 | 99.1 |
| tt | extracted | 75.1 | 8.53 | 72.3 | 65.5 | +0.144 | 45.0 | - |
| ff | predicted | 84.1 | 9.34 | 84.9 | 81.9 | - | 41.9 | - |
| ff | schematic | 75.3 | 9.17 | 77.3 | 72.7 | +0.157 | 44.9 | - |
| ff | extracted | 74.9 | 8.61 | 71.6 | 64.4 | +0.163 | 45.2 | - |
| ss | predicted | 84.4 | 9.29 | 85.3 | 82.5 | - | 41.9 | - |
| ss | schematic | 75.0 | 9.04 | 79.2 | 75.6 | +0.247 | 44.5 | - |
| ss | extracted | 74.6 | 8.46 | 73.1 | 66.9 | +0.131 | 44.8 | - |

The summing stage (four schematic unit cells, S1/S2 with half-size dummies, C_TDI, this
amplifier): gain error = dV(four at I) / (4 dV(cell 1 alone at I)) - 1; nonlinearity over
1.2-55 nA of dV(four); the C_p term of eq. 3.4 (slope of V_TDI against V+ at zero input, less
1) measured and by hand; one transfer at 55 nA: settling to 0.05 % of its step from S2 closing,
and the amplifier's slew in the step's direction; the amplifier's mean current over the sum.

| corner | amplifier | gain error 1.2n / 12.3n / 55n (%) | nonlinearity (mV) | C_p term meas / hand | settling (ns) | slew (V/us) | amp current (uA) | max v(out) (V) |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | -0.004 / +0.013 / +0.009 | 0.296 | 0.01015 / 0.01008 | 195.9 | 26.3 | 44.7 | 2.621 |
| tt | extracted | - | - | - | 162.2 | 20.2 | 44.1 | 1.104 |
| ff | schematic | +0.027 / +0.015 / +0.009 | 0.311 | 0.00969 / 0.00959 | 192.5 | 26.9 | 44.9 | 2.620 |
| ff | extracted | - | - | - | 155.7 | 20.6 | 44.4 | 1.104 |
| ss | schematic | +0.014 / +0.015 / +0.009 | 0.341 | 0.01060 / 0.01053 | 201.8 | 26.0 | 44.5 | 2.622 |
| ss | extracted | - | - | - | 170.4 | 19.9 | 44.0 | 1.104 |

Open loop with the stage's real load, broken at the inverting input (DC closed through
a 1e9 H choke, AC injected through 1 F). Transfer loop: C_TDI from out to the island,
C_int to V+, the bottom-plate estimate to ground. Reset loop: out on inn (beta = 1). PM is
180 deg plus the phase of the loop gain where it crosses 0 dB; the row takes the lower of
the two loops. Offset: out - V+ with out on inn. Supply: i(vdd), the reference current
included (it is drawn from vdd through the diode MPB). Predicted: the sizing's hand figures
from each corner's gm/ID tables (gds at VDS = vdd/2, so the gain reads high where a device
sits at a lower VDS; the pair's drain junctions on x and y are not in the tables, so the
margins read high).
