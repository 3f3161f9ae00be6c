kit: sky130
dev: pfet_g5v0d10v5
section: tt_mm
seed: 130813
runs: 200
command: vamatch pelgrom --kit sky130 --dev pfet_g5v0d10v5 --runs 200 --seed 130813
convention: pair A, B of one area WL each; dVT = |VT_A| - |VT_B|, dbeta = ln(beta_A
  / beta_B); sigma = A / sqrt(WL); 95 % intervals
avt_mV_um:
  value: 16.8884
  ci95:
  - 16.1464
  - 17.6304
  chi2_red: 0.658445
abeta_pct_um:
  value: 0.429008
  ci95:
  - 0.350165
  - 0.507851
  chi2_red: 17.4965
abeta_indep_pct_um:
  value: 0.00234096
  ci95:
  - -0.00101583
  - 0.00569776
  chi2_red: 1065.17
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
- w: 4.0
  l: 4.0
  area_um2: 16.0
  n: 200
  vgs_weak: 0.9022
  vgs_strong: 1.391
  gmid_weak: 19.4289
  gmid_strong: 4.78674
  sigma_dvt_mV: 4.09639
  sigma_dbeta_pct: 0.116539
  rho: -1.0
- w: 12.5
  l: 8.0
  area_um2: 100.0
  n: 200
  vgs_weak: 0.8934
  vgs_strong: 1.3956
  gmid_weak: 19.5449
  gmid_strong: 5.00574
  sigma_dvt_mV: 1.60946
  sigma_dbeta_pct: 0.0450838
  rho: -1.0
- w: 5.66
  l: 20.0
  area_um2: 113.2
  n: 200
  vgs_weak: 0.8935
  vgs_strong: 1.3959
  gmid_weak: 19.4762
  gmid_strong: 4.91853
  sigma_dvt_mV: 1.58003
  sigma_dbeta_pct: 0.0445515
  rho: -1.0
csv: pelgrom_sky130_pfet_g5v0d10v5.csv
