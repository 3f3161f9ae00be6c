# The specification table: every row of the brief (../shared/brief.md at writing time).
# kind: binding   - brief's binding row, per kit, after extraction; unmet -> the unmet list
#       agreement - prediction against ngspice ("must agree"); binding, per kit
#       fault     - a planted fault that must be caught by the named check; binding, per kit
#       stretch   - measured and printed, gates nothing
#       compared  - thesis figure, recomputed or only compared; gates nothing
#       spine     - this project's own step checks (issue 2); a miss fails CI through its test
# `brief` is the brief's figure, printed beside `limit`. A limit is revised at most once,
# by at most 2x (6 dB, 10 deg), with a written reason from hand analysis (`revised`).
rows:
  # --- binding, per kit, after extraction -------------------------------------------
  - {id: offset_3sigma, kind: binding, kits: each, op: "<=", limit: 10, unit: mV,
     brief: "<= 10 mV", what: "channel output offset after replica subtraction, mean + 3 sigma over 40 MC runs"}
  - {id: tdi_gain_error, kind: binding, kits: each, op: "<=", limit: 1, unit: "%",
     brief: "<= 1 %", what: "TDI gain error, four equal inputs against four times one input"}
  - {id: nonlinearity, kind: binding, kits: each, op: "<=", limit: 10, unit: mV,
     brief: "<= 10 mV", what: "channel nonlinearity 1.2-55 nA at 460 fF"}
  - {id: noise_e, kind: binding, kits: each, op: "<=", limit: 1000, unit: e- rms,
     brief: "<= 1000 e- rms", what: "channel input-referred noise at 460 fF, 10 us"}
  - {id: supply_current, kind: binding, kits: each, op: "<=", limit: 250, unit: uA,
     brief: "<= 250 uA", what: "supply current per channel"}
  - {id: channel_drc, kind: binding, kits: each, op: "<=", limit: 0, unit: errors,
     brief: "zero errors", what: "channel layout on the kit's full DRC deck"}
  - {id: channel_lvs, kind: binding, kits: each, op: "==", limit: 1, unit: match,
     brief: "match, pins and sizes", what: "channel LVS: unique match, no property errors, pins matched"}
  # --- agreement with ngspice -------------------------------------------------------
  - {id: mc_offset_agreement, kind: agreement, kits: each, op: "<=", limit: 25, unit: "%",
     brief: "within 25 %", what: "Monte Carlo offset sigma against the predicted sigma"}
  - {id: noise_agreement, kind: agreement, kits: each, op: "<=", limit: 20, unit: "%",
     brief: "within 20 %", what: ".noise against the predicted noise"}
  # --- planted faults (each must make its check fail) -------------------------------
  - {id: fault_half_width_mirror, kind: fault, kits: each, op: "==", limit: 1, unit: caught,
     brief: "must fail", what: "one unit-cell mirror device at half width -> gain-error row fails"}
  - {id: fault_cap_dropped, kind: fault, kits: each, op: "==", limit: 1, unit: caught,
     brief: "must fail", what: "one unit capacitor dropped from a TDI storage cap in layout -> LVS and gain error fail"}
  - {id: fault_replica_dummy_removed, kind: fault, kits: each, op: "==", limit: 1, unit: caught,
     brief: "must fail", what: "replica's dummy switch removed -> offset row fails"}
  - {id: fault_avt_x3, kind: fault, kits: each, op: "==", limit: 1, unit: caught,
     brief: "must fail", what: "fitted AVT scaled by 3 -> MC agreement row fails"}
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
  # --- spine: the CMI unit cell through sign-off (issue 2), SKY130 -------------------
  - {id: cell_gain_error, kind: spine, kits: [sky130], op: "<=", limit: 1, unit: "%",
     brief: "(spine) <= 1 % at 12.3 nA", what: "unit-cell current gain error at 12.3 nA, worst of tt/ff/ss, schematic"}
  - {id: cell_nonlinearity, kind: spine, kits: [sky130], op: "<=", limit: 10, unit: mV,
     brief: "(spine) <= 10 mV", what: "unit-cell nonlinearity over 1.2-55 nA, worst of tt/ff/ss, schematic"}
  - {id: cell_supply, kind: spine, kits: [sky130], op: "<=", limit: 250, unit: uA,
     brief: "(spine) <= 250 uA", what: "unit-cell supply current, worst of tt/ff/ss, schematic"}
  - {id: cell_gain_error_pex, kind: spine, kits: [sky130], op: "<=", limit: 1, unit: "%",
     brief: "(spine) <= 1 % at 12.3 nA", what: "unit-cell gain error at 12.3 nA, worst of tt/ff/ss, extracted"}
  - {id: cell_nonlinearity_pex, kind: spine, kits: [sky130], op: "<=", limit: 10, unit: mV,
     brief: "(spine) <= 10 mV", what: "unit-cell nonlinearity, worst of tt/ff/ss, extracted"}
  - {id: cell_drc_magic, kind: spine, kits: [sky130], op: "<=", limit: 0, unit: errors,
     brief: "(spine) zero", what: "unit cell, Magic drc(full)"}
  - {id: cell_drc_klayout, kind: spine, kits: [sky130], op: "<=", limit: 0, unit: errors,
     brief: "(spine) zero", what: "unit cell, KLayout sky130A_mr.drc feol+beol+offgrid"}
  - {id: cell_lvs, kind: spine, kits: [sky130], op: "==", limit: 1, unit: match,
     brief: "(spine) match", what: "unit cell, netgen LVS: unique match, no property errors, pins matched"}
  - {id: cell_layout_check, kind: spine, kits: [sky130], op: "==", limit: 1, unit: found,
     brief: "(spine) found", what: "unit cell: closed guard ring and tied-off dummies found in the GDS"}
  - {id: cell_area, kind: spine, kits: [sky130], unit: um2, brief: "(spine) reported", what: "unit-cell layout area"}
  - {id: cell_fault_missized, kind: spine, kits: [sky130], op: "==", limit: 1, unit: caught,
     brief: "(spine) must fail", what: "unit cell: MP3 at half width in layout -> LVS property error AND gain-error check fail"}
  - {id: cell_fault_spacing, kind: spine, kits: [sky130], op: "==", limit: 1, unit: caught,
     brief: "(spine) must fail", what: "unit cell: spacing cut -> both DRC decks report errors"}
  - {id: cell_fault_open, kind: spine, kits: [sky130], op: "==", limit: 1, unit: caught,
     brief: "(spine) must fail", what: "unit cell: a net opened in layout -> LVS mismatch"}
  - {id: cell_fault_short, kind: spine, kits: [sky130], op: "==", limit: 1, unit: caught,
     brief: "(spine) must fail", what: "unit cell: two nets shorted in layout -> LVS mismatch"}
