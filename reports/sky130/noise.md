# Readout channel on sky130: input-referred noise and lag at schematic level

Written by `vamatch bench channel --kit sky130 --noise --report`.
Every figure below was measured by ngspice in that run (the hand prediction beside it). e = sigma(V_out) C_TDI / (4 q): rms over frames, referred to the charge
of ONE detector with all four lit (spec row noise_e); the per-cell figure through one cell's gain is 4 e.
C_TDI 1080 fF. The detectors' 1 MOhm shunts are noiseless; their own noise is beside.
Transient at tt, 0A: the committed long form (tests/cases/trnoise_sky130.csv, 21 frames, written by `vamatch bench channel --kit sky130 --noise --frames 21 --report`), its first frame reproduced bit for bit in this run (1 frame run).
Transient at tt, 1.2nA: the committed long form (tests/cases/trnoise_sky130.csv, 21 frames, written by `vamatch bench channel --kit sky130 --noise --frames 21 --report`), its first frame reproduced bit for bit in this run (1 frame run).

| corner | input | e (row) | .noise part | transient | per cell | cells' loops | amp_tdi_signal | amp_tdi_replica | amp_sub | ktc_reset | ktc_s1 | ktc_s2 | ktc_az | ktc_mco | ktc_az3 | ktc_sub_other | ktc_g2_static | detector's own |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0A | 2400 | 1642 | 2400 (20 frames, band 0.68..1.32) | 9599 | 36 | 1012 | 948 | 774 | 183 | 61 | 164 | 245 | 0 | 226 | 0 | 0 | 1 |
| tt | 1.2nA | 2573 | 1703 | 2536 (20 frames, band 0.68..1.32) | 10292 | 451 | 1012 | 948 | 774 | 183 | 61 | 164 | 245 | 0 | 226 | 0 | 0 | 63 |
| ff | 0A | 1657 | 1657 | - | 6629 | 47 | 1021 | 958 | 781 | 183 | 61 | 164 | 245 | 0 | 226 | 0 | 0 | 2 |
| ff | 1.2nA | 1717 | 1717 | - | 6868 | 451 | 1021 | 958 | 781 | 183 | 61 | 164 | 245 | 0 | 226 | 0 | 0 | 63 |
| ss | 0A | 1625 | 1625 | - | 6501 | 28 | 1000 | 936 | 767 | 183 | 61 | 164 | 245 | 0 | 226 | 0 | 0 | 1 |
| ss | 1.2nA | 1686 | 1686 | - | 6745 | 450 | 1000 | 936 | 767 | 183 | 61 | 164 | 245 | 0 | 226 | 0 | 0 | 63 |

Prediction by hand (sizing/cell_noise.py, sizing/channel_noise.py) at tt, against the measurement over the same band:

- from 1 Hz, 0A: predicted 1488 e- (cells 35; amp_tdi_signal 909, amp_tdi_replica 859, amp_sub 688, ktc_reset 183, ktc_s1 61, ktc_s2 164, ktc_az 245, ktc_az3 226)
- from 1 Hz, 1.2nA: predicted 1555 e- (cells 455; amp_tdi_signal 909, amp_tdi_replica 859, amp_sub 688, ktc_reset 183, ktc_s1 61, ktc_s2 164, ktc_az 245, ktc_az3 226)
- from 3.17e+03 Hz, 0A: predicted 1488 e- (cells 13; amp_tdi_signal 909, amp_tdi_replica 859, amp_sub 688, ktc_reset 183, ktc_s1 61, ktc_s2 164, ktc_az 245, ktc_az3 226)
- from 3.17e+03 Hz, 1.2nA: predicted 1491 e- (cells 103; amp_tdi_signal 909, amp_tdi_replica 859, amp_sub 688, ktc_reset 183, ktc_s1 61, ktc_s2 164, ktc_az 245, ktc_az3 226)
- agreement (predicted against measured, %): noise 0 -9.4, transient 0 -38.0, noise 1.2n -8.7, transient 1.2n -41.2; row noise_agreement -41.2 % (transient 1.2n)

The input loop's charge noise a cell at 1.2nA (tt) by the lower limit of the integral (flicker below the frame rate counts): from 1 Hz 901 e-, from 3.17e+03 Hz 220 e-

Lag: the share of a photocurrent step missing from the first frame after it (benches/lag.py), and the input
loop's -3 dB bandwidth:

| corner | 1.2n->12.3n | 12.3n->1.2n | 0->1.2n | bandwidth (Hz) at 0 / 1.2n / 12.3n / 55n A |
|---|---|---|---|---|
| tt | 99.9 % | 79.0 % | 100.0 % | 0.416 / 153 / 1.02e+04 / 8.04e+04 |
| ff | 99.9 % | 78.8 % | 100.0 % | 0.685 / 153 / 1.04e+04 / 8.43e+04 |
| ss | 99.9 % | 79.3 % | 100.0 % | 0.274 / 152 / 9.9e+03 / 7.58e+04 |
