# CMI unit cell on ihp-sg13g2: measured

Written by `vamatch layout cell --kit ihp-sg13g2`.
Every figure below was measured by ngspice, Magic, Netgen and KLayout in that run.

- Inputs: 1.2e-09..5.5e-08 A, tint 1e-05 s, Cint 4.6e-13 F (MIM drawn 4.3382e-13 F in 4 units of 8.45 x 8.45 um, plus the out-node parasitic 2.609e-14 F of the extraction the sizing took, views/ihp-sg13g2/cell_parasitics.yaml)
- Out-node parasitic measured in this run: 2.869e-14 F (extracted against schematic integrated voltage at 55 nA, tt)
- Extracted capacitance on `out`: 433.8 fF of cap_cmim (4 devices, by the kit's model) + 25.2 fF parasitic C = 459.0 fF, against 459.9 fF sized (-0.2 %)
- Bias: vbn 0.975 V, vbp 1.979 V (bench supplies)
- Layout area: 5049.0 um2 (0.00505 mm2)
- DRC, KLayout run_drc.py, the kit's own deck: 0 errors; options: --no_density --mp=1 --density_thr=1
- LVS (netgen): match True, property errors False, pins matched True
- LVS (klayout): match True, property errors False, pins matched True
- Layout check: 2 closed guard ring(s), 4 tied-off dummy device(s)
  - nfet region: 10 of 10 gates inside a closed p+ tap ring
  - pfet region: 11 of 11 gates inside a closed n+ tap in the nwell ring
  - mirror on a_2088_5892#: 2 + 2 units, centroids 0.000 um apart, dummies at the ends 1 / 1
  - mirror on a_2188_14856#: 2 + 2 + 2 units, centroids 0.000 um apart, dummies at the ends 1 / 1
  - verdict: found (each region's ring, each matched group's common centroid and dummies)

| corner | netlist | gain error 1.2n | 12.3n | 25n | 55n | nonlinearity (mV) | supply (nA) | detector bias at 0 / 1.2n / 55n (uV) | same, end of window (uV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | +1.275 % | -0.268 % | -0.339 % | -0.380 % | 0.023 | 165.1 | 53 / 20 / 14 | 53 / 20 / 14 |
| tt | extracted | +0.459 % | -0.822 % | -0.856 % | -0.941 % | 0.185 | 164.8 | 53 / 20 / 14 | 53 / 26 / 249 |
| ff | schematic | +2.233 % | -0.252 % | -0.332 % | -0.374 % | 0.120 | 165.1 | 87 / 31 / 15 | 87 / 31 / 15 |
| ff | extracted | +1.487 % | -0.739 % | -0.777 % | -0.867 % | 0.143 | 164.8 | 88 / 31 / 15 | 88 / 36 / 247 |
| ss | schematic | +1.032 % | -0.278 % | -0.348 % | -0.387 % | 0.005 | 165.0 | 43 / 17 / 13 | 43 / 17 / 13 |
| ss | extracted | +0.138 % | -0.908 % | -0.937 % | -1.015 % | 0.181 | 164.8 | 43 / 17 / 13 | 43 / 23 / 250 |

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
