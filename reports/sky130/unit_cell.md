# CMI unit cell on sky130: measured

Written by `vamatch layout cell --kit sky130`.
Every figure below was measured by ngspice, Magic, Netgen and KLayout in that run.

- Inputs: 1.2e-09..5.5e-08 A, tint 1e-05 s, Cint 4.6e-13 F (MIM drawn 4.3572e-13 F in 4 units of 7.23 x 7.23 um, plus the out-node parasitic 2.438e-14 F of the extraction the sizing took, views/sky130/cell_parasitics.yaml)
- Out-node parasitic measured in this run: 2.437e-14 F (extracted against schematic integrated voltage at 55 nA, tt)
- Extracted capacitance on `out`: 435.7 fF of sky130_fd_pr__cap_mim_m3_1 (4 devices, by the kit's model) + 22.9 fF parasitic C = 458.6 fF, against 460.1 fF sized (-0.3 %)
- Bias: vbn 1.063 V, vbp 1.819 V (bench supplies)
- Layout area: 4141.1 um2 (0.00414 mm2)
- DRC, Magic drc(full), euclidean: 0 errors
- DRC, KLayout sky130A_mr.drc (feol, beol, offgrid): 0 errors
- LVS (netgen): match True, property errors False, pins matched True
- Layout check: 2 closed guard ring(s), 4 tied-off dummy device(s)
  - nfet region: 10 of 10 gates inside a closed p+ tap ring
  - pfet region: 11 of 11 gates inside a closed n+ tap in the nwell ring
  - mirror on g: 2 + 2 units, centroids 0.000 um apart, dummies at the ends 1 / 1
  - mirror on vm: 2 + 2 + 2 units, centroids 0.000 um apart, dummies at the ends 1 / 1
  - verdict: found (each region's ring, each matched group's common centroid and dummies)

| corner | netlist | gain error 1.2n | 12.3n | 25n | 55n | nonlinearity (mV) | supply (nA) | detector bias at 0 / 1.2n / 55n (uV) | same, end of window (uV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | +1.852 % | -0.320 % | -0.392 % | -0.407 % | 0.150 | 165.1 | 39 / 27 / 31 | 39 / 27 / 30 |
| tt | extracted | +1.759 % | -0.313 % | -0.350 % | -0.404 % | 0.132 | 164.7 | 39 / 27 / 31 | 39 / 31 / 154 |
| tt | extracted_rc | +1.936 % | -0.144 % | -0.185 % | -0.246 % | 0.123 | 164.7 | 39 / 27 / 32 | 39 / 31 / 155 |
| ff | schematic | +1.881 % | -0.336 % | -0.408 % | -0.430 % | 0.140 | 165.1 | 49 / 28 / 24 | 49 / 28 / 24 |
| ff | extracted | +1.843 % | -0.271 % | -0.310 % | -0.377 % | 0.128 | 164.7 | 49 / 28 / 24 | 49 / 31 / 146 |
| ss | schematic | +1.814 % | -0.307 % | -0.375 % | -0.375 % | 0.180 | 165.1 | 33 / 27 / 42 | 33 / 27 / 41 |
| ss | extracted | +1.671 % | -0.352 % | -0.384 % | -0.418 % | 0.144 | 164.7 | 33 / 27 / 42 | 33 / 30 / 167 |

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
`extracted_rc` is Magic's R+C netlist (tt), gating the same limits. Magic's `extresist`
re-adds every coupling capacitor to ground at both of its ends while `ext2spice extresist on`
keeps the original coupling caps; the R+C netlist here is made so that each node's total
capacitance equals the C-only netlist's (largest difference over the nodes 8.19 %).
