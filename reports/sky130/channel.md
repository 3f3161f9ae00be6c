# Readout channel on sky130: measured at schematic level

Written by `vamatch bench channel --kit sky130 --mc 200 --report`.
Every figure below was measured by ngspice in that run (the channel's layout is not built yet: the binding rows stay unmet until it is).

- C_TDI 1080 fF (x2 at 920 fF), C_OS 1080 fF, C_S = C_F 540 fF, C_int 460 / 920 fF
- Bias: one reference current 2.99 uA; cascode diodes for vbn 1.063 V, vbp 1.819 V (the cell's sized values)
- Offset predicted at tt: systematic -0.495 mV (the sizing's probe run at rest), sigma 64.0 uV, |mean| + 3 sigma 0.687 mV (shares of the sigma: MAZD 38 %, MS2A_1 25 %, MD2A_1 9 %, MS1_1 6 %, MAZ3D 6 %, MCR 5 %, MR 4 %, MISD 3 %, MAZ3 2 %, MS2B_1 1 %, MAZ 0 %, MRD 0 %, MIS 0 %, MFR 0 %, MD1_1 0 %, MCO 0 %, MI1 0 %, MI2 0 %, MI1P 0 %, MCOP 0 %, MFO 0 %, MI2P 0 %, MFOP 0 %)

| corner | offset (mV) | gain error 1.2n / 12.3n / 55n (%) | nonlinearity 460 / 920 fF (mV) | gain ratio 920/460 | supply (uA): cells / TDI amps / subtraction / bias (with iref) = total | max V_TDI (V) |
|---|---|---|---|---|---|---|
| tt | -0.494 | -0.010 / +0.020 / +0.017 | 0.482 / 0.158 | 0.5062 | 0.66 / 95.77 / 47.88 / 12.55 = 156.9 | 2.604 |
| ff | -0.542 | +0.011 / +0.023 / +0.016 | 0.492 / 0.183 | 0.5060 | 0.66 / 96.83 / 48.41 / 12.61 = 158.5 | 2.604 |
| ss | -0.457 | +0.019 / +0.025 / +0.020 | 0.491 / 0.150 | 0.5064 | 0.66 / 94.81 / 47.40 / 12.50 = 155.4 | 2.604 |

Monte Carlo at tt, seed 20261216 + run (kits' local-mismatch sections: devices and MIM):
- 40 runs (the brief's short form): offset mean -0.505 mV, sigma 71.0 uV, |mean| + 3 sigma 0.718 mV; sigma against the prediction +11.1 % (the band 40 runs allow: -41 .. +52 %)
- 200 runs: offset mean -0.486 mV, sigma 65.1 uV, |mean| + 3 sigma 0.681 mV; against the prediction +1.8 % (row mc_offset_agreement, 25 %)
- TDI gain error at 1.2nA over the 33 runs whose cell 1 is not starved there (7 are; each cell's own step on C_TDI): mean +8.86 %, sigma 78.14 % (the detector bias's sigma exceeds I Rdet here: no linear prediction), |mean| + 3 sigma 243.29 %
- TDI gain error at 12.3nA over the 40 runs whose cell 1 is not starved there (0 are; each cell's own step on C_TDI): mean +1.35 %, sigma 8.85 % (predicted from the cells' gain and detector-bias sigma 10.05 %), |mean| + 3 sigma 27.89 %
- TDI gain error at 55nA over the 40 runs whose cell 1 is not starved there (0 are; each cell's own step on C_TDI): mean +0.43 %, sigma 2.50 % (predicted from the cells' gain and detector-bias sigma 2.85 %), |mean| + 3 sigma 7.94 %
- nonlinearity at 460 fF (1.2, 12.3, 55 nA): mean 3.165 mV, |mean| + 3 sigma 13.103 mV; starved inputs at 1.2 nA: 30 of 160 cells (predicted 37)

Planted faults (fault_replica_dummy_removed, fault_half_width_mirror, fault_avt_x3): not run by this
command. The tests apply them to copies (tests/faults/, tests/test_channel.py) and record their rows;
`vamatch spec` prints them.

Offset: V_out - V_ro with every input open (0 A sources, as the replica's). dV: V_out less V_out at zero
input with the detectors' 1 MOhm shunts. Gain error: dV(four at I) / (4 dV(cell 1 alone at I)) - 1.
Nonlinearity: the largest deviation of dV(four at I) over 1.2/12.3/25/55 nA from its least-squares line.
Supply: each supply's mean current over the frame (the reference current is drawn from the bias
block's supply into the iref pin).
