# Readout channel on ihp-sg13g2: measured at schematic level

Written by `vamatch bench channel --report`; every figure below was measured by ngspice in that run
(the channel's layout is not built yet: the binding rows stay unmet until it is).

- C_TDI 1064 fF (x2 at 920 fF), C_OS 1064 fF, C_S = C_F 532 fF, C_int 460 / 920 fF
- Bias: one reference current 3.57 uA; cascode diodes for vbn 0.83 V, vbp 2.178 V (the cell's sized values)
- Offset predicted: sigma 154.8 uV (shares: MAZD 43 %, MAZ 13 %, MD2A_1 11 %, MAZ3D 6 %, MRD 6 %, MS2A_1 5 %, MCR 5 %, MS2B_1 3 %, MISD 3 %, MR 2 %, MAZ3 2 %, MS1_1 1 %, MIS 0 %, MFR 0 %, MCO 0 %, MD1_1 0 %, MCOP 0 %, MI2P 0 %, MI2 0 %, MFO 0 %, MI1 0 %, MI1P 0 %, MFOP 0 %)

| corner | offset (mV) | gain error 1.2n / 12.3n / 55n (%) | nonlinearity 460 / 920 fF (mV) | gain ratio 920/460 | supply (uA): cells / TDI amps / subtraction / bias (with iref) = total | max V_TDI (V) |
|---|---|---|---|---|---|---|
| tt | -0.420 | -0.011 / +0.010 / +0.012 | 0.144 / 0.010 | 0.5050 | 0.66 / 90.83 / 45.42 / 14.54 = 151.5 | 2.642 |
| ff | -0.457 | +0.015 / +0.009 / -0.008 | 0.084 / 0.010 | 0.5052 | 0.66 / 91.31 / 45.66 / 14.57 = 152.2 | 2.642 |
| ss | -0.389 | +0.015 / +0.011 / +0.013 | 0.172 / 0.009 | 0.5051 | 0.66 / 90.39 / 45.20 / 14.52 = 150.8 | 2.641 |

Monte Carlo at tt, seed 20261216 + run (kits' local-mismatch sections: devices and MIM):
- 40 runs (the brief's short form): offset mean -0.383 mV, sigma 138.4 uV, |mean| + 3 sigma 0.798 mV; sigma against the prediction -10.6 % (the band 40 runs allow: -41 .. +52 %)
- 200 runs: offset mean -0.406 mV, sigma 152.2 uV, |mean| + 3 sigma 0.863 mV; against the prediction -1.6 % (row mc_offset_agreement, 25 %)
- fitted AVT x 3 (fault_avt_x3): -42.3 %: caught
- TDI gain error at 1.2nA over the 25 runs whose cell 1 is not starved there (15 are; each cell's own step on C_TDI): mean +4.10 %, sigma 67.34 % (the detector bias's sigma exceeds I Rdet here: no linear prediction), |mean| + 3 sigma 206.13 %
- TDI gain error at 12.3nA over the 40 runs whose cell 1 is not starved there (0 are; each cell's own step on C_TDI): mean +0.68 %, sigma 12.88 % (predicted from the cells' gain and detector-bias sigma 12.45 %), |mean| + 3 sigma 39.31 %
- TDI gain error at 55nA over the 40 runs whose cell 1 is not starved there (0 are; each cell's own step on C_TDI): mean -0.32 %, sigma 2.75 % (predicted from the cells' gain and detector-bias sigma 3.15 %), |mean| + 3 sigma 8.58 %
- nonlinearity at 460 fF (1.2, 12.3, 55 nA): mean 5.553 mV, |mean| + 3 sigma 25.951 mV; starved inputs at 1.2 nA: 55 of 160 cells (predicted 45)

Planted faults (schematic, tt):
- fault_replica_dummy_removed: caught (check offset_3sigma, offset_mean_3sigma_mV 13.314, offset_mV -12.899, sigma_mV 0.1384)
- fault_half_width_mirror: caught (check tdi_gain_error, gain_error_pct 46.407, per_current_pct {'1.2n': 25.298, '12.3n': 36.07, '55n': 46.407}, device signal cell 1 MP3 at half width (schematic))

Offset: V_out - V_ro with every input open (0 A sources, as the replica's). dV: V_out less V_out at zero
input with the detectors' 1 MOhm shunts. Gain error: dV(four at I) / (4 dV(cell 1 alone at I)) - 1.
Nonlinearity: the largest deviation of dV(four at I) over 1.2/12.3/25/55 nA from its least-squares line.
Supply: each supply's mean current over the frame (the reference current is drawn from the bias
block's supply into the iref pin).
