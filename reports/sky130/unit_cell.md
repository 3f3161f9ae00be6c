# CMI unit cell on sky130: measured

Written by `vamatch layout cell` (or `vamatch run`); every figure below was measured by
ngspice, Magic, Netgen and KLayout in that run.

- Inputs: 1.2e-09..5.5e-08 A, tint 1e-05 s, Cint 4.6e-13 F (MIM drawn 4.3926e-13 F in 4 units of 7.26 x 7.26 um, plus the out-node parasitic 2.057e-14 F of the last extraction)
- Out-node parasitic measured in this run: 2.051e-14 F (extracted against schematic integrated voltage at 55 nA, tt)
- Extracted capacitance on `out`: 439.3 fF of sky130_fd_pr__cap_mim_m3_1 (4 devices, by the kit's model) + 18.6 fF parasitic C = 457.8 fF, against 459.8 fF sized (-0.4 %)
- Bias: vbn 1.131 V, vbp 1.845 V (bench supplies)
- Layout area: 1699.5 um2 (0.00170 mm2)
- DRC, Magic drc(full), euclidean: 0 errors
- DRC, KLayout sky130A_mr.drc (feol, beol, offgrid): 0 errors
- LVS (netgen): match True, property errors False, pins matched True
- Layout check: 2 closed guard ring(s), 4 tied-off dummy device(s)

| corner | netlist | gain error 1.2n | 12.3n | 25n | 55n | nonlinearity (mV) | supply (nA) | detector bias at 0 / 1.2n / 55n (uV) | same, end of window (uV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | +2.714 % | -0.090 % | -0.172 % | -0.184 % | 0.220 | 165.1 | 60 / 35 / 27 | 60 / 35 / 27 |
| tt | extracted | +3.652 % | +0.364 % | -0.020 % | -0.171 % | 0.367 | 164.6 | 60 / 35 / 27 | 62 / 53 / 94 |
| tt | extracted_rc | +3.826 % | +0.534 % | +0.145 % | -0.014 % | 0.377 | 164.6 | 60 / 35 / 28 | 61 / 53 / 94 |
| ff | schematic | +2.793 % | -0.101 % | -0.186 % | -0.210 % | 0.201 | 165.1 | 79 / 36 / 20 | 79 / 36 / 20 |
| ff | extracted | +3.788 % | +0.401 % | +0.010 % | -0.156 % | 0.374 | 164.6 | 79 / 36 / 20 | 81 / 54 / 85 |
| ss | schematic | +2.634 % | -0.080 % | -0.155 % | -0.138 % | 0.279 | 165.2 | 48 / 34 / 42 | 48 / 34 / 42 |
| ss | extracted | +3.517 % | +0.330 % | -0.043 % | -0.162 % | 0.345 | 164.7 | 48 / 34 / 42 | 49 / 52 / 111 |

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
capacitance equals the C-only netlist's (largest difference over the nodes 2.75 %).
