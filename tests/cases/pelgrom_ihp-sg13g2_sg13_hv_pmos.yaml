kit: ihp-sg13g2
dev: sg13_hv_pmos
section: mos_tt_mismatch
seed: 130813
runs: 200
command: vamatch pelgrom --kit ihp-sg13g2 --dev sg13_hv_pmos --runs 200 --seed 130813
convention: pair A, B of one area WL each; dVT = |VT_A| - |VT_B|, dbeta = ln(beta_A
  / beta_B); sigma = A / sqrt(WL); 95 % intervals
avt_mV_um:
  value: 6.51327
  ci95:
  - 6.12945
  - 6.8971
  chi2_red: 1.79899
abeta_pct_um:
  value: 0.868474
  ci95:
  - 0.78688
  - 0.950067
  chi2_red: 4.57249
abeta_indep_pct_um:
  value: 0.861963
  ci95:
  - 0.780357
  - 0.943569
  chi2_red: 4.64327
model:
  file: ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mod_mismatch.lib
  avt_device_mV_um: 4.5
  avt_pair_mV_um: 6.36396
  abeta_device_pct_um: 0.4
  abeta_pair_pct_um: 0.565685
geometries:
- w: 1.0
  l: 1.0
  area_um2: 1.0
  n: 200
  vgs_weak: 0.5841
  vgs_strong: 1.0219
  gmid_weak: 22.2869
  gmid_strong: 4.96188
  sigma_dvt_mV: 6.1125
  sigma_dbeta_pct: 0.869046
  rho: -0.06516
- w: 2.0
  l: 2.0
  area_um2: 4.0
  n: 200
  vgs_weak: 0.5958
  vgs_strong: 1.0325
  gmid_weak: 22.4934
  gmid_strong: 4.99909
  sigma_dvt_mV: 3.37854
  sigma_dbeta_pct: 0.432777
  rho: -0.1301
- w: 4.0
  l: 4.0
  area_um2: 16.0
  n: 200
  vgs_weak: 0.5998
  vgs_strong: 1.0371
  gmid_weak: 22.5724
  gmid_strong: 5.00487
  sigma_dvt_mV: 1.60654
  sigma_dbeta_pct: 0.207158
  rho: -0.06068
- w: 3.64
  l: 20.0
  area_um2: 72.8
  n: 200
  vgs_weak: 0.6018
  vgs_strong: 1.0402
  gmid_weak: 22.5976
  gmid_strong: 5.0055
  sigma_dvt_mV: 0.718511
  sigma_dbeta_pct: 0.119124
  rho: -0.1369
- w: 12.5
  l: 8.0
  area_um2: 100.0
  n: 200
  vgs_weak: 0.6012
  vgs_strong: 1.0391
  gmid_weak: 22.5926
  gmid_strong: 4.99827
  sigma_dvt_mV: 0.714008
  sigma_dbeta_pct: 0.0762731
  rho: 0.1785
csv: pelgrom_ihp-sg13g2_sg13_hv_pmos.csv
