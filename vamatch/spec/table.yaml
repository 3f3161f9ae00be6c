# The specification table: every row of the brief (../shared/brief.md at writing time).
# kind: binding   - brief's binding row, per kit, after extraction; unmet -> the unmet list
#       agreement - prediction against ngspice ("must agree"); binding, per kit
#       fault     - a planted fault that must be caught by the named check; binding, per kit
#       stretch   - measured and printed, gates nothing
#       compared  - thesis figure, recomputed or only compared; gates nothing
#       spine     - this project's own step checks (issue 2); a miss fails CI through its test
# `brief` is the brief's figure, printed beside `limit`. A limit is revised at most once,
# by at most 2x (6 dB, 10 deg), with a written reason from hand analysis (`revised`).
# abs: true - the limit holds a magnitude (gain errors, agreements): the verdict compares
#             |value| with the limit, the table stores and shows the signed value.
# Rows in units errors/match/found/caught are counts (integers); faults record 1 caught, 0 not.
#
# bench: the bench inputs every bench and default of the code reads (spec.bench()); `brief`
# is the brief's text beside each. Values are engineering numbers (vamatch.units).
bench:
  inputs:  {value: [1.2n, 12.3n, 25n, 55n], unit: A, brief: "Bench inputs are 1.2, 12.3, 25 and 55 nA for 10 us."}
  tint:    {value: 10u, unit: s, brief: "Bench inputs are 1.2, 12.3, 25 and 55 nA for 10 us."}
  cint:    {value: [460f, 920f], unit: F, brief: "integration capacitors of 460 fF and 920 fF"}
  vdd:     {value: 3.3, unit: V, brief: "The proof block is one 3.3 V channel on both kits."}
  rdet:    {value: 1meg, unit: Ohm, brief: "(not in the brief) thesis detector shunt, README: a 1 MOhm detector"}
  corners:
    value: {sky130: [tt, ff, ss], ihp-sg13g2: [tt, ff, ss]}
    unit: corner
    brief: "a script holds each measured figure against the specification table at typical and at least two extreme corners"
rows:
  # --- binding, per kit, after extraction -------------------------------------------
  # Offset (issue 6): measured with ZERO input current, each input held by a 0 A source as the replica
  # channel's inputs are: the offset that switching, parasitics and the amplifiers make, which the replica
  # subtracts. The detector-bias error (V(det) through the detector's shunt) is a separate figure of the
  # detector interface: rows cell_det_bias* below.
  - {id: offset_3sigma, kind: binding, kits: each, op: "<=", limit: 10, unit: mV,
     brief: "<= 10 mV", what: "channel output offset after replica subtraction, |mean| + 3 sigma over 40 MC runs, zero input current (inputs held by 0 A sources)"}
  - {id: tdi_gain_error, kind: binding, kits: each, op: "<=", limit: 1, abs: true, unit: "%",
     brief: "<= 1 %", what: "TDI gain error, four equal inputs against four times one input"}
  - {id: nonlinearity, kind: binding, kits: each, op: "<=", limit: 10, unit: mV,
     brief: "<= 10 mV", what: "channel nonlinearity 1.2-55 nA at 460 fF"}
  # Noise (issue 13): rms of the channel output over frames, referred to the input as the charge of ONE detector
  # when all four detectors carry it (so TDI's square-root-of-N shows): e = sigma(V_out) / (dV_out/dQ_det) / q,
  # dQ_det = I tint of each detector, at 460 fF and 10 us, at zero input and at 1.2 nA (the row takes the larger).
  # Every noise source of the circuit counts (the eight cells' devices, the amplifiers, the subtraction, the kT/C
  # of every switch, the offset-storage capacitors); the detector is its 1 MOhm shunt made noiseless, and its own
  # noise (the photocurrent's shot noise, the shunt's thermal noise) is reported beside it, not counted. Flicker
  # below the frame rate counts: integrated from 1 Hz (a one-second acquisition). The per-cell figure (referred
  # through one cell's gain, dV_out/dQ of cell 1 alone) is printed beside it.
  - {id: noise_e, kind: binding, kits: each, op: "<=", limit: 1000, unit: e- rms,
     brief: "<= 1000 e- rms", what: "channel input-referred noise at 460 fF, 10 us: rms over frames per detector with all four lit, from 1 Hz, worst of zero input and 1.2 nA (definition above)"}
  - {id: supply_current, kind: binding, kits: each, op: "<=", limit: 250, unit: uA,
     brief: "<= 250 uA", what: "supply current per channel"}
  - {id: channel_drc, kind: binding, kits: each, op: "<=", limit: 0, unit: errors,
     brief: "zero errors", what: "channel layout on the kit's full DRC deck"}
  - {id: channel_lvs, kind: binding, kits: each, op: "==", limit: 1, unit: match,
     brief: "match, pins and sizes", what: "channel LVS: unique match, no property errors, pins matched"}
  # --- agreement with ngspice -------------------------------------------------------
  - {id: mc_offset_agreement, kind: agreement, kits: each, op: "<=", limit: 25, abs: true, unit: "%",
     brief: "within 25 %", what: "Monte Carlo offset sigma against the predicted sigma"}
  - {id: noise_agreement, kind: agreement, kits: each, op: "<=", limit: 20, abs: true, unit: "%",
     brief: "within 20 %", what: ".noise against the predicted noise: the .noise part and the transient (trnoise) total, each against the hand prediction over the same band, tt, the worse of the two, signed"}
  # --- planted faults (each must make its check fail) -------------------------------
  - {id: fault_half_width_mirror, kind: fault, kits: each, op: "==", limit: 1, unit: caught,
     brief: "must fail", what: "one unit-cell mirror device at half width -> gain-error row fails"}
  - {id: fault_cap_dropped, kind: fault, kits: each, op: "==", limit: 1, unit: caught,
     brief: "must fail", what: "one unit capacitor dropped from a TDI storage cap in layout -> LVS and gain error fail"}
  - {id: fault_replica_dummy_removed, kind: fault, kits: each, op: "==", limit: 1, unit: caught,
     brief: "must fail", what: "replica's dummy switch removed -> offset row fails"}
  - {id: fault_avt_x3, kind: fault, kits: each, op: "==", limit: 1, unit: caught,
     brief: "must fail", what: "fitted AVT scaled by 3 -> the channel's MC agreement row (mc_offset_agreement) fails"}
  - {id: fault_missized, kind: fault, kits: each, op: "==", limit: 1, unit: caught,
     brief: "CI: must fail", what: "key device mis-sized in layout -> LVS property error and spec check fail"}
  - {id: fault_net, kind: fault, kits: each, op: "==", limit: 1, unit: caught,
     brief: "CI: must fail", what: "a net shorted or opened in layout -> LVS fails"}
  - {id: fault_spacing, kind: fault, kits: each, op: "==", limit: 1, unit: caught,
     brief: "CI: must fail", what: "a spacing cut in layout -> DRC fails"}
  # --- stretch ----------------------------------------------------------------------
  - {id: tdi_amp_gain, kind: stretch, kits: each, op: ">=", limit: 60, unit: dB,
     brief: ">= 60 dB", what: "TDI amplifier open-loop gain"}
  - {id: tdi_amp_pm, kind: stretch, kits: each, op: ">=", limit: 60, unit: deg,
     brief: ">= 60 deg", what: "TDI amplifier phase margin"}
  - {id: channel_area, kind: stretch, kits: each, op: "<", limit: 0.06, unit: mm2,
     brief: "< 0.06 mm2", what: "channel area"}
  # --- thesis figures: recomputed, or compared only ---------------------------------
  - {id: thesis_286uv_electrons, kind: compared, kits: none, unit: e-, brief: "286 uV on 460 fF = 821 e-",
     what: "recomputed: 286 uV x 460 fF / q"}
  - {id: thesis_ktc_460f, kind: compared, kits: none, unit: e-, brief: "about 272 e-",
     what: "recomputed: sqrt(kT C) / q at 300 K, 460 fF"}
  - {id: thesis_tdi_snr, kind: compared, kits: none, unit: x, brief: "sqrt(N), N = 4",
     what: "recomputed: SNR gain of TDI over N = 4 stages"}
  - {id: thesis_residual_offset, kind: compared, kits: none, unit: mV, brief: "40 mV",
     what: "thesis residual offset, compared only"}
  - {id: thesis_total_noise, kind: compared, kits: none, unit: e-, brief: "2989 e-",
     what: "thesis total input-referred noise, compared only"}
  # --- spine: the CMI unit cell through sign-off (issue 2), every kit -----------------
  - {id: cell_gain_error, kind: spine, kits: each, op: "<=", limit: 1, abs: true, unit: "%",
     brief: "(spine) <= 1 % at 12.3 nA", what: "unit-cell current gain error at 12.3 nA, worst of tt/ff/ss, schematic"}
  - {id: cell_nonlinearity, kind: spine, kits: each, op: "<=", limit: 10, unit: mV,
     brief: "(spine) <= 10 mV", what: "unit-cell nonlinearity over 1.2-55 nA, worst of tt/ff/ss, schematic"}
  - {id: cell_supply, kind: spine, kits: each, op: "<=", limit: 250, unit: uA,
     brief: "(spine) <= 250 uA", what: "unit-cell supply current, worst of tt/ff/ss, schematic"}
  - {id: cell_gain_error_pex, kind: spine, kits: each, op: "<=", limit: 1, abs: true, unit: "%",
     brief: "(spine) <= 1 % at 12.3 nA", what: "unit-cell gain error at 12.3 nA, worst of tt/ff/ss, extracted"}
  - {id: cell_nonlinearity_pex, kind: spine, kits: each, op: "<=", limit: 10, unit: mV,
     brief: "(spine) <= 10 mV", what: "unit-cell nonlinearity, worst of tt/ff/ss, extracted"}
  - {id: cell_gain_error_rc, kind: spine, kits: [sky130], op: "<=", limit: 1, abs: true, unit: "%",
     brief: "(spine) <= 1 % at 12.3 nA", what: "unit-cell gain error at 12.3 nA, tt, R+C extracted (Magic extresist; IHP: see README)"}
  - {id: cell_nonlinearity_rc, kind: spine, kits: [sky130], op: "<=", limit: 10, unit: mV,
     brief: "(spine) <= 10 mV", what: "unit-cell nonlinearity, tt, R+C extracted"}
  - {id: cell_drc_magic, kind: spine, kits: [sky130], op: "<=", limit: 0, unit: errors,
     brief: "(spine) zero", what: "unit cell, Magic drc(full)"}
  - {id: cell_drc_klayout, kind: spine, kits: each, op: "<=", limit: 0, unit: errors,
     brief: "(spine) zero", what: "unit cell, the kit's KLayout deck (sky130A_mr.drc feol+beol+offgrid; IHP run_drc.py, density off)"}
  - {id: cell_lvs, kind: spine, kits: each, op: "==", limit: 1, unit: match,
     brief: "(spine) match", what: "unit cell, every LVS tool of the kit (netgen; IHP also KLayout run_lvs.py): match, no property errors, pins"}
  - {id: cell_layout_check, kind: spine, kits: each, op: "==", limit: 1, unit: found,
     brief: "(spine) found", what: "unit cell: read back from the GDS (flow.layout_verdict): each device region inside a closed tap ring of its kind, and each matched group (pairs and mirrors) in common centroid within the kit's grid step with a tied-off dummy at each end of its row"}
  - {id: cell_out_cap, kind: spine, kits: each, op: "<=", limit: 10, abs: true, unit: "%",
     brief: "(spine) within 10 %", what: "unit cell: extracted out-node C (MIM by the kit's model + parasitic) against the C it was sized to integrate on, signed"}
  # detector interface (issue 6): V(det) drives a dark current V(det)/Rdet through the 1 MOhm detector
  - {id: cell_det_bias, kind: spine, kits: each, op: "<=", limit: 100, abs: true, unit: uV,
     brief: "(issue 6) |V(det)| <= 100 uV", what: "systematic detector-node bias at 0, 1.2, 12.3, 25, 55 nA, worst of tt/ff/ss, schematic, signed"}
  - {id: cell_det_bias_pex, kind: spine, kits: each, op: "<=", limit: 100, abs: true, unit: uV,
     brief: "(issue 6) |V(det)| <= 100 uV", what: "systematic detector-node bias at 0, 1.2, 12.3, 25, 55 nA, worst of tt/ff/ss, extracted, signed"}
  - {id: cell_det_bias_3sigma, kind: stretch, kits: each, op: "<=", limit: 2.5, unit: mV,
     brief: "<= 2.5 mV (thesis 2.2.10: CMI cell-to-cell detector bias within ~2.5 mV)",
     what: "Monte Carlo 3 sigma of V(det), worst of 1.2/12.3/55 nA, tt, 200 runs; the dark current 3 sigma / 1 MOhm beside it"}
  - {id: cell_mc_agreement, kind: agreement, kits: each, op: "<=", limit: 25, abs: true, unit: "%",
     brief: "within 25 % (the brief's Monte Carlo agreement, on the cell)",
     what: "cell Monte Carlo sigma of V(det) and of the current gain (PMOS copy) against the Pelgrom prediction, worst of 1.2/12.3/55 nA, tt, 200 runs, signed"}
  - {id: cell_fault_avt_x3, kind: spine, kits: each, op: "==", limit: 1, unit: caught,
     brief: "(spine) must fail", what: "fitted AVT scaled by 3 -> the cell's MC agreement row (cell_mc_agreement) fails"}
  - {id: cell_area, kind: spine, kits: each, unit: um2, brief: "(spine) reported", what: "unit-cell layout area"}
  - {id: cell_fault_missized, kind: spine, kits: each, op: "==", limit: 1, unit: caught,
     brief: "(spine) must fail", what: "unit cell: MP3 at half width in layout -> LVS property error (every tool) AND gain-error check fail"}
  - {id: cell_fault_spacing, kind: spine, kits: each, op: "==", limit: 1, unit: caught,
     brief: "(spine) must fail", what: "unit cell: spacing cut -> every DRC deck of the kit reports errors"}
  - {id: cell_fault_open, kind: spine, kits: each, op: "==", limit: 1, unit: caught,
     brief: "(spine) must fail", what: "unit cell: a net opened in layout -> LVS mismatch (every tool)"}
  - {id: cell_fault_short, kind: spine, kits: each, op: "==", limit: 1, unit: caught,
     brief: "(spine) must fail", what: "unit cell: two nets shorted in layout -> LVS mismatch (every tool)"}
  # --- spine: the TDI summing stage and its amplifier (issue 7), every kit ------------
  # the amplifier's own sign-off (laid out alone), its benches with the stage's real load before
  # and after extraction, and the stage's first schematic-level figures of the channel's rows
  - {id: tdi_amp_gain_pex, kind: stretch, kits: each, op: ">=", limit: 60, unit: dB,
     brief: ">= 60 dB (after extraction)", what: "TDI amplifier open-loop gain with the stage's load, worst of tt/ff/ss, extracted"}
  - {id: tdi_amp_pm_pex, kind: stretch, kits: each, op: ">=", limit: 60, unit: deg,
     brief: ">= 60 deg (after extraction)", what: "TDI amplifier phase margin, worst of the transfer and C_TDI-reset loops and tt/ff/ss, extracted"}
  - {id: tdi_amp_supply, kind: spine, kits: each, op: "<=", limit: 100, unit: uA,
     brief: "(issue 7) <= 100 uA: two stages and the subtraction share the brief's 250 uA",
     what: "TDI amplifier supply current with its reference current, worst of tt/ff/ss, schematic"}
  - {id: tdi_settling, kind: spine, kits: each, op: "<=", limit: 500, unit: ns,
     brief: "(issue 7) 0.05 % within the transfer window (at most 1 us; 500 ns chosen)",
     what: "one transfer at 55 nA settles to 0.05 % of its step: time from S2 closing, worst of tt/ff/ss, schematic"}
  - {id: tdi_settling_pex, kind: spine, kits: each, op: "<=", limit: 500, unit: ns,
     brief: "(issue 7) 0.05 % within the transfer window (at most 1 us; 500 ns chosen)",
     what: "the same with the extracted amplifier, worst of tt/ff/ss"}
  - {id: stage_gain_error_sch, kind: spine, kits: each, op: "<=", limit: 1, abs: true, unit: "%",
     brief: "(spine) <= 1 %", what: "TDI gain error of the stage (four equal inputs against four times one), worst of 1.2/12.3/55 nA and tt/ff/ss, schematic, signed"}
  - {id: stage_nonlinearity_sch, kind: spine, kits: each, op: "<=", limit: 10, unit: mV,
     brief: "(spine) <= 10 mV", what: "nonlinearity of the stage's summed output over 1.2-55 nA, worst of tt/ff/ss, schematic"}
  - {id: tdi_cp_term, kind: spine, kits: each, op: "<=", limit: 20, abs: true, unit: "%",
     brief: "(issue 7) eq. 3.4's bottom-plate term against its hand value, within 20 %",
     what: "sum C_p / C_TDI measured (slope of V_TDI against V+ at zero input, less 1) against the hand value from the switches' op-point capacitances, worst of tt/ff/ss, schematic, signed"}
  - {id: tdi_amp_offset, kind: spine, kits: each, op: "<=", limit: 2, abs: true, unit: mV,
     brief: "(issue 7) |systematic offset| <= 2 mV, the sizing's mismatch sigma target",
     what: "TDI amplifier systematic input offset (out - V+ with out on inn), worst of tt/ff/ss, schematic, signed"}
  - {id: tdi_amp_offset_pex, kind: spine, kits: each, op: "<=", limit: 2, abs: true, unit: mV,
     brief: "(issue 7) |systematic offset| <= 2 mV, the sizing's mismatch sigma target",
     what: "the same, extracted: the planted half-width input device must fail it"}
  - {id: tdi_amp_noise_agreement, kind: agreement, kits: each, op: "<=", limit: 20, abs: true, unit: "%",
     brief: "within 20 % (the brief's noise agreement, at the amplifier)",
     what: ".noise input-referred noise of the amplifier in its transfer loop, integrated over the band the transfer sees, against the sizing's prediction, tt, signed"}
  - {id: tdi_amp_drc_magic, kind: spine, kits: [sky130], op: "<=", limit: 0, unit: errors,
     brief: "(spine) zero", what: "TDI amplifier, Magic drc(full)"}
  - {id: tdi_amp_drc_klayout, kind: spine, kits: each, op: "<=", limit: 0, unit: errors,
     brief: "(spine) zero", what: "TDI amplifier, the kit's KLayout deck (sky130A_mr.drc feol+beol+offgrid; IHP run_drc.py, density off)"}
  - {id: tdi_amp_lvs, kind: spine, kits: each, op: "==", limit: 1, unit: match,
     brief: "(spine) match", what: "TDI amplifier, every LVS tool of the kit: match with sizes (the triode nulling device and the MIM too), no property errors, pins"}
  - {id: tdi_amp_layout_check, kind: spine, kits: each, op: "==", limit: 1, unit: found,
     brief: "(spine) found", what: "TDI amplifier: read back from the GDS (flow.layout_verdict): each device region inside a closed tap ring of its kind, and each matched group (pairs and mirrors) in common centroid within the kit's grid step with a tied-off dummy at each end of its row"}
  - {id: tdi_amp_area, kind: spine, kits: each, unit: um2, brief: "(spine) reported", what: "TDI amplifier layout area"}
  - {id: tdi_amp_fault_missized, kind: spine, kits: each, op: "==", limit: 1, unit: caught,
     brief: "(spine) must fail", what: "TDI amplifier: MP1 (input pair) at half width in layout -> LVS property error (every tool) AND the extracted offset check fails"}
  # --- spine: the channel at schematic level (issue 12), every kit --------------------
  # schematic twins of the binding rows (the binding rows stay "after extraction": the channel's layout)
  - {id: offset_3sigma_sch, kind: spine, kits: each, op: "<=", limit: 10, unit: mV,
     brief: "(issue 12) <= 10 mV, schematic", what: "channel output offset after replica subtraction, |mean| + 3 sigma over 40 MC runs at tt, inputs open (0 A sources), schematic"}
  - {id: channel_offset_sch, kind: spine, kits: each, op: "<=", limit: 10, abs: true, unit: mV,
     brief: "(issue 12) <= 10 mV, schematic", what: "channel output offset, systematic, inputs open, worst of tt/ff/ss, schematic, signed"}
  - {id: tdi_gain_error_sch, kind: spine, kits: each, op: "<=", limit: 1, abs: true, unit: "%",
     brief: "(issue 12) <= 1 %, schematic", what: "channel TDI gain error, four equal inputs against four times one, at the subtraction's output, worst of 1.2/12.3/55 nA and tt/ff/ss, 460 fF, schematic, signed"}
  - {id: nonlinearity_sch, kind: spine, kits: each, op: "<=", limit: 10, unit: mV,
     brief: "(issue 12) <= 10 mV, schematic", what: "channel nonlinearity over 1.2-55 nA at 460 fF (920 fF beside it), worst of tt/ff/ss, schematic"}
  - {id: supply_current_sch, kind: spine, kits: each, op: "<=", limit: 250, unit: uA,
     brief: "(issue 12) <= 250 uA, schematic", what: "channel supply current with its reference current, worst of tt/ff/ss, schematic (split by block in the detail)"}
  - {id: channel_gain_ratio_920, kind: spine, kits: each, unit: ratio,
     brief: "(issue 12) measured (thesis Table 3.2: 0.50)", what: "gain of the 920 fF setting over the 460 fF one (ratio of the two lines' slopes), worst of tt/ff/ss, schematic"}
  - {id: mc_offset_agreement_short, kind: spine, kits: each, unit: "%",
     brief: "(issue 12) within the band 40 runs allow", what: "the 40-run short form of mc_offset_agreement: measured against predicted offset sigma, signed; the band beside it"}
  - {id: tdi_gain_error_mc, kind: stretch, kits: each, op: "<=", limit: 1, abs: true, unit: "%",
     brief: "(issue 12) <= 1 %, over mismatch", what: "channel TDI gain error at 12.3 nA, |mean| + 3 sigma over 40 MC runs at tt, schematic; predicted from the cells' gain sigma beside it"}
  - {id: nonlinearity_mc, kind: stretch, kits: each, op: "<=", limit: 10, unit: mV,
     brief: "(issue 12) <= 10 mV, over mismatch", what: "channel nonlinearity at 460 fF, |mean| + 3 sigma over 40 MC runs at tt, schematic"}
  - {id: starved_cells, kind: stretch, kits: each, op: "<=", limit: 0, unit: cells,
     brief: "(issue 12) none", what: "signal cells whose input device starves at 1.2 nA (V(det) below -0.9 I Rdet: no current reaches the mirror), of 160 (40 MC runs x 4)"}
  # --- spine: the channel's noise at schematic level (issue 13), every kit --------------------
  - {id: noise_e_sch, kind: spine, kits: each, op: "<=", limit: 1000, unit: e- rms,
     brief: "(issue 13) <= 1000 e- rms, schematic", what: "noise_e at schematic level: the transient's frames (trnoise sources sized from .noise) with the .noise flicker below the transient's span added, worst of zero input and 1.2 nA and of tt/ff/ss"}
  - {id: lag, kind: stretch, kits: each, unit: "%",
     brief: "(issue 13) measured", what: "share of a photocurrent step (1.2 -> 12.3 nA, back, 0 -> 1.2 nA) missing from the first frame after it, the largest of the steps and of tt/ff/ss (the input loop's bandwidth at each current beside it)"}
