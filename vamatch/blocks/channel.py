"""The readout channel as a block of the one chain (thesis 3.3.2-3.3.3, Fig. 3.8 and 3.12, eq. 3.4,
3.7, 3.8): a signal TDI stage, its zero-current replica, the subtraction and the bias, built of the
unit cell and the TDI amplifier (their own subckts). Schematic level in this release: sizing, views,
the corner benches and the Monte Carlo; the layout is not built yet (it stands in the unmet list)."""

from vamatch import VamatchError, spec, templates
from vamatch.benches import channel as bench_mod
from vamatch.benches import tdi_stage

NAME = "channel"
TOP = "channel"
PREFIX = "channel"
PARAMS = "channel_params.yaml"
REPORT = "channel.md"
RC = False


def size(kit, view_dir, iin=None, tint=None, cint=None, offset=None, probed=None, measure=None, runs=None, **kw):
    """Size the cell and the stage from the inputs (their own sizing rules), then the channel around them;
    the view holds all three (`cell`, `tdi`, the channel's own keys). The offset target sizes C_OS
    (sizing/channel_offset.py `fit`): the command refuses where the predicted |mean| + 3 sigma cannot meet it.
    `probed`: the first sizing's measured offset ({"mean_v", "sensitivity"}, channel_offset.probe), taken instead
    of measuring it (one transient a switch); `measure(params)`: how a resized channel's are measured (default:
    channel_offset.probe in a run folder under `runs`)."""
    from vamatch import flow
    from vamatch.blocks import cell as cell_block
    from vamatch.blocks import tdi as tdi_block
    from vamatch.sizing import channel as sizing
    from vamatch.sizing import channel_offset
    for name, v in (("integration time", tint), *(("integration capacitor", c) for c in (cint or []))):
        if v is not None and v <= 0:
            raise VamatchError(f"{name} must be positive, got {v:g}")
    offset = offset if offset is not None else 10e-3
    if not offset > 0:
        raise VamatchError(f"--offset must be positive, got {offset:g}")
    cint = list(cint) if cint else None
    if cint is not None and (len(cint) != 2 or not cint[1] > cint[0] > 0):     # before the cell is sized
        raise VamatchError(f"--cint takes two capacitors, the second larger: got {cint}")
    cell = cell_block.size(kit, view_dir, iin=iin, tint=tint, cint=cint[0] if cint else None)
    tdi = tdi_block.size_from_cell(kit, cell)

    def resize(_, cos_units=None):       # fit's call: (the parameters it had, C_OS's new units)
        q = sizing.size(kit, cell, tdi, cint=cint, offset=offset, cos_units=cos_units)
        q["cell"], q["tdi"] = cell, tdi
        return q

    folders = []

    def probe(p):
        folders.append(flow.new_run(runs, f"{kit['name']}-channel-offset-model"))
        return channel_offset.probe(kit, p, folders[-1])

    measure = measure or probe
    p = resize(None, None)
    try:
        p["predicted"]["offset"] = channel_offset.predict(kit, p, probed=probed if probed is not None else measure(p))
        return channel_offset.fit(kit, p, offset, resize, measure)
    except VamatchError as e:           # a refused target: no view is written; the probes' folders are kept
        if not folders:
            raise
        raise VamatchError(f"{e} (offset probes kept in {folders[-1]})") from None


def netlist(kit, params):
    """The channel's SPICE: the cell and the amplifier subckts, then the channel's own."""
    sw = kit["devices"][kit["switch_n"]]["model"]
    return "\n".join([templates.cell_netlist(kit, params["cell"]),
                      templates.render("tdi_amp.sp.j2", kit=kit, devs=params["tdi"]["devices"], cap=params["tdi"]["cap"]),
                      templates.render("channel.sp.j2", kit=kit, p=params, ext=tdi_stage.SCHEMATIC_EXT.get(sw))])


def views(kit, params):
    out = {"channel.sp": netlist(kit, params)}
    try:
        from vamatch.templates import xschem
        out |= xschem.channel_schematic(kit, params["cell"], params["tdi"], params)
    except AttributeError:            # the xschem view of the channel is rendered where it is built
        pass
    return out


def bench(kit, params, netlist_path, corners, run_dir, kind="schematic", cases_at=None):
    text = netlist_path.read_text() if hasattr(netlist_path, "read_text") else str(netlist_path)
    return bench_mod.run(kit, params, text, corners, run_dir, kind, cases_at=cases_at)


def bench_values(figs, suffix="", params=None):
    """Schematic twins of the binding rows (offset systematic worst corner: channel_offset_sch; the
    gain error, nonlinearity and supply) and the 920 fF gain ratio."""
    out = {}
    o, oc = spec.worst(figs, "offset_v")
    out["channel_offset_sch"] = (o * 1e3, {c: figs[c]["offset_v"] for c in figs} | {"worst": oc})
    # the worst over corners AND inputs, by the one helper (a NaN or missing reading anywhere gives NaN)
    g, gk = spec.pick(spec.grid(figs, "gain_error"))
    out["tdi_gain_error_sch"] = (g * 100, {c: figs[c].get("gain_error") for c in figs} | {"worst": gk})
    n, nc = spec.worst(figs, "nonlinearity_v")
    out["nonlinearity_sch"] = (n * 1e3, {c: {"460f": figs[c]["nonlinearity_v"], "920f": figs[c].get("nonlinearity_920_v")}
                                         for c in figs} | {"worst": nc})
    s, sc = spec.worst({c: {"i": figs[c]["supply_total_a"]} for c in figs}, "i")
    out["supply_current_sch"] = (s * 1e6, {c: figs[c]["supply_a"] for c in figs} | {"worst": sc})
    # the ratio itself (thesis Table 3.2: 0.50), the corner farthest from the sized C_TDI / (C_TDI + CT2)
    # (benches that run no 920 fF case have it at no corner; one that has it at some has it at every corner)
    if any("gain_ratio_920" in figs[c] for c in figs):
        want = params["predicted"]["gain_ratio_920"] if params else 0.5
        r = {c: {"e": None if spec.unread(figs[c].get("gain_ratio_920")) else figs[c]["gain_ratio_920"] - want}
             for c in figs}
        e, ec = spec.worst(r, "e")
        out["channel_gain_ratio_920"] = (e + want, {c: figs[c].get("gain_ratio_920") for c in r} | {"worst": ec})
    return out


def report(kit, params, summary, corners, cmd):
    """The short committed report of the channel at schematic level: the corner benches (summary
    "schematic") and the Monte Carlo (summary "mc": mc_channel's result). The planted faults are the
    tests' (tests/faults/ damages copies): the report names their rows. `cmd`: the whole command that wrote it."""
    s, pr = summary, params["predicted"]
    o = pr["offset"]
    ins, gain_at = spec.view_inputs(params)
    lab = [bench_mod.label(i) for i in gain_at]
    lines = [f"# Readout channel on {kit['name']}: measured at schematic level", "",
             f"Written by `{cmd}`.",
             "Every figure below was measured by ngspice in that run (the channel's layout is not built yet: the binding rows stay unmet until it is).", "",
             f"- C_TDI {pr['ctdi_f'] * 1e15:.0f} fF (x2 at 920 fF), C_OS {pr['cos_f'] * 1e15:.0f} fF, "
             f"C_S = C_F {pr['cs_f'] * 1e15:.0f} fF, C_int {pr['cint_f'][0] * 1e15:.0f} / {pr['cint_f'][1] * 1e15:.0f} fF",
             f"- Bias: one reference current {params['bias']['iref_a'] * 1e6:.2f} uA; cascode diodes for "
             f"vbn {pr['vbn_v']} V, vbp {pr['vbp_v']} V (the cell's sized values)",
             f"- Offset predicted at tt: systematic {o['mean_v'] * 1e3:+.3f} mV (the sizing's probe run at rest), "
             f"sigma {o['sigma_v'] * 1e6:.1f} uV, |mean| + 3 sigma {o['mean_3sigma_v'] * 1e3:.3f} mV (shares of the sigma: "
             + ", ".join(f"{k} {v * 100:.0f} %" for k, v in o["share"].items()) + ")", ""]
    lines += [f"| corner | offset (mV) | gain error {' / '.join(lab)} (%) | nonlinearity 460 / 920 fF (mV) "
              "| gain ratio 920/460 | supply (uA): cells / TDI amps / subtraction / bias (with iref) = total | max V_TDI (V) |",
              "|---|---|---|---|---|---|---|"]
    for c in corners:
        f = s["schematic"].get(c)
        if not f:
            continue
        sup = f["supply_a"]
        lines.append(f"| {c} | {f['offset_v'] * 1e3:+.3f} | "
                     + " / ".join(f"{f['gain_error'][k] * 100:+.3f}" for k in lab)
                     + f" | {f['nonlinearity_v'] * 1e3:.3f} / {f['nonlinearity_920_v'] * 1e3:.3f} | {f['gain_ratio_920']:.4f} | "
                     + " / ".join(f"{sup[k] * 1e6:.2f}" for k in ("cells", "tdi_amplifiers", "subtraction", "bias"))
                     + f" = {f['supply_total_a'] * 1e6:.1f} | {f['vtdi_max_v']:.3f} |")
    m = s.get("mc")
    if m:
        r = m["mc"]
        lines += ["", f"Monte Carlo at tt, seed {r['seed']} + run (kits' local-mismatch sections: devices and MIM):"]
        lines.append(f"- {r['offset_short']['n']} runs (the brief's short form): offset mean "
                     f"{r['offset_short']['mean_v'] * 1e3:+.3f} mV, sigma {r['offset_short']['sigma_v'] * 1e6:.1f} uV, "
                     f"|mean| + 3 sigma {r['offset_short']['mean_3sigma_v'] * 1e3:.3f} mV; sigma against the prediction "
                     f"{m['agreement_short_pct']:+.1f} % (the band 40 runs allow: {(m['band_short'][0] - 1) * 100:+.0f} .. "
                     f"{(m['band_short'][1] - 1) * 100:+.0f} %)")
        if r["offset"]["n"] > r["offset_short"]["n"]:
            lines.append(f"- {r['offset']['n']} runs: offset mean {r['offset']['mean_v'] * 1e3:+.3f} mV, sigma "
                         f"{r['offset']['sigma_v'] * 1e6:.1f} uV, |mean| + 3 sigma {r['offset']['mean_3sigma_v'] * 1e3:.3f} mV; "
                         f"against the prediction {m['agreement_pct']:+.1f} % (row mc_offset_agreement, 25 %)")
        if r.get("gain_error"):
            nl, st = r["nonlinearity"], r["starved"]
            for k, g in r["gain_error"].items():
                pred = m["gain_error_predicted_sigma"].get(k)
                lines.append(f"- TDI gain error at {k}A over the {g['n']} runs whose cell 1 is not starved there "
                             f"({g['starved_runs']} are; each cell's own step on C_TDI): mean {g['mean'] * 100:+.2f} %, "
                             f"sigma {g['sigma'] * 100:.2f} %"
                             + (f" (predicted from the cells' gain and detector-bias sigma {pred * 100:.2f} %)" if pred else
                                " (the detector bias's sigma exceeds I Rdet here: no linear prediction)")
                             + f", |mean| + 3 sigma {g['mean_3sigma'] * 100:.2f} %")
            lines.append(f"- nonlinearity at 460 fF ({', '.join(f'{i * 1e9:g}' for i in gain_at)} nA): mean {nl['mean_v'] * 1e3:.3f} mV, |mean| + 3 sigma "
                         f"{nl['mean_3sigma_v'] * 1e3:.3f} mV; starved inputs at {st['at_a'] * 1e9:g} nA: {st['cells']} of {st['of']} cells "
                         f"(predicted {m['starved_predicted']:.0f})")
    lines += ["", "Planted faults (fault_replica_dummy_removed, fault_half_width_mirror, fault_avt_x3): not run by this",
              "command. The tests apply them to copies (tests/faults/, tests/test_channel.py) and record their rows;",
              "`vamatch spec` prints them."]
    lines += ["", "Offset: V_out - V_ro with every input open (0 A sources, as the replica's). dV: V_out less V_out at zero",
              "input with the detectors' 1 MOhm shunts. Gain error: dV(four at I) / (4 dV(cell 1 alone at I)) - 1.",
              "Nonlinearity: the largest deviation of dV(four at I) over " + "/".join(f"{i * 1e9:g}" for i in ins)
              + " nA from its least-squares line.",
              "Supply: each supply's mean current over the frame (the reference current is drawn from the bias",
              "block's supply into the iref pin)."]
    return "\n".join(lines) + "\n"


def noise_report(kit, params, res, lag, corners, cmd):
    """The short committed report of the channel's noise (flow.noise_channel's result) and the input loop's
    lag (flow.lag_cell's), as `cmd` (the whole command, `vamatch bench channel --noise ... --report`)
    measured them."""
    lines = [f"# Readout channel on {kit['name']}: input-referred noise and lag at schematic level", "",
             f"Written by `{cmd}`.",
             "Every figure below was measured by ngspice in that run (the hand prediction beside it). e = sigma(V_out) C_TDI / (4 q): rms over frames, referred to the charge",
             "of ONE detector with all four lit (spec row noise_e); the per-cell figure through one cell's gain is 4 e.",
             f"C_TDI {res['ctdi_f'] * 1e15:.0f} fF. The detectors' 1 MOhm shunts are noiseless; their own noise is beside."]
    # where the transient's frames come from: run here (--frames N), or the committed long form, whose first frame
    # this run reproduced bit for bit (flow.transient_noise)
    for c, tr in (res.get("transient") or {}).items():
        for key, t in tr.items():
            if t.get("reference"):
                lines.append(f"Transient at {c}, {key}A: the committed long form (tests/cases/trnoise_{kit['name']}.csv, "
                             f"{len(t['streams_v'][0])} frames, written by `vamatch bench channel --kit {kit['name']} "
                             f"--noise --frames {len(t['streams_v'][0])} --report`), its first frame reproduced bit for bit "
                             f"in this run ({t['verified_frames']} frame run).")
            else:
                lines.append(f"Transient at {c}, {key}A: {len(t['streams_v'])} stream(s) of {len(t['streams_v'][0])} "
                             "frames run here.")
    lines.append("")
    names = None
    for c in corners:
        fig = res["corners"].get(c)
        if not fig:
            continue
        if names is None:
            names = list(next(iter(fig.values()))["terms_e"])
            lines += ["| corner | input | e (row) | .noise part | transient | per cell | cells' loops | "
                      + " | ".join(names) + " | detector's own |",
                      "|---|---|---|---|---|---|---|" + "---|" * len(names) + "---|"]
        for key, f in fig.items():
            row = f.get("row_e", f["noise_e"])
            lines.append(f"| {c} | {key}A | {row:.0f} | {f['noise_e']:.0f} | "
                         + (f"{f['transient_e']:.0f} ({f['frames']} frames, band {f['band'][0]:.2f}..{f['band'][1]:.2f})"
                            if "transient_e" in f else "-")
                         + f" | {4 * row:.0f} | {f['cells_e']:.0f} | "
                         + " | ".join(f"{f['terms_e'][n]:.0f}" for n in names) + f" | {f['detector_own_e']:.0f} |")
    pr = res["predicted"]
    lines += ["", "Prediction by hand (sizing/cell_noise.py, sizing/channel_noise.py) at tt, against the measurement over the "
              "same band:", ""]
    for band, p in pr.items():
        for key, x in p.items():
            lines.append(f"- from {float(band):.3g} Hz, {key}A: predicted {x['noise_e']:.0f} e- (cells {x['cells_e']:.0f}; "
                         + ", ".join(f"{n} {e:.0f}" for n, e in x["terms_e"].items() if e) + ")")
    lines.append("- agreement (predicted against measured, %): "
                 + ", ".join(f"{k} {v:+.1f}" for k, v in res["agreement"].items())
                 + f"; row noise_agreement {res['agreement_pct']:+.1f} % ({res['agreement_worst']})")
    tt = res["corners"].get("tt") or next(iter(res["corners"].values()))
    lit = [k for k in tt if k != "0"][0]
    q = tt[lit]["q_cell_e"]
    lines += ["", f"The input loop's charge noise a cell at {lit}A (tt) by the lower limit of the integral (flicker below the "
              "frame rate counts): " + ", ".join(f"from {float(fm):.3g} Hz {v:.0f} e-" for fm, v in q.items()), ""]
    lines += ["Lag: the share of a photocurrent step missing from the first frame after it (benches/lag.py), and the input",
              "loop's -3 dB bandwidth:", "",
              "| corner | " + " | ".join(next(iter(lag["figs"].values()))["lag_pct"]) + " | bandwidth (Hz) at "
              + " / ".join(next(iter(lag["figs"].values()))["bandwidth_hz"]) + " A |", "|---|---|---|---|---|"]
    for c, f in lag["figs"].items():
        lines.append(f"| {c} | " + " | ".join(f"{v:.1f} %" for v in f["lag_pct"].values()) + " | "
                     + " / ".join(f"{v:.3g}" for v in f["bandwidth_hz"].values()) + " |")
    return "\n".join(lines) + "\n"
