kit: ihp-sg13g2
dev: sg13_hv_nmos
section: mos_tt_mismatch
seed: 130813
runs: 200
command: vamatch pelgrom --kit ihp-sg13g2 --dev sg13_hv_nmos --runs 200 --seed 130813
convention: pair A, B of one area WL each; dVT = |VT_A| - |VT_B|, dbeta = ln(beta_A
  / beta_B); sigma = A / sqrt(WL); 95 % intervals
avt_mV_um:
  value: 10.0629
  ci95:
  - 9.47108
  - 10.6547
  chi2_red: 1.79166
abeta_pct_um:
  value: 0.959949
  ci95:
  - 0.908294
  - 1.0116
  chi2_red: 1.49995
abeta_indep_pct_um:
  value: 0.953349
  ci95:
  - 0.897628
  - 1.00907
  chi2_red: 1.76961
model:
  file: ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mod_mismatch.lib
  avt_device_mV_um: 7.0
  avt_pair_mV_um: 9.89949
  abeta_device_pct_um: 0.5
  abeta_pair_pct_um: 0.707107
geometries:
- w: 1.0
  l: 1.0
  area_um2: 1.0
  n: 200
  vgs_weak: 0.5611
  vgs_strong: 1.0208
  gmid_weak: 26.4219
  gmid_strong: 4.50991
  sigma_dvt_mV: 9.44647
  sigma_dbeta_pct: 1.0159
  rho: -0.03757
- w: 2.0
  l: 2.0
  area_um2: 4.0
  n: 200
  vgs_weak: 0.5308
  vgs_strong: 0.9982
  gmid_weak: 25.8729
  gmid_strong: 4.93592
  sigma_dvt_mV: 5.21297
  sigma_dbeta_pct: 0.507071
  rho: -0.1155
- w: 4.0
  l: 4.0
  area_um2: 16.0
  n: 200
  vgs_weak: 0.5107
  vgs_strong: 0.9848
  gmid_weak: 25.5115
  gmid_strong: 4.99395
  sigma_dvt_mV: 2.48358
  sigma_dbeta_pct: 0.238114
  rho: -0.06104
- w: 3.66
  l: 8.0
  area_um2: 29.28
  n: 200
  vgs_weak: 0.4994
  vgs_strong: 0.978
  gmid_weak: 25.4353
  gmid_strong: 5.00192
  sigma_dvt_mV: 1.75049
  sigma_dbeta_pct: 0.17445
  rho: -0.133
- w: 12.5
  l: 8.0
  area_um2: 100.0
  n: 200
  vgs_weak: 0.4994
  vgs_strong: 0.978
  gmid_weak: 25.3216
  gmid_strong: 4.99905
  sigma_dvt_mV: 1.10355
  sigma_dbeta_pct: 0.0873276
  rho: 0.1865
csv: pelgrom_ihp-sg13g2_sg13_hv_nmos.csv
