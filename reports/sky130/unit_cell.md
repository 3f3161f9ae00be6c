# CMI unit cell on sky130: measured

Written by `vamatch layout cell` (or `vamatch run`); every figure below was measured by
ngspice, Magic, Netgen and KLayout in that run.

- Inputs: 1.2e-09..5.5e-08 A, tint 1e-05 s, Cint 4.6e-13 F (MIM drawn 4.4045e-13 F in 4 units, plus the out-node parasitic 1.997e-14 F of the last extraction)
- Out-node parasitic measured in this run: 1.996e-14 F (extracted against schematic integrated voltage at 55 nA, tt)
- Bias: vbn 0.842 V, vbp 1.905 V (bench supplies)
- Layout area: 1477.2 um2 (0.00148 mm2)
- DRC: Magic drc(full) 0 errors; KLayout sky130A_mr.drc (feol, beol, offgrid) 0 errors
- LVS (netgen): match True, property errors False, pins matched True
- Layout check: 2 closed guard ring(s), 4 tied-off dummy device(s)

| corner | netlist | gain error 1.2n | 12.3n | 25n | 55n | nonlinearity (mV) | supply (nA) | detector bias at 1.2n (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | +16.658 % | +0.420 % | +0.003 % | -0.193 % | 1.054 | 165.4 | 199 |
| tt | extracted | +13.607 % | -0.414 % | -0.227 % | -0.192 % | 1.879 | 164.5 | 163 |
| tt | extracted_rc | +13.070 % | -1.452 % | -1.323 % | -1.302 % | 1.850 | 164.6 | 170 |
| ff | schematic | +17.436 % | +0.381 % | -0.042 % | -0.240 % | 1.138 | 165.3 | 209 |
| ff | extracted | +14.417 % | -0.406 % | -0.224 % | -0.191 % | 1.960 | 164.5 | 173 |
| ss | schematic | +16.151 % | +0.488 % | +0.077 % | -0.113 % | 1.008 | 165.5 | 193 |
| ss | extracted | +13.059 % | -0.387 % | -0.197 % | -0.154 % | 1.832 | 164.7 | 157 |

Gain error: integrated voltage (v(out) at the end of the window minus v(out) 50 ns after
reset opens) against I x window / 460 fF. Nonlinearity: largest deviation of the four
integrated voltages from their best straight line. At 1.2 nA the gain error is dominated by
the detector node sitting a few hundred uV off ground (the detector-bias column): on the 1 MOhm detector that is a few tenths of a nA, an offset-like current that
the straight-line fit absorbs. Spine limits: 1 % at 12.3 nA, 10 mV,
held on the schematic and the C-extracted netlist at every corner. `extracted_rc` is Magic's
extresist netlist (tt only, reported, not gating): its parasitic caps to vss sum to 264.3 fF
against 130.6 fF in the C-only netlist of the same layout: it writes each node's ground cap
twice (lumped on the net and again spread over the resistor nodes), so its gain error carries
a false extra load on `out`.
