# CMI unit cell on ihp-sg13g2: measured

Written by `vamatch layout cell --kit ihp-sg13g2`.
Every figure below was measured by ngspice, Magic, Netgen and KLayout in that run.

- Inputs: 1.2e-09..5.5e-08 A, tint 1e-05 s, Cint 4.6e-13 F (MIM drawn 4.3382e-13 F in 4 units of 8.45 x 8.45 um, plus the out-node parasitic 2.609e-14 F of the last extraction)
- Out-node parasitic measured in this run: 2.614e-14 F (extracted against schematic integrated voltage at 55 nA, tt)
- Extracted capacitance on `out`: 433.8 fF of cap_cmim (4 devices, by the kit's model) + 22.4 fF parasitic C = 456.2 fF, against 459.9 fF sized (-0.8 %)
- Bias: vbn 0.975 V, vbp 1.979 V (bench supplies)
- Layout area: 4622.4 um2 (0.00462 mm2)
- DRC, KLayout run_drc.py, the kit's own deck: 0 errors; options: --no_density --mp=1 --density_thr=1
- LVS (netgen): match True, property errors False, pins matched True
- LVS (klayout): match True, property errors False, pins matched True
- Layout check: 2 closed guard ring(s), 4 tied-off dummy device(s)

| corner | netlist | gain error 1.2n | 12.3n | 25n | 55n | nonlinearity (mV) | supply (nA) | detector bias at 0 / 1.2n / 55n (uV) | same, end of window (uV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | +1.275 % | -0.268 % | -0.339 % | -0.380 % | 0.023 | 165.1 | 53 / 20 / 14 | 53 / 20 / 14 |
| tt | extracted | +1.074 % | -0.347 % | -0.376 % | -0.390 % | 0.106 | 164.7 | 53 / 20 / 14 | 53 / 22 / 102 |
| ff | schematic | +2.233 % | -0.252 % | -0.332 % | -0.374 % | 0.120 | 165.1 | 87 / 31 / 15 | 87 / 31 / 15 |
| ff | extracted | +2.110 % | -0.258 % | -0.295 % | -0.314 % | 0.196 | 164.7 | 88 / 31 / 15 | 88 / 32 / 102 |
| ss | schematic | +1.032 % | -0.278 % | -0.348 % | -0.387 % | 0.005 | 165.0 | 43 / 17 / 13 | 43 / 17 / 13 |
| ss | extracted | +0.750 % | -0.435 % | -0.459 % | -0.467 % | 0.096 | 164.7 | 43 / 17 / 13 | 43 / 19 / 102 |

Gain error: integrated voltage (v(out) at the end of the window minus v(out) 50 ns after
reset opens) against I x window / 460 fF. Nonlinearity: largest deviation of the four
integrated voltages from their best straight line. At 1.2 nA the gain error is dominated by
the detector node sitting off ground (the detector-bias column): on the 1 MOhm detector each
100 uV is 0.1 nA, an offset-like current that the straight-line fit absorbs. Spine limits:
1 % at 12.3 nA, 10 mV, held on the schematic and the C-extracted netlist at every corner.
Detector bias: v(det) at the end of reset, the loop's operating point (row cell_det_bias,
|v| <= 100 uV at every input and zero light); at the end of the window the out ramp adds
C_c dV(out)/dt through the extracted out-to-g and out-to-det coupling, a term in proportion
to the signal that the gain-error rows hold.
