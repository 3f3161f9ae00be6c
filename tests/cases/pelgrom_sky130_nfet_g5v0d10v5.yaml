kit: sky130
dev: nfet_g5v0d10v5
section: tt_mm
seed: 130813
runs: 200
command: vamatch pelgrom --kit sky130 --dev nfet_g5v0d10v5 --runs 200 --seed 130813
convention: pair A, B of one area WL each; dVT = |VT_A| - |VT_B|, dbeta = ln(beta_A
  / beta_B); sigma = A / sqrt(WL); 95 % intervals
avt_mV_um:
  value: 11.5709
  ci95:
  - 10.9784
  - 12.1634
  chi2_red: 1.35822
abeta_pct_um:
  value: 0.085896
  ci95:
  - 0.0601938
  - 0.111598
  chi2_red: 46.3821
abeta_indep_pct_um:
  value: 0.00211564
  ci95:
  - -0.000635099
  - 0.00486638
  chi2_red: 875.733
model:
  file: sky130A/libs.tech/combined/continuous/models_fet.spice
  avt_device_mV_um: 8.2
  avt_pair_mV_um: 11.5966
  abeta_device_pct_um: 0.0
  abeta_pair_pct_um: 0.0
geometries:
- w: 1.0
  l: 1.0
  area_um2: 1.0
  n: 200
  vgs_weak: 0.8398
  vgs_strong: 1.1644
  gmid_weak: 16.2499
  gmid_strong: 5.08659
  sigma_dvt_mV: 11.851
  sigma_dbeta_pct: 0.0442227
  rho: -0.9855
- w: 2.0
  l: 2.0
  area_um2: 4.0
  n: 200
  vgs_weak: 0.8252
  vgs_strong: 1.1648
  gmid_weak: 16.7573
  gmid_strong: 5.04671
  sigma_dvt_mV: 5.18662
  sigma_dbeta_pct: 0.033304
  rho: -0.9994
- w: 4.0
  l: 4.0
  area_um2: 16.0
  n: 200
  vgs_weak: 0.8285
  vgs_strong: 1.1696
  gmid_weak: 16.5744
  gmid_strong: 5.03287
  sigma_dvt_mV: 2.96658
  sigma_dbeta_pct: 0.0255381
  rho: -1.0
- w: 4.46
  l: 20.0
  area_um2: 89.2
  n: 200
  vgs_weak: 0.8202
  vgs_strong: 1.1667
  gmid_weak: 16.5404
  gmid_strong: 5.06147
  sigma_dvt_mV: 1.27187
  sigma_dbeta_pct: 0.0120748
  rho: -1.0
- w: 12.5
  l: 8.0
  area_um2: 100.0
  n: 200
  vgs_weak: 0.822
  vgs_strong: 1.166
  gmid_weak: 16.3511
  gmid_strong: 5.00201
  sigma_dvt_mV: 1.17517
  sigma_dbeta_pct: 0.0102456
  rho: -1.0
csv: pelgrom_sky130_nfet_g5v0d10v5.csv
