# Readout channel on ihp-sg13g2: measured at schematic level

Written by `vamatch bench channel --kit ihp-sg13g2 --mc 200 --report`.
Every figure below was measured by ngspice in that run (the channel's layout is not built yet: the binding rows stay unmet until it is).

- C_TDI 1064 fF (x2 at 920 fF), C_OS 1064 fF, C_S = C_F 532 fF, C_int 460 / 920 fF
- Bias: one reference current 3.57 uA; cascode diodes for vbn 0.975 V, vbp 1.979 V (the cell's sized values)
- Offset predicted at tt: systematic -0.418 mV (the sizing's probe run at rest), sigma 153.4 uV, |mean| + 3 sigma 0.878 mV (shares of the sigma: MAZD 43 %, MAZ 13 %, MD2A_1 10 %, MRD 6 %, MAZ3D 6 %, MS2A_1 5 %, MCR 5 %, MS2B_1 3 %, MISD 3 %, MR 2 %, MAZ3 2 %, MS1_1 2 %, MIS 0 %, MCO 0 %, MFR 0 %, MD1_1 0 %, MCOP 0 %, MI1 0 %, MFO 0 %, MFOP 0 %, MI2 0 %, MI2P 0 %, MI1P 0 %)

| corner | offset (mV) | gain error 1.2n / 12.3n / 55n (%) | nonlinearity 460 / 920 fF (mV) | gain ratio 920/460 | supply (uA): cells / TDI amps / subtraction / bias (with iref) = total | max V_TDI (V) |
|---|---|---|---|---|---|---|
| tt | -0.419 | +0.016 / +0.010 / +0.012 | 0.196 / 0.028 | 0.5054 | 0.66 / 90.83 / 45.42 / 14.53 = 151.4 | 2.638 |
| ff | -0.455 | -0.005 / +0.011 / -0.007 | 0.210 / 0.071 | 0.5055 | 0.66 / 91.31 / 45.66 / 14.55 = 152.2 | 2.638 |
| ss | -0.385 | +0.003 / +0.010 / +0.013 | 0.188 / 0.011 | 0.5054 | 0.66 / 90.39 / 45.20 / 14.50 = 150.8 | 2.638 |

Monte Carlo at tt, seed 20261216 + run (kits' local-mismatch sections: devices and MIM):
- 40 runs (the brief's short form): offset mean -0.381 mV, sigma 137.3 uV, |mean| + 3 sigma 0.792 mV; sigma against the prediction -10.5 % (the band 40 runs allow: -41 .. +52 %)
- 200 runs: offset mean -0.403 mV, sigma 151.1 uV, |mean| + 3 sigma 0.857 mV; against the prediction -1.5 % (row mc_offset_agreement, 25 %)
- TDI gain error at 1.2nA over the 38 runs whose cell 1 is not starved there (2 are; each cell's own step on C_TDI): mean +36.46 %, sigma 123.18 % (the detector bias's sigma exceeds I Rdet here: no linear prediction), |mean| + 3 sigma 406.00 %
- TDI gain error at 12.3nA over the 40 runs whose cell 1 is not starved there (0 are; each cell's own step on C_TDI): mean -0.08 %, sigma 4.22 % (predicted from the cells' gain and detector-bias sigma 4.94 %), |mean| + 3 sigma 12.75 %
- TDI gain error at 55nA over the 40 runs whose cell 1 is not starved there (0 are; each cell's own step on C_TDI): mean -0.14 %, sigma 1.00 % (predicted from the cells' gain and detector-bias sigma 1.25 %), |mean| + 3 sigma 3.14 %
- nonlinearity at 460 fF (1.2, 12.3, 55 nA): mean 0.945 mV, |mean| + 3 sigma 4.471 mV; starved inputs at 1.2 nA: 14 of 160 cells (predicted 11)

Planted faults (fault_replica_dummy_removed, fault_half_width_mirror, fault_avt_x3): not run by this
command. The tests apply them to copies (tests/faults/, tests/test_channel.py) and record their rows;
`vamatch spec` prints them.

Offset: V_out - V_ro with every input open (0 A sources, as the replica's). dV: V_out less V_out at zero
input with the detectors' 1 MOhm shunts. Gain error: dV(four at I) / (4 dV(cell 1 alone at I)) - 1.
Nonlinearity: the largest deviation of dV(four at I) over 1.2/12.3/25/55 nA from its least-squares line.
Supply: each supply's mean current over the frame (the reference current is drawn from the bias
block's supply into the iref pin).
