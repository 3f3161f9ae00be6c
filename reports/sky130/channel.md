# Readout channel on sky130: measured at schematic level

Written by `vamatch bench channel --report`; every figure below was measured by ngspice in that run
(the channel's layout is not built yet: the binding rows stay unmet until it is).

- C_TDI 1080 fF (x2 at 920 fF), C_OS 1080 fF, C_S = C_F 540 fF, C_int 460 / 919 fF
- Bias: one reference current 2.99 uA; cascode diodes for vbn 1.131 V, vbp 1.845 V (the cell's sized values)
- Offset predicted: sigma 64.1 uV (shares: MAZD 38 %, MS2A_1 24 %, MD2A_1 8 %, MS1_1 7 %, MAZ3D 6 %, MCR 5 %, MR 4 %, MISD 3 %, MAZ3 2 %, MS2B_1 1 %, MAZ 1 %, MIS 0 %, MRD 0 %, MFR 0 %, MD1_1 0 %, MI1P 0 %, MI1 0 %, MCO 0 %, MI2 0 %, MCOP 0 %, MI2P 0 %, MFOP 0 %, MFO 0 %)

| corner | offset (mV) | gain error 1.2n / 12.3n / 55n (%) | nonlinearity 460 / 920 fF (mV) | gain ratio 920/460 | supply (uA): cells / TDI amps / subtraction / bias (with iref) = total | max V_TDI (V) |
|---|---|---|---|---|---|---|
| tt | -0.493 | -0.112 / -0.037 / -0.001 | 0.512 / 0.222 | 0.5058 | 0.66 / 95.77 / 47.88 / 12.54 = 156.9 | 2.608 |
| ff | -0.531 | -0.103 / +0.041 / -0.024 | 0.437 / 0.229 | 0.5058 | 0.66 / 96.83 / 48.41 / 12.60 = 158.5 | 2.608 |
| ss | -0.459 | -0.119 / -0.127 / +0.007 | 0.766 / 0.304 | 0.5060 | 0.66 / 94.81 / 47.40 / 12.49 = 155.4 | 2.608 |

Monte Carlo at tt, seed 20261216 + run (kits' local-mismatch sections: devices and MIM):
- 40 runs (the brief's short form): offset mean -0.503 mV, sigma 72.7 uV, |mean| + 3 sigma 0.721 mV; sigma against the prediction +13.4 % (the band 40 runs allow: -41 .. +52 %)
- 200 runs: offset mean -0.486 mV, sigma 64.4 uV, |mean| + 3 sigma 0.679 mV; against the prediction +0.5 % (row mc_offset_agreement, 25 %)
- fitted AVT x 3 (fault_avt_x3): -66.5 %: caught
- TDI gain error at 1.2nA over 40 runs (each cell's own step on C_TDI): mean +4.361 %, sigma 16.385 % (predicted from the cells' gain sigma 7.668 %), |mean| + 3 sigma 53.515 %
- TDI gain error at 12.3nA over 40 runs (each cell's own step on C_TDI): mean +11.459 %, sigma 40.149 % (predicted from the cells' gain sigma 6.906 %), |mean| + 3 sigma 131.907 %
- TDI gain error at 55nA over 40 runs (each cell's own step on C_TDI): mean +2.055 %, sigma 9.760 % (predicted from the cells' gain sigma 5.337 %), |mean| + 3 sigma 31.336 %
- nonlinearity at 460 fF (1.2, 12.3, 55 nA): mean 24.011 mV, |mean| + 3 sigma 84.995 mV; starved inputs at 1.2 nA: 0 of 160 cells

Planted faults (schematic, tt):
- fault_replica_dummy_removed: caught (check offset_3sigma, offset_mean_3sigma_mV 14.876, offset_mV -14.658, sigma_mV 0.0727)
- fault_half_width_mirror: caught (check tdi_gain_error, gain_error_pct 38.379, device signal cell 1 MP3 at half width (schematic))

Offset: V_out - V_ro with every input open (0 A sources, as the replica's). dV: V_out less V_out at zero
input with the detectors' 1 MOhm shunts. Gain error: dV(four at I) / (4 dV(cell 1 alone at I)) - 1.
Nonlinearity: the largest deviation of dV(four at I) over 1.2/12.3/25/55 nA from its least-squares line.
Supply: each supply's mean current over the frame, plus the reference current.
