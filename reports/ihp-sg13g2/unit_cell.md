# CMI unit cell on ihp-sg13g2: measured

Written by `vamatch layout cell` (or `vamatch run`); every figure below was measured by
ngspice, Magic, Netgen and KLayout in that run.

- Inputs: 1.2e-09..5.5e-08 A, tint 1e-05 s, Cint 4.6e-13 F (MIM drawn 4.3791e-13 F in 4 units of 8.49 x 8.49 um, plus the out-node parasitic 2.199e-14 F of the last extraction)
- Out-node parasitic measured in this run: 2.198e-14 F (extracted against schematic integrated voltage at 55 nA, tt)
- Extracted capacitance on `out`: 437.9 fF of cap_cmim (4 devices, by the kit's model) + 17.1 fF parasitic C = 455.0 fF, against 459.9 fF sized (-1.1 %)
- Bias: vbn 0.679 V, vbp 2.374 V (bench supplies)
- Layout area: 2087.1 um2 (0.00209 mm2)
- DRC, KLayout run_drc.py, the kit's own deck: 0 errors; options: --no_density --mp=1 --density_thr=1
- LVS (netgen): match True, property errors False, pins matched True
- LVS (klayout): match True, property errors False, pins matched True
- Layout check: 2 closed guard ring(s), 4 tied-off dummy device(s)

| corner | netlist | gain error 1.2n | 12.3n | 25n | 55n | nonlinearity (mV) | supply (nA) | detector bias at 1.2n (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | +4.194 % | +0.181 % | -0.029 % | -0.136 % | 0.030 | 165.4 | 53 |
| tt | extracted | +1.661 % | -0.454 % | -0.248 % | -0.135 % | 0.687 | 164.4 | 27 |
| ff | schematic | +4.838 % | +0.169 % | -0.053 % | -0.175 % | 0.063 | 165.3 | 60 |
| ff | extracted | +2.408 % | -0.370 % | -0.180 % | -0.087 % | 0.706 | 164.4 | 34 |
| ss | schematic | +4.141 % | +0.290 % | +0.117 % | +0.100 % | 0.291 | 165.8 | 53 |
| ss | extracted | +1.514 % | -0.440 % | -0.194 % | +0.013 % | 0.913 | 164.8 | 26 |

Gain error: integrated voltage (v(out) at the end of the window minus v(out) 50 ns after
reset opens) against I x window / 460 fF. Nonlinearity: largest deviation of the four
integrated voltages from their best straight line. At 1.2 nA the gain error is dominated by
the detector node sitting off ground (the detector-bias column): on the 1 MOhm detector each
100 uV is 0.1 nA, an offset-like current that the straight-line fit absorbs. Spine limits:
1 % at 12.3 nA, 10 mV, held on the schematic and the C-extracted netlist at every corner.
