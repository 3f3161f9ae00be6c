kit: sky130
dev: pfet_g5v0d10v5
section: tt_mm
seed: 130813
runs: 200
command: vamatch pelgrom --kit sky130 --dev pfet_g5v0d10v5 --runs 200 --seed 130813
convention: pair A, B of one area WL each; dVT = |VT_A| - |VT_B|, dbeta = ln(beta_A
  / beta_B); sigma = A / sqrt(WL); 95 % intervals
avt_mV_um:
  value: 16.8887
  ci95:
  - 16.1467
  - 17.6307
  chi2_red: 0.656448
abeta_pct_um:
  value: 0.426177
  ci95:
  - 0.348516
  - 0.503838
  chi2_red: 17.2022
abeta_indep_pct_um:
  value: 0.00242394
  ci95:
  - -0.000882748
  - 0.00573063
  chi2_red: 964.049
model:
  file: sky130A/libs.tech/combined/continuous/models_fet.spice
  avt_device_mV_um: 12.0
  avt_pair_mV_um: 16.9706
  abeta_device_pct_um: 0.0
  abeta_pair_pct_um: 0.0
geometries:
- w: 1.0
  l: 1.0
  area_um2: 1.0
  n: 200
  vgs_weak: 0.8974
  vgs_strong: 1.3684
  gmid_weak: 18.8484
  gmid_strong: 3.94036
  sigma_dvt_mV: 17.7406
  sigma_dbeta_pct: 0.269603
  rho: -0.9994
- w: 2.0
  l: 2.0
  area_um2: 4.0
  n: 200
  vgs_weak: 0.8266
  vgs_strong: 1.3841
  gmid_weak: 21.3886
  gmid_strong: 4.47559
  sigma_dvt_mV: 8.70509
  sigma_dbeta_pct: 0.242218
  rho: -1.0
- w: 1.72
  l: 8.0
  area_um2: 13.76
  n: 200
  vgs_weak: 0.8934
  vgs_strong: 1.3956
  gmid_weak: 19.0803
  gmid_strong: 4.40639
  sigma_dvt_mV: 4.41474
  sigma_dbeta_pct: 0.12071
  rho: -1.0
- w: 4.0
  l: 4.0
  area_um2: 16.0
  n: 200
  vgs_weak: 0.9022
  vgs_strong: 1.391
  gmid_weak: 19.43
  gmid_strong: 4.7885
  sigma_dvt_mV: 4.02601
  sigma_dbeta_pct: 0.114538
  rho: -1.0
- w: 12.5
  l: 8.0
  area_um2: 100.0
  n: 200
  vgs_weak: 0.8934
  vgs_strong: 1.3956
  gmid_weak: 19.5458
  gmid_strong: 5.00694
  sigma_dvt_mV: 1.68126
  sigma_dbeta_pct: 0.0470928
  rho: -1.0
csv: pelgrom_sky130_pfet_g5v0d10v5.csv
