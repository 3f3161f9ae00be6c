kit: ihp-sg13g2
dev: sg13_hv_nmos
section: mos_tt_mismatch
seed: 130813
runs: 200
command: vamatch pelgrom --kit ihp-sg13g2 --dev sg13_hv_nmos --runs 200 --seed 130813
convention: pair A, B of one area WL each; dVT = |VT_A| - |VT_B|, dbeta = ln(beta_A
  / beta_B); sigma = A / sqrt(WL); 95 % intervals
avt_mV_um:
  value: 10.0621
  ci95:
  - 9.47022
  - 10.654
  chi2_red: 1.79246
abeta_pct_um:
  value: 0.979007
  ci95:
  - 0.935993
  - 1.02202
  chi2_red: 0.452863
abeta_indep_pct_um:
  value: 0.971542
  ci95:
  - 0.928856
  - 1.01423
  chi2_red: 0.587299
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
- w: 12.5
  l: 8.0
  area_um2: 100.0
  n: 200
  vgs_weak: 0.4994
  vgs_strong: 0.978
  gmid_weak: 25.3217
  gmid_strong: 4.99906
  sigma_dvt_mV: 0.946952
  sigma_dbeta_pct: 0.0959966
  rho: -0.1201
- w: 9.3
  l: 20.0
  area_um2: 186.0
  n: 200
  vgs_weak: 0.4922
  vgs_strong: 0.9739
  gmid_weak: 25.2847
  gmid_strong: 4.99988
  sigma_dvt_mV: 0.80907
  sigma_dbeta_pct: 0.0698456
  rho: 0.2093
csv: pelgrom_ihp-sg13g2_sg13_hv_nmos.csv
