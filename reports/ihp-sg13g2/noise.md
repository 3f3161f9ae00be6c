# Readout channel on ihp-sg13g2: input-referred noise and lag at schematic level

Written by `vamatch bench channel --kit ihp-sg13g2 --noise --report`.
Every figure below was measured by ngspice in that run (the hand prediction beside it). e = sigma(V_out) C_TDI / (4 q): rms over frames, referred to the charge
of ONE detector with all four lit (spec row noise_e); the per-cell figure through one cell's gain is 4 e.
C_TDI 1064 fF. The detectors' 1 MOhm shunts are noiseless; their own noise is beside.
Transient at tt, 0A: the committed long form (tests/cases/trnoise_ihp-sg13g2.csv, 21 frames, written by `vamatch bench channel --kit ihp-sg13g2 --noise --frames 21 --report`), its first frame reproduced bit for bit in this run (1 frame run).
Transient at tt, 1.2nA: the committed long form (tests/cases/trnoise_ihp-sg13g2.csv, 21 frames, written by `vamatch bench channel --kit ihp-sg13g2 --noise --frames 21 --report`), its first frame reproduced bit for bit in this run (1 frame run).

| corner | input | e (row) | .noise part | transient | per cell | cells' loops | amp_tdi_signal | amp_tdi_replica | amp_sub | ktc_reset | ktc_s1 | ktc_s2 | ktc_az | ktc_mco | ktc_az3 | ktc_sub_other | ktc_g2_static | detector's own |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0A | 1947 | 1501 | 1946 (20 frames, band 0.68..1.32) | 7787 | 62 | 919 | 863 | 710 | 182 | 62 | 162 | 221 | 0 | 212 | 0 | 0 | 1 |
| tt | 1.2nA | 1610 | 1610 | 1370 (20 frames, band 0.68..1.32) | 6438 | 584 | 919 | 863 | 710 | 182 | 62 | 162 | 221 | 0 | 212 | 0 | 0 | 81 |
| ff | 0A | 1497 | 1497 | - | 5988 | 95 | 915 | 859 | 706 | 182 | 62 | 162 | 221 | 0 | 212 | 0 | 0 | 3 |
| ff | 1.2nA | 1582 | 1582 | - | 6328 | 520 | 915 | 859 | 706 | 182 | 62 | 162 | 221 | 0 | 212 | 0 | 0 | 72 |
| ss | 0A | 1506 | 1506 | - | 6025 | 57 | 923 | 865 | 713 | 182 | 62 | 162 | 221 | 0 | 212 | 0 | 0 | 1 |
| ss | 1.2nA | 1620 | 1620 | - | 6482 | 601 | 923 | 865 | 713 | 182 | 62 | 162 | 221 | 0 | 212 | 0 | 0 | 84 |

Prediction by hand (sizing/cell_noise.py, sizing/channel_noise.py) at tt, against the measurement over the same band:

- from 1 Hz, 0A: predicted 1359 e- (cells 70; amp_tdi_signal 825, amp_tdi_replica 771, amp_sub 640, ktc_reset 182, ktc_s1 62, ktc_s2 162, ktc_az 221, ktc_az3 212)
- from 1 Hz, 1.2nA: predicted 1485 e- (cells 602; amp_tdi_signal 825, amp_tdi_replica 771, amp_sub 640, ktc_reset 182, ktc_s1 62, ktc_s2 162, ktc_az 221, ktc_az3 212)
- from 3.17e+03 Hz, 0A: predicted 1358 e- (cells 36; amp_tdi_signal 825, amp_tdi_replica 771, amp_sub 640, ktc_reset 182, ktc_s1 62, ktc_s2 162, ktc_az 221, ktc_az3 212)
- from 3.17e+03 Hz, 1.2nA: predicted 1372 e- (cells 195; amp_tdi_signal 825, amp_tdi_replica 771, amp_sub 640, ktc_reset 182, ktc_s1 62, ktc_s2 162, ktc_az 221, ktc_az3 212)
- agreement (predicted against measured, %): noise 0 -9.4, transient 0 -30.2, noise 1.2n -7.7, transient 1.2n +0.1; row noise_agreement -30.2 % (transient 0)

The input loop's charge noise a cell at 1.2nA (tt) by the lower limit of the integral (flicker below the frame rate counts): from 1 Hz 1168 e-, from 3.17e+03 Hz 377 e-

Lag: the share of a photocurrent step missing from the first frame after it (benches/lag.py), and the input
loop's -3 dB bandwidth:

| corner | 1.2n->12.3n | 12.3n->1.2n | 0->1.2n | bandwidth (Hz) at 0 / 1.2n / 12.3n / 55n A |
|---|---|---|---|---|
| tt | 98.4 % | 72.9 % | 100.0 % | 0.47 / 253 / 1.24e+04 / 7.52e+04 |
| ff | 98.6 % | 73.1 % | 100.0 % | 1.37 / 196 / 1.21e+04 / 7.52e+04 |
| ss | 98.4 % | 72.9 % | 100.0 % | 0.437 / 266 / 1.24e+04 / 7.51e+04 |
