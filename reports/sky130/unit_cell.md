# CMI unit cell on sky130: measured

Written by `vamatch layout cell` (or `vamatch run`); every figure below was measured by
ngspice, Magic, Netgen and KLayout in that run.

- Inputs: 1.2e-09..5.5e-08 A, tint 1e-05 s, Cint 4.6e-13 F (MIM drawn 4.4045e-13 F in 4 units of 7.27 x 7.27 um, plus the out-node parasitic 1.997e-14 F of the last extraction)
- Out-node parasitic measured in this run: 1.997e-14 F (extracted against schematic integrated voltage at 55 nA, tt)
- Extracted capacitance on `out`: 440.5 fF of sky130_fd_pr__cap_mim_m3_1 (4 devices, by the kit's model) + 17.9 fF parasitic C = 458.3 fF, against 460.4 fF sized (-0.5 %)
- Bias: vbn 0.842 V, vbp 1.905 V (bench supplies)
- Layout area: 1477.2 um2 (0.00148 mm2)
- DRC, Magic drc(full), euclidean: 0 errors
- DRC, KLayout sky130A_mr.drc (feol, beol, offgrid): 0 errors
- LVS (netgen): match True, property errors False, pins matched True
- Layout check: 2 closed guard ring(s), 4 tied-off dummy device(s)

| corner | netlist | gain error 1.2n | 12.3n | 25n | 55n | nonlinearity (mV) | supply (nA) | detector bias at 1.2n (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | +16.658 % | +0.420 % | +0.003 % | -0.192 % | 1.054 | 165.4 | 199 |
| tt | extracted | +13.607 % | -0.414 % | -0.227 % | -0.192 % | 1.879 | 164.5 | 163 |
| tt | extracted_rc | +13.808 % | -0.242 % | -0.063 % | -0.034 % | 1.860 | 164.5 | 163 |
| ff | schematic | +17.435 % | +0.381 % | -0.042 % | -0.240 % | 1.138 | 165.3 | 209 |
| ff | extracted | +14.417 % | -0.406 % | -0.224 % | -0.191 % | 1.960 | 164.5 | 173 |
| ss | schematic | +16.151 % | +0.488 % | +0.077 % | -0.112 % | 1.008 | 165.5 | 193 |
| ss | extracted | +13.059 % | -0.387 % | -0.197 % | -0.154 % | 1.832 | 164.7 | 157 |

Gain error: integrated voltage (v(out) at the end of the window minus v(out) 50 ns after
reset opens) against I x window / 460 fF. Nonlinearity: largest deviation of the four
integrated voltages from their best straight line. At 1.2 nA the gain error is dominated by
the detector node sitting off ground (the detector-bias column): on the 1 MOhm detector each
100 uV is 0.1 nA, an offset-like current that the straight-line fit absorbs. Spine limits:
1 % at 12.3 nA, 10 mV, held on the schematic and the C-extracted netlist at every corner.
`extracted_rc` is Magic's R+C netlist (tt), gating the same limits. Magic's `extresist`
re-adds every coupling capacitor to ground at both of its ends while `ext2spice extresist on`
keeps the original coupling caps; the R+C netlist here is made so that each node's total
capacitance equals the C-only netlist's (largest difference over the nodes 1.55 %).
