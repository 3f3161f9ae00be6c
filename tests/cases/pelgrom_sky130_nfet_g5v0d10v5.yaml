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
  - 10.9782
  - 12.1635
  chi2_red: 1.35897
abeta_pct_um:
  value: 0.081687
  ci95:
  - 0.0592011
  - 0.104173
  chi2_red: 39.2528
abeta_indep_pct_um:
  value: 0.00229312
  ci95:
  - -0.000351152
  - 0.0049374
  chi2_red: 688.835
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
- w: 1.34
  l: 8.0
  area_um2: 10.72
  n: 200
  vgs_weak: 0.822
  vgs_strong: 1.166
  gmid_weak: 16.2206
  gmid_strong: 5.09431
  sigma_dvt_mV: 3.62299
  sigma_dbeta_pct: 0.0280561
  rho: -1.0
- w: 4.0
  l: 4.0
  area_um2: 16.0
  n: 200
  vgs_weak: 0.8285
  vgs_strong: 1.1696
  gmid_weak: 16.5739
  gmid_strong: 5.0327
  sigma_dvt_mV: 3.00404
  sigma_dbeta_pct: 0.0258221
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
