# CMI unit cell on ihp-sg13g2: measured

Written by `vamatch layout cell` (or `vamatch run`); every figure below was measured by
ngspice, Magic, Netgen and KLayout in that run.

- Inputs: 1.2e-09..5.5e-08 A, tint 1e-05 s, Cint 4.6e-13 F (MIM drawn 4.3997e-13 F in 4 units of 8.51 x 8.51 um, plus the out-node parasitic 1.992e-14 F of the last extraction)
- Out-node parasitic measured in this run: 1.989e-14 F (extracted against schematic integrated voltage at 55 nA, tt)
- Extracted capacitance on `out`: 440.0 fF of cap_cmim (4 devices, by the kit's model) + 16.8 fF parasitic C = 456.8 fF, against 459.9 fF sized (-0.7 %)
- Bias: vbn 0.83 V, vbp 2.178 V (bench supplies)
- Layout area: 1913.8 um2 (0.00191 mm2)
- DRC, KLayout run_drc.py, the kit's own deck: 0 errors; options: --no_density --mp=1 --density_thr=1
- LVS (netgen): match True, property errors False, pins matched True
- LVS (klayout): match True, property errors False, pins matched True
- Layout check: 2 closed guard ring(s), 4 tied-off dummy device(s)

| corner | netlist | gain error 1.2n | 12.3n | 25n | 55n | nonlinearity (mV) | supply (nA) | detector bias at 0 / 1.2n / 55n (uV) | same, end of window (uV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | +2.542 % | +0.012 % | -0.127 % | -0.203 % | 0.009 | 165.2 | 60 / 33 / 34 | 60 / 33 / 34 |
| tt | extracted | +2.478 % | +0.123 % | -0.084 % | -0.197 % | 0.171 | 164.9 | 60 / 33 / 34 | 60 / 37 / 96 |
| ff | schematic | +2.845 % | +0.022 % | -0.121 % | -0.201 % | 0.021 | 165.2 | 97 / 37 / 33 | 97 / 37 / 33 |
| ff | extracted | +2.842 % | +0.192 % | -0.021 % | -0.142 % | 0.160 | 164.9 | 97 / 37 / 33 | 97 / 41 / 95 |
| ss | schematic | +2.437 % | -0.000 % | -0.133 % | -0.183 % | 0.070 | 165.2 | 45 / 32 / 44 | 45 / 32 / 44 |
| ss | extracted | +2.309 % | +0.051 % | -0.147 % | -0.229 % | 0.132 | 164.9 | 45 / 32 / 44 | 45 / 36 / 107 |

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
