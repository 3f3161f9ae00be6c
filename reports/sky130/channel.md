# Readout channel on sky130: measured at schematic level

Written by `vamatch bench channel --report`; every figure below was measured by ngspice in that run
(the channel's layout is not built yet: the binding rows stay unmet until it is).

- C_TDI 1080 fF (x2 at 920 fF), C_OS 1080 fF, C_S = C_F 540 fF, C_int 460 / 919 fF
- Bias: one reference current 2.99 uA; cascode diodes for vbn 1.131 V, vbp 1.845 V (the cell's sized values)
- Offset predicted: sigma 64.5 uV (shares: MAZD 38 %, MS2A_1 25 %, MD2A_1 8 %, MS1_1 7 %, MAZ3D 5 %, MCR 5 %, MR 4 %, MISD 3 %, MAZ3 2 %, MS2B_1 1 %, MAZ 1 %, MIS 0 %, MRD 0 %, MFR 0 %, MD1_1 0 %, MI1P 0 %, MI1 0 %, MCO 0 %, MI2 0 %, MCOP 0 %, MI2P 0 %, MFOP 0 %, MFO 0 %)

| corner | offset (mV) | gain error 1.2n / 12.3n / 55n (%) | nonlinearity 460 / 920 fF (mV) | gain ratio 920/460 | supply (uA): cells / TDI amps / subtraction / bias (with iref) = total | max V_TDI (V) |
|---|---|---|---|---|---|---|
| tt | -0.495 | +0.010 / +0.022 / +0.019 | 0.592 / 0.213 | 0.5057 | 0.66 / 95.77 / 47.88 / 12.54 = 156.9 | 2.608 |
| ff | -0.538 | +0.013 / +0.028 / +0.017 | 0.595 / 0.233 | 0.5055 | 0.66 / 96.83 / 48.41 / 12.60 = 158.5 | 2.608 |
| ss | -0.460 | +0.013 / +0.025 / +0.020 | 0.609 / 0.207 | 0.5059 | 0.66 / 94.81 / 47.40 / 12.49 = 155.4 | 2.608 |

Monte Carlo at tt, seed 20261216 + run (kits' local-mismatch sections: devices and MIM):
- 40 runs (the brief's short form): offset mean -0.505 mV, sigma 72.8 uV, |mean| + 3 sigma 0.724 mV; sigma against the prediction +12.9 % (the band 40 runs allow: -41 .. +52 %)
- 200 runs: offset mean -0.488 mV, sigma 64.5 uV, |mean| + 3 sigma 0.681 mV; against the prediction +0.1 % (row mc_offset_agreement, 25 %)
- fitted AVT x 3 (fault_avt_x3): -66.6 %: caught
- TDI gain error at 1.2nA over the 23 runs whose cell 1 is not starved there (17 are; each cell's own step on C_TDI): mean -4.20 %, sigma 85.30 % (the detector bias's sigma exceeds I Rdet here: no linear prediction), |mean| + 3 sigma 260.09 %
- TDI gain error at 12.3nA over the 39 runs whose cell 1 is not starved there (1 are; each cell's own step on C_TDI): mean +4.42 %, sigma 27.92 % (predicted from the cells' gain and detector-bias sigma 28.69 %), |mean| + 3 sigma 88.17 %
- TDI gain error at 55nA over the 40 runs whose cell 1 is not starved there (0 are; each cell's own step on C_TDI): mean +1.42 %, sigma 7.03 % (predicted from the cells' gain and detector-bias sigma 7.91 %), |mean| + 3 sigma 22.51 %
- nonlinearity at 460 fF (1.2, 12.3, 55 nA): mean 19.116 mV, |mean| + 3 sigma 66.182 mV; starved inputs at 1.2 nA: 62 of 160 cells (predicted 64)

Planted faults (schematic, tt):
- fault_replica_dummy_removed: caught (check offset_3sigma, offset_mean_3sigma_mV 14.879, offset_mV -14.66, sigma_mV 0.0728)
- fault_half_width_mirror: caught (check tdi_gain_error, gain_error_pct 38.386, per_current_pct {'1.2n': 7.416, '12.3n': 22.442, '55n': 38.386}, device signal cell 1 MP3 at half width (schematic))

Offset: V_out - V_ro with every input open (0 A sources, as the replica's). dV: V_out less V_out at zero
input with the detectors' 1 MOhm shunts. Gain error: dV(four at I) / (4 dV(cell 1 alone at I)) - 1.
Nonlinearity: the largest deviation of dV(four at I) over 1.2/12.3/25/55 nA from its least-squares line.
Supply: each supply's mean current over the frame (the reference current is drawn from the bias
block's supply into the iref pin).
