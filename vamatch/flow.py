"""The one chain every block goes through (vamatch/blocks/): size -> views -> benches at the corners
-> layout -> layout checks -> DRC -> LVS -> extraction -> re-bench -> report."""
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from vamatch import VamatchError, blocks, kits, spec, templates
from vamatch.benches import cell as bench

ROOT = Path(__file__).resolve().parent.parent


def corners(kit):
    """The corners every block is benched at on this kit (the spec table's bench section)."""
    return list(spec.bench()["corners"][kit["name"]])


bench_corners = corners      # the same, for the functions whose `corners` parameter hides the name


def view_dir(kit):
    return ROOT / "views" / kit["name"]


def new_run(runs, name):
    """A fresh numbered run folder (absolute: tools run inside their own sub-folders): a failed run
    is never overwritten."""
    base = spec.runs_dir(runs).resolve()
    base.mkdir(parents=True, exist_ok=True)
    n = 1
    while (base / f"{name}-{n:03d}").exists():
        n += 1
    d = base / f"{name}-{n:03d}"
    d.mkdir()
    return d


def size(kit, block="cell", out=None, **kw):
    """Size a block, write its parameter view and its other views (netlist, schematic); returns params."""
    kits.require(kit)
    b = blocks.get(block)
    params = b.size(kit, view_dir(kit), **kw)
    out = Path(out) if out else view_dir(kit)
    out.mkdir(parents=True, exist_ok=True)
    (out / b.PARAMS).write_text(yaml.safe_dump(params, sort_keys=False))
    for name, text in b.views(kit, params).items():
        (out / name).write_text(text)
    return params


def load_params(kit, block="cell", path=None):
    b = blocks.get(block)
    p = Path(path) if path else view_dir(kit) / b.PARAMS
    if not p.exists():
        raise VamatchError(f"no {block} parameters at {p}: run `vamatch size {block} --kit {kit['name']}` first")
    return yaml.safe_load(p.read_text())


def record(kit, vals, runs):
    for row, (v, detail) in vals.items():
        spec.record(kit["name"], row, v, detail, runs)


def record_bench(kit, figs, suffix, runs, block="cell", params=None):
    record(kit, blocks.get(block).bench_values(figs, suffix, params), runs)


def bench_block(kit, corners, block="cell", runs=None, params=None, netlist=None, kind="schematic", run_dir=None,
                **kw):
    """A block's benches at the corners on its schematic netlist (or on `netlist`, e.g. an extracted one);
    `kw` goes to the block's bench (the channel's cases_at)."""
    b = blocks.get(block)
    params = params or load_params(kit, block)
    run_dir = Path(run_dir) if run_dir else new_run(runs, f"{kit['name']}-{block}-bench-{kind}")
    run_dir.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = run_dir / f"{b.TOP}.sp"
        netlist.write_text(b.netlist(kit, params))
    figs = b.bench(kit, params, netlist, corners, run_dir, kind, **kw)
    (run_dir / "figures.json").write_text(json.dumps(figs, indent=1, default=float))
    return figs, run_dir


MC_RUNS = 200          # draws of the agreement figure (issue 6); CI's short form runs 40 in its test


def mc_cell(kit, runs=None, n=MC_RUNS, seed=None, params=None, record=True):
    """The cell's matching: a fixed-seed Monte Carlo (benches/cell_mc.py) against the Pelgrom
    prediction from the committed fits (sizing/matching.py).

    Records cell_mc_agreement (the worst signed error of measured against predicted sigma, V(det)
    and current gain, at 1.2/12.3/55 nA) and cell_det_bias_3sigma (stretch). The planted fault
    cell_fault_avt_x3 is the tests' (a damaged copy of the Pelgrom view, tests/faults/)."""
    from vamatch.benches import cell_mc
    from vamatch.sizing import matching

    params = params or load_params(kit)
    run_dir = new_run(runs, f"{kit['name']}-mc")
    netlist = run_dir / "cmi_cell.sp"
    netlist.write_text(templates.cell_netlist(kit, params))
    mc = cell_mc.run(kit, params, netlist, run_dir, runs=n, seed=cell_mc.SEED if seed is None else seed)
    fits = matching.pelgrom_fits(kit)
    pred = matching.predict(kit, params, fits, netlist=netlist)
    err, detail = cell_agreement(mc, pred)
    three = {c: f["vdet_3sigma_v"] for c, f in mc["figures"].items()}
    _, c3 = spec.pick(three, "max")
    out = {"mc": mc, "predicted": pred, "agreement_pct": err, "agreement": detail, "run": run_dir,
           "netlist": str(netlist),
           "det_3sigma_v": three[c3], "det_3sigma_at": c3, "dark_3sigma_a": mc["figures"][c3]["dark_3sigma_a"]}
    if record:
        spec.record(kit["name"], "cell_mc_agreement", err, detail | {"runs": n, "seed": mc["seed"]}, runs)
        spec.record(kit["name"], "cell_det_bias_3sigma", three[c3] * 1e3,
                    {"at": c3, "dark_3sigma_nA": mc["figures"][c3]["dark_3sigma_a"] * 1e9,
                     "per_current_mV": {c: v * 1e3 for c, v in three.items()}}, runs)
    (run_dir / "mc.json").write_text(json.dumps({k: v for k, v in out.items() if k != "run"}, indent=1, default=str))
    return out


def cell_agreement(mc, pred):
    """The cell's agreement figure: the signed error (%) of largest magnitude over the currents and both
    figures (matching.compare's), and every error beside it."""
    from vamatch.sizing import matching
    cmp = matching.compare(mc, pred)["currents"]
    errs = {(c, k): cmp[c][k]["error_pct"] for c in cmp for k in ("vdet_sigma_v", "gain_sigma")}
    e, key = spec.pick({f"{c} {k}": v for (c, k), v in errs.items()})     # NaN anywhere: NaN, every limit fails
    return e, {f"{c} {k}": round(v, 2) for (c, k), v in errs.items()} | {"worst": key}


def area_um2(gds, top):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    b = ly.cell(top).dbbox()
    return b.width() * b.height()


DRC_DECKS = {   # the functions of signoff/drc.py a kit's `signoff.drc` names, and what the report calls them
    "magic": "Magic drc(full), euclidean",
    "klayout": "KLayout sky130A_mr.drc (feol, beol, offgrid)",
    "run_drc_py": "KLayout run_drc.py, the kit's own deck",
}


def drc_decks(kit):
    """{row name: the drc.py function} of the kit's decks (a row <PREFIX>_drc_<name> each)."""
    from vamatch.signoff import drc
    return {name: getattr(drc, fn) for name, fn in kit["signoff"]["drc"].items()}


def signoff(kit, gds, top, schematic, run_dir):
    """DRC on the kit's decks, LVS with the kit's tools, extraction: in parallel; a dict of results.

    drc: {deck: dict(count, rules, ...)}; lvs: {tool: dict(match, property_errors, pins_ok)};
    pex: the C-only netlist (the sign-off netlist: at nA and us the wiring R, hundreds of ohms on
    fF, adds ps); pex_rc: the R+C netlist where the kit's extresist runs (reported beside it).
    """
    from vamatch.signoff import lvs, pex

    so = kit["signoff"]
    jobs = {}
    for deck, fn in drc_decks(kit).items():
        jobs[("drc", deck)] = (lambda fn=fn, deck=deck: fn(gds, top, kit, run_dir / f"drc_{deck}"))

    def netgen():
        lay = pex.extract(gds, top, kit, run_dir / "lvs", "lvs")
        return lvs.netgen(lay, schematic, top, kit, run_dir / "lvs")

    tools = {"netgen": netgen, "klayout": lambda: lvs.klayout_lvs(gds, schematic, top, kit, run_dir / "lvs_klayout")}
    for t in so["lvs"]:
        jobs[("lvs", t)] = tools[t]
    jobs[("pex", "c")] = lambda: pex.extract(gds, top, kit, run_dir / "pex", "c")
    if so.get("rc"):
        jobs[("pex", "rc")] = lambda: pex.extract(gds, top, kit, run_dir / "pex", "rc")
    with ThreadPoolExecutor(bench.workers(len(jobs))) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    out = {"drc": {}, "lvs": {}}
    for (kind, name), r in res.items():
        if kind == "pex":
            out["pex" if name == "c" else "pex_rc"] = r
        else:
            out[kind][name] = r
    return out


def layout(kit, corners, block="cell", runs=None, params=None):
    """Lay out a block's TOP from its schematic, then check_layout(): check it, sign it off, extract and
    re-bench it at each corner."""
    from vamatch.layout import placer

    kits.require(kit)
    b = blocks.get(block)
    params = params or load_params(kit, block)
    run = new_run(runs, f"{kit['name']}-{block}-layout")
    sch = run / f"{b.TOP}.sp"
    sch.write_text(b.netlist(kit, params))
    gds = placer.build(kit, sch, run / "layout")
    return check_layout(kit, corners, block, params, gds, sch, run, runs)


def check_layout(kit, corners, block, params, gds, sch, run, runs=None, record_rows=True):
    """A block's layout `gds` against its schematic `sch` (both in run folder `run`): the layout checks,
    DRC, LVS and extraction, the schematic and extracted benches at each corner. Records the block's
    rows (to `runs`) when record_rows. Returns dict(run, gds, summary, verdict, ok, signoff)."""
    from vamatch.layout import check

    b = blocks.get(block)
    top = b.TOP
    tt = "tt" if "tt" in corners else corners[0]
    rings = check.guard_rings(gds, top, kit)
    look = layout_look(kit, gds, top, run / "check")
    with ThreadPoolExecutor(1) as ex:      # the schematic bench runs beside sign-off
        fut = ex.submit(bench_block, kit, corners, block, params=params, run_dir=run / "bench_schematic")
        so = signoff(kit, gds, top, sch, run)
        pre, _ = fut.result()
    rc = b.RC and "pex_rc" in so
    with ThreadPoolExecutor(2) as ex:
        f_rc = (ex.submit(bench_block, kit, [tt], block, params=params, netlist=so["pex_rc"], kind="extracted_rc",
                          run_dir=run / "bench_extracted_rc") if rc else None)
        post, _ = bench_block(kit, corners, block, params=params, netlist=so["pex"], kind="extracted",
                              run_dir=run / "bench_extracted")
        post_rc = f_rc.result()[0] if f_rc else {}
    closed = [r for r in rings if r.get("closed")]
    summary = {
        "block": block, "top": top,
        "area_um2": area_um2(gds, top),
        "drc": {d: {"count": r["count"], "rules": r["rules"], "deck": DRC_DECKS[kit["signoff"]["drc"][d]],
                    # the deck's own options (the layout, top cell and run folder are this run's)
                    "options": [o for o in r.get("options") or []
                                if not o.startswith(("--path=", "--topcell=", "--run_dir="))]}
                for d, r in so["drc"].items()},
        "lvs": {t: {k: r[k] for k in ("match", "property_errors", "pins_ok") if k in r} for t, r in so["lvs"].items()},
        "guard_rings": len(closed), "dummies": look["dummies"], "layout_check": look,
        "schematic": pre, "extracted": post, "extracted_rc": post_rc,
    }
    summary |= b.layout_extra(kit, params, so, pre, post, tt)
    vals = layout_values(b, summary, params)
    if record_rows:
        record(kit, vals, runs)
    (run / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    verdict = {row: spec.check(row, v, kit["name"]) for row, (v, _) in vals.items()}
    return {"run": run, "gds": gds, "summary": summary, "verdict": verdict,
            # ok only when every row was read (a None or NaN figure is never a pass) and none fails its limit
            "ok": spec.all_met({row: v for row, (v, _) in vals.items()}, kit["name"]), "signoff": so}


def lvs_ok(r):
    """One LVS tool's verdict: unique match, no property errors, pins matched."""
    return bool(r["match"] and not r.get("property_errors") and r.get("pins_ok", True))


def layout_values(b, summary, params=None):
    """Row values (row units) of one layout run: the sign-off rows every block has
    (<PREFIX>_drc_<deck>, _lvs, _layout_check, _area), the block's own, and its benches before
    and after extraction."""
    s, p = summary, b.PREFIX
    out = {f"{p}_drc_{d}": (r["count"], r["rules"]) for d, r in s["drc"].items()}
    out |= {
        f"{p}_lvs": (int(all(lvs_ok(r) for r in s["lvs"].values())), s["lvs"]),
        f"{p}_layout_check": (layout_verdict(s.get("layout_check")), s.get("layout_check")),
        f"{p}_area": (s["area_um2"], None),
        **b.layout_values(s), **b.bench_values(s["schematic"], "", params),
        **b.bench_values(s["extracted"], "_pex", params),
    }
    if s.get("extracted_rc"):
        out |= b.bench_values(s["extracted_rc"], "_rc", params)
    return out


def layout_look(kit, gds, top, run_dir):
    """The layout check, read back from the GDS (layout/check.py): each device region against its ring
    (regions), every matched group (pairs and mirrors, as the placer claims them) with the distance between its
    devices' centroids and the dummies at its ends (matched), and the tied-off units counted."""
    from vamatch.layout import check
    devs = check.devices(gds, top, kit, run_dir)
    groups = check.matched(devs, check.ports(gds, top, kit, run_dir), kit["layout"]["rules"]["grid"])
    return {"regions": check.regions(gds, top, kit), "groups": groups,
            "dummies": sum(1 for d in devs if len({d["gate"], *d["diff"]}) == 1)}


def layout_verdict(look):
    """1 when the layout check found what the placer claims: every device region inside a closed ring of its
    kind, and every matched group in common centroid (its centroids within the kit's grid step) with a dummy at
    each end; 0 when one region or one group falls short, or when nothing was read (no region)."""
    if not look or not look.get("regions"):
        return 0
    return int(all(r.get("ok") is True for r in look["regions"].values())
               and all(g.get("ok") is True for g in look.get("groups") or []))


def signoff_lines(s):
    """The report lines every block's layout run has: area, DRC a deck, LVS a tool, the layout check."""
    lines = [f"- Layout area: {s['area_um2']:.1f} um2 ({s['area_um2'] * 1e-6:.5f} mm2)"]
    for d, r in s["drc"].items():
        opts = f"; options: {' '.join(r['options'])}" if r.get("options") else ""
        lines.append(f"- DRC, {r['deck']}: {r['count']} errors{opts}")
    for t, r in s["lvs"].items():
        lines.append(f"- LVS ({t}): match {r['match']}, property errors {r.get('property_errors')}, "
                     f"pins matched {r.get('pins_ok', '-')}")
    lines.append(f"- Layout check: {s['guard_rings']} closed guard ring(s), {s['dummies']} tied-off dummy device(s)")
    look = s.get("layout_check") or {}
    kinds = {"n": "p+ tap", "p": "n+ tap in the nwell"}
    for t, r in (look.get("regions") or {}).items():
        lines.append(f"  - {t}fet region: {r['enclosed']} of {r['gates']} gates inside a closed {kinds[t]} ring")
    for g in look.get("groups") or []:
        gate = " / ".join(g["gate"]) if isinstance(g["gate"], list) else g["gate"]
        lines.append(f"  - {g['kind']} on {gate}: {' + '.join(str(n) for n in g['units'])} units, centroids "
                     f"{g['spread_um']:.3f} um apart, dummies at the ends {g['dummies'][0]} / {g['dummies'][1]}")
    lines.append(f"  - verdict: {'found' if layout_verdict(look) else 'NOT found'} (each region's ring, each "
                 "matched group's common centroid and dummies)")
    return lines


def write_report(kit, params, summary, corners, cmd, block="cell", folder=None):
    """The block's short report, into reports/<kit>/ (the committed one) or `folder`; its header gives `cmd`,
    the whole command that wrote it."""
    b = blocks.get(block)
    p = (Path(folder) if folder else ROOT / "reports" / kit["name"]) / b.REPORT
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(b.report(kit, params, summary, corners, cmd))
    return p


def bench_live(params):
    """The channel's cases CI runs live at every corner (its short form of the corner benches): the offset
    (inputs open), the zero reference and cell 1 alone and all four at the largest gain input; the remaining
    cases are the committed long form's (bench_reference)."""
    from vamatch.benches import channel as bench_chan
    top = bench_chan.label(max(spec.view_inputs(params)[1]))
    return ["zero_open", "zero", f"one_{top}", f"four_{top}"]


def bench_channel(kit, params, reference, runs=None, corners_=None):
    """CI's short form of the channel's corner benches: bench_live's cases at every corner, the rest of the cases
    from the committed long form `reference` (tests/cases/channel_bench_<kit>.csv, `vamatch bench channel --kit K
    --mc 200 --report`), which every live reading must reproduce (bench_reference). Returns (figures, run
    folder) as bench_block."""
    from vamatch.benches import channel as bench_chan
    cs = corners_ or corners(kit)
    live = bench_chan.cases(params, keys=bench_live(params))
    figs, run = bench_block(kit, cs, "channel", runs, params=params,
                            cases_at={c: live for c in cs})
    bench_reference(kit, reference, figs, params)
    (run / "figures.json").write_text(json.dumps(figs, indent=1, default=float))
    return figs, run


def write_bench_cases(kit, figs, path=None):
    """The corner benches' readings (every case at every corner) as the committed long form
    (tests/cases/channel_bench_<kit>.csv): one row a corner, case and reading."""
    import pandas as pd
    rows = [{"corner": c, "case": k, "reading": n, "value": v}
            for c, f in figs.items() for k, r in f["readings"].items() for n, v in r.items()]
    p = Path(path) if path else ROOT / "tests" / "cases" / f"channel_bench_{kit['name']}.csv"
    pd.DataFrame(rows).to_csv(p, index=False, float_format="%.10g")
    return p


def bench_reference(kit, reference, live, params):
    """Fills the channel's corner figures `live` (bench_block's, some corners with fewer cases) from the
    committed long form `reference`, held to this run: every reading of every case run here must equal the
    long form's (to 1e-9 relative: the same printed digits), and the long form must hold every case of
    benches/channel.cases at every corner of `live`. A corner that ran fewer cases takes its figures from the
    long form's readings (`from` says so); its run folder and corner proof stay this run's. Returns the number
    of readings verified."""
    import numpy as np
    import pandas as pd
    from vamatch.benches import channel as bench_chan
    full = bench_chan.cases(params)
    try:
        t = pd.read_csv(reference)
        ref = {}
        for c, k, n, v in zip(t.corner, t.case, t.reading, t.value):
            ref.setdefault(c, {}).setdefault(k, {})[n] = float(v)
    except (OSError, ValueError, AttributeError) as e:
        raise VamatchError(f"the channel's bench long form {reference} not read ({e}): run "
                           f"`vamatch bench channel --kit {kit['name']} --mc {MC_CHANNEL} --report`")
    n = 0
    for c, f in live.items():
        r = ref.get(c, {})
        miss = [x["key"] for x in full if x["key"] not in r]
        bad = [f"{k} {name}" for k, got in f["readings"].items() for name, v in got.items()
               if k not in r or name not in r[k] or not np.isclose(v, r[k][name], rtol=1e-9, atol=0)]
        bad += [f"{k} {name}" for k, got in f["readings"].items() for name in r.get(k, {}) if name not in got]
        if miss or bad:
            raise VamatchError(f"the channel's bench long form {reference} does not hold this channel at {c} "
                               f"({'no case ' + miss[0] if miss else 'reading ' + bad[0] + ' differs'}): run "
                               f"`vamatch bench channel --kit {kit['name']} --mc {MC_CHANNEL} --report`")
        n += sum(len(x) for x in f["readings"].values())
        if set(f["readings"]) != {x["key"] for x in full}:
            got = bench_chan.from_readings(r, full, params)
            ran = sorted(f["readings"])
            got |= {"readings": {x["key"]: r[x["key"]] for x in full}, "run_dir": f["run_dir"],
                    "corner_probe": f["corner_probe"], "live_cases": ran,
                    "from": f"{Path(reference).name}: {len(full)} cases, {len(ran)} reproduced here"}
            live[c] = got
    return n


MC_CHANNEL = 200       # draws of the channel's agreement figure (issue 12); the first 40 are the brief's short form
MC_SHORT = 40
# CI's live part of the short form: the first 5 of its 40 runs, which must reproduce the committed long form's
# (tests/cases/channel_mc_<kit>.csv) run for run; the short form's figures are then its first 40
# (mc_offset_reference). Each run is one transient of the whole channel: 35 more took a fifth of CI's time.
MC_LIVE = 5


def mc_band(n, target=25.0):
    """The band of measured / predicted sigma that n runs allow around the agreement target: the
    target's own +-25 % widened by the 95 % interval of a sample sigma, 1 +- 1.96 / sqrt(2 n)."""
    e = 1.96 / (2 * n) ** 0.5
    return (1 - target / 100) * (1 - e), (1 + target / 100) * (1 + e)


def mc_channel(kit, runs=None, n=MC_CHANNEL, short=MC_SHORT, seed=None, params=None, record=True, gain_runs=None):
    """The channel's matching: a fixed-seed Monte Carlo of the whole channel (benches/channel.mc) against
    the offset sigma predicted by hand (sizing/channel_offset.py). The planted fault fault_avt_x3 is the
    tests' (this Monte Carlo against a prediction from a damaged copy of the Pelgrom view, tests/faults/).

    Records offset_3sigma_sch (|mean| + 3 sigma of the first `short` runs, the brief's 40), mc_offset_agreement
    (all n runs), mc_offset_agreement_short (the first `short`, with the band they allow), the stretch rows
    tdi_gain_error_mc, nonlinearity_mc and starved_cells (the first `short` runs). `gain_runs`: run the gain
    cases on that many runs only (CI: a part of a committed long form, which `mc_gain_reference` checks run for
    run and takes the stretch rows from); fewer than `short` records no stretch row here."""
    from vamatch.benches import channel as bench_chan
    from vamatch.sizing import channel_offset
    from vamatch.sizing.cell import avt_pairs

    b = blocks.get("channel")
    params = params or load_params(kit, "channel")
    run_dir = new_run(runs, f"{kit['name']}-channel-mc")
    gain_runs = min(short, n) if gain_runs is None else min(gain_runs, short, n)
    res = bench_chan.mc(kit, params, b.netlist(kit, params), run_dir, runs=n,
                        seed=bench_chan.SEED if seed is None else seed, gain_runs=gain_runs, short=min(short, n))
    avt = avt_pairs(kit)
    probed = params["predicted"]["offset"]       # the sizing's measured sensitivities and mean, in the view
    pred = channel_offset.predict(kit, params, avt=avt, probed=probed)
    s_all, s_short = res["offset"]["sigma_v"], res["offset_short"]["sigma_v"]
    err = (s_all / pred["sigma_v"] - 1) * 100
    err_short = (s_short / pred["sigma_v"] - 1) * 100
    lo, hi = mc_band(res["offset_short"]["n"])
    out = {"mc": res, "predicted": pred, "agreement_pct": err,
           "agreement_short_pct": err_short, "band_short": [lo, hi], "run": run_dir}
    gain_predictions(out, params, gain_runs)
    g = res.get("gain_error") if gain_runs >= min(short, n) else None
    if record:
        record_offset_rows(kit, out, runs)
        if n >= MC_CHANNEL:        # the agreement row is the 200-run figure
            spec.record(kit["name"], "mc_offset_agreement", err,
                        {"runs": res["offset"]["n"], "measured_sigma_uV": s_all * 1e6,
                         "predicted_sigma_uV": pred["sigma_v"] * 1e6, "share": pred["share"], "seed": res["seed"]}, runs)
        if g:
            record_gain_rows(kit, out, params, runs)
    (run_dir / "mc.json").write_text(json.dumps({k: v for k, v in out.items() if k != "run"}, indent=1, default=str))
    return out


def record_offset_rows(kit, out, runs=None):
    """offset_3sigma_sch and mc_offset_agreement_short from out["mc"]["offset_short"] (mc_channel's result: the
    short form's runs, live or a committed long form's, mc_offset_reference)."""
    res, pred = out["mc"], out["predicted"]
    o, (lo, hi) = res["offset_short"], out["band_short"]
    src = {"offset_from": res["offset_from"]} if res.get("offset_from") else {}
    spec.record(kit["name"], "offset_3sigma_sch", o["mean_3sigma_v"] * 1e3,
                {"mean_mV": o["mean_v"] * 1e3, "sigma_mV": o["sigma_v"] * 1e3, "runs": o["n"],
                 "seed": res["seed"], "predicted_sigma_mV": pred["sigma_v"] * 1e3, **src}, runs)
    spec.record(kit["name"], "mc_offset_agreement_short", out["agreement_short_pct"],
                {"runs": o["n"], "measured_sigma_uV": o["sigma_v"] * 1e6,
                 "predicted_sigma_uV": pred["sigma_v"] * 1e6,
                 "band_pct": [round((lo - 1) * 100, 1), round((hi - 1) * 100, 1)],
                 "in_band": bool(lo <= o["sigma_v"] / pred["sigma_v"] <= hi), **src}, runs)


def mc_offset_reference(kit, reference, live, params, runs=None, record=True):
    """The short form's offset figures from a committed Monte Carlo (`reference`: its CSV, `vamatch bench channel
    --mc 200`), held to this run: `live` (mc_channel with fewer runs, MC_LIVE, the same seed) must reproduce
    the offsets of its runs to 1 nV, so the reference is this channel's. Sets live["mc"]["offset_short"] (and the
    agreement and band beside it) to the reference's first MC_SHORT runs and records offset_3sigma_sch and
    mc_offset_agreement_short from them. Returns the number of runs verified."""
    import numpy as np
    import pandas as pd
    from vamatch.benches import channel as bench_chan
    ref, got = pd.read_csv(reference), pd.read_csv(live["mc"]["csv"])
    n = len(got)
    if n < 2 or len(ref) < MC_SHORT or list(ref.run[:n]) != list(got.run) or list(ref.seed[:n]) != list(got.seed) \
            or ref.offset_v[:MC_SHORT].isna().any() \
            or not np.allclose(ref.offset_v[:n], got.offset_v, rtol=0, atol=1e-9):
        raise VamatchError(f"the Monte Carlo in {reference} does not hold {MC_SHORT} runs whose first {n} this run "
                           f"reproduces: it is not this channel's; run `vamatch bench channel --kit {kit['name']} "
                           f"--mc {MC_CHANNEL}`")
    st = bench_chan.stats(ref.iloc[:MC_SHORT], 0, params, short=MC_SHORT)
    res, pred = live["mc"], live["predicted"]["sigma_v"]
    res["offset_short"] = st["offset_short"]
    res["offset_from"] = f"{Path(reference).name}: the first {MC_SHORT} runs, {n} reproduced here"
    live["agreement_short_pct"] = (st["offset_short"]["sigma_v"] / pred - 1) * 100
    live["band_short"] = list(mc_band(MC_SHORT))
    if record:
        record_offset_rows(kit, live, runs)
    return n


def gain_predictions(out, params, gain_runs):
    """The hand predictions beside the stretch rows, from the view alone, into `out` (mc_channel's result):
    gain_error_predicted_sigma at the gain currents, starved_predicted over 4 x `gain_runs` cells."""
    from scipy.stats import norm
    from vamatch.benches import channel as bench_chan
    # The stage sums the cells' charges: the gain error is sum(g_k) / (4 g_1) - 1, to first order
    # (e2 + e3 + e4 - 3 e1) / 4, sigma s sqrt(3) / 2 for cells of relative gain sigma s. A cell's gain here
    # is its copy (the cell's predicted gain sigma, sizing/matching.py) and the share of the photocurrent
    # its detector bias sends into the 1 MOhm shunt: the mismatch holds V(det) (sigma_vdet) whatever the
    # light, and where it is negative at zero light the loop carries nothing there, so the zero reference
    # does not take it back: s^2 = gain_sigma^2 + (sigma_vdet / (I Rdet))^2. A starved cell (V(det) below
    # -I Rdet) gives no charge at all: expected at a fraction Phi(-0.9 I Rdet / sigma_vdet) of the cells.
    mp, rdet = params["cell"]["predicted"]["matching"], bench_chan.RDET
    ins, gain_at = spec.view_inputs(params)
    amps = {bench_chan.label(i): i for i in gain_at}
    # (linear only where sigma_vdet is well below I Rdet: at 1.2 nA it is 1.2 x (SKY130) / 0.6 x (IHP)
    # I Rdet in views/<kit>/channel_params.yaml, no prediction)
    out["gain_error_predicted_sigma"] = {
        c: 3 ** 0.5 / 2 * (mp[c]["gain_sigma"] ** 2 + (mp[c]["vdet_sigma_v"] / (amps[c] * rdet)) ** 2) ** 0.5
        for c in amps if mp[c]["vdet_sigma_v"] < amps[c] * rdet / 2}
    i0 = min(ins)
    out["starved_predicted"] = float(4 * gain_runs * norm.cdf(-0.9 * i0 * rdet / mp[bench_chan.label(i0)]["vdet_sigma_v"]))


def record_gain_rows(kit, out, params, runs=None):
    """The stretch rows tdi_gain_error_mc, nonlinearity_mc and starved_cells from out["mc"]'s gain statistics
    (the short form's runs: live, or a committed long form's, mc_gain_reference)."""
    from vamatch.benches import channel as bench_chan
    res = out["mc"]
    g = res["gain_error"]
    # the row's current: the middle gain input (12.3 nA on the table's range; the cell's gain-error rows take
    # the same)
    c = bench_chan.label(spec.view_inputs(params)[1][1])
    pr = out["gain_error_predicted_sigma"]
    src = {"gain_from": res["gain_from"]} if res.get("gain_from") else {}
    spec.record(kit["name"], "tdi_gain_error_mc", g[c]["mean_3sigma"] * 100,
                {"at": c, **src, **{k: {"mean_pct": x["mean"] * 100, "sigma_pct": x["sigma"] * 100, "runs": x["n"],
                                        "starved_runs": x["starved_runs"],
                                        "predicted_sigma_pct": pr[k] * 100 if k in pr else None}
                                    for k, x in g.items()}}, runs)
    nl = res["nonlinearity"]
    spec.record(kit["name"], "nonlinearity_mc", nl["mean_3sigma_v"] * 1e3,
                {"mean_mV": nl["mean_v"] * 1e3, "sigma_mV": nl["sigma_v"] * 1e3, "runs": nl["n"], **src}, runs)
    st = res["starved"]
    spec.record(kit["name"], "starved_cells", st["cells"], st | {"predicted": round(out["starved_predicted"], 1)} | src,
                runs)


GAIN_COLUMNS = ("step1_", "gain_error_", "nonlinearity_v", "vdet")


def mc_gain_reference(kit, reference, live, params, runs=None, record=True):
    """The stretch rows from a committed Monte Carlo's gain runs (`reference`: its CSV, `vamatch bench channel
    --mc 200`, whose first MC_SHORT runs carry the gain cases), held to this run: `live` (mc_channel with
    fewer gain runs, the same seed) must reproduce every gain column of its runs (voltages to 1 nV, ratios to
    1e-6), so the reference is this channel's. Fills live["mc"]'s gain statistics from the reference's runs
    (benches/channel.stats) and records the rows. Returns the number of runs verified."""
    import numpy as np
    import pandas as pd
    from vamatch.benches import channel as bench_chan
    ref, got = pd.read_csv(reference), pd.read_csv(live["mc"]["csv"])
    cols = [c for c in got.columns if c.startswith(GAIN_COLUMNS)]
    live_runs = got[got[cols[0]].notna()] if cols else got.iloc[:0]
    n = len(live_runs)
    ref_gain = ref[ref[cols[0]].notna()] if cols and cols[0] in ref else ref.iloc[:0]
    k = len(ref_gain)
    if not n or k < MC_SHORT or list(ref_gain.run[:n]) != list(live_runs.run) or \
            list(ref.seed[:n]) != list(live_runs.seed) or set(cols) - set(ref.columns):
        raise VamatchError(f"the Monte Carlo in {reference} does not hold {MC_SHORT} gain runs matching this run's "
                           f"{n}: run `vamatch bench channel --kit {kit['name']} --mc {MC_CHANNEL}`")
    for c in cols:
        a, b = ref_gain[c].to_numpy()[:n], live_runs[c].to_numpy()
        ok = np.allclose(a, b, rtol=1e-6, atol=0) if c.startswith("gain_error_") else np.allclose(a, b, rtol=0, atol=1e-9)
        if not ok:
            raise VamatchError(f"the Monte Carlo in {reference} does not reproduce its first {n} gain runs here "
                               f"({c}): it is not this channel's; run `vamatch bench channel --kit {kit['name']} "
                               f"--mc {MC_CHANNEL}`")
    st = bench_chan.stats(ref.iloc[:MC_SHORT], MC_SHORT, params)
    res = live["mc"]
    res |= {k2: st[k2] for k2 in ("gain_error", "nonlinearity", "starved")}
    res["gain_runs"] = MC_SHORT
    res["gain_from"] = f"{Path(reference).name}: the first {MC_SHORT} runs, {n} reproduced here"
    gain_predictions(live, params, MC_SHORT)
    if record:
        record_gain_rows(kit, live, params, runs)
    return n


def mc_agreement(kit, reference, live, runs=None, record=True):
    """mc_offset_agreement from a committed Monte Carlo of MC_CHANNEL runs (`reference`: its CSV, written by
    `vamatch bench channel --mc 200`), held to this run: the live short form (`live`, mc_channel's result,
    the same seed) must reproduce its first runs' offsets to 1 nV, so the reference is this channel's. The
    prediction is the live one. Returns (signed % error, detail)."""
    import numpy as np
    import pandas as pd
    ref, got = pd.read_csv(reference), pd.read_csv(live["mc"]["csv"])
    n = len(got)
    if len(ref) < n or list(ref.seed[:n]) != list(got.seed) or \
            not np.allclose(ref.offset_v[:n], got.offset_v, rtol=0, atol=1e-9):
        raise VamatchError(f"the Monte Carlo in {reference} does not reproduce its first {n} runs here: it is "
                           f"not this channel's; run `vamatch bench channel --kit {kit['name']} --mc {MC_CHANNEL}`")
    sigma = float(ref.offset_v.std(ddof=1))
    pred = live["predicted"]["sigma_v"]
    err = (sigma / pred - 1) * 100
    detail = {"runs": int(len(ref)), "measured_sigma_uV": sigma * 1e6, "predicted_sigma_uV": pred * 1e6,
              "reference": Path(reference).name, "verified_runs": n, "seed": int(ref.seed[0]),
              "mean_3sigma_mV": (abs(float(ref.offset_v.mean())) + 3 * sigma) * 1e3,
              "share": live["predicted"]["share"]}
    if record:
        spec.record(kit["name"], "mc_offset_agreement", err, detail, runs)
    return err, detail


NOISE_LIT = 1.2e-9     # the row's lit input (issue 13): the row takes the larger of zero input and this


def noise_channel(kit, runs=None, params=None, corners=None, transient=None, record=True):
    """The channel's input-referred noise (issue 13; the definition is noise_e's text in the spec table):
    e = sigma(V_out) C_TDI / (4 q) with all four detectors lit, at zero input and 1.2 nA, per corner.

    - The .noise part: the input loops (benches/cell_noise.py: a cell with its detector's shunt made noiseless,
      through the integration window from 1 Hz; four signal cells, e = Q_cell / 2) and the amplifiers sampled
      in the loops they close with every switch's kT/C (benches/amp_noise.py).
    - The transient part (`transient`: a callable (kit, params, corner, run_dir) -> {iin: {e, span_s, ...}},
      benches/trnoise.py): every device's noise as a trnoise source sized from its .noise, many frames in one
      transient; it cannot hold flicker below 1/T (T its span), so the row adds the cells' .noise between 1 Hz
      and 1/T in power: noise_e_sch = sqrt(e_tr^2 + e_cells(1 Hz)^2 - e_cells(1/T)^2).
    - The prediction by hand (sizing/cell_noise.py, sizing/channel_noise.py) at tt, from 1 Hz and from 1/T.
    Records noise_e_sch (worst of the cases and corners) and noise_agreement (the .noise part and the transient
    total, each against the prediction over the same band; the worse, signed)."""
    from vamatch.benches import amp_noise, cell_noise
    from vamatch.sizing import cell_noise as cell_pred
    from vamatch.sizing import channel_noise as chan_pred

    params = params or load_params(kit, "channel")
    corners = corners or bench_corners(kit)
    run_dir = new_run(runs, f"{kit['name']}-channel-noise")
    cell, q = params["cell"], spec.Q
    lit = cell_noise.label(NOISE_LIT)
    cases = {"0": 0.0, lit: NOISE_LIT}
    out = {"run": str(run_dir), "corners": {}, "ctdi_f": params["predicted"]["ctdi_f"]}
    tr_spans, cell_benches = {}, {}
    for c in corners:
        tr = transient(kit, params, c, run_dir / f"trnoise_{c}") if transient else None
        span = max((t["span_s"] for t in tr.values()), default=None) if tr else None
        tr_spans[c] = span
        if tr:
            out.setdefault("transient", {})[c] = tr
        fmins = (1.0,) + ((1 / span,) if span else ())
        cb = cell_noise.run(kit, cell, corner=c, run_root=run_dir / f"cell_{c}", fmins=fmins)
        cell_benches[c] = cb
        ab = amp_noise.run(kit, params, corner=c, run_dir=run_dir / f"amp_{c}", fmin=1.0)
        # each deck's corner proof (ngspice.run), recorded per corner
        out.setdefault("corner_probe", {})[c] = {"cell": cb["corner_probe"], "amplifiers": ab["corner_probe"]}
        fig = {}
        for key, i in cases.items():
            cf = cb["figs"][key]
            cells = {fm: cf["q_e"][fm] / 2 for fm in cf["q_e"]}          # four independent signal cells
            terms = {t["name"]: t["e"] for t in ab["terms"][i]}
            nz = (cells["1"] ** 2 + sum(e * e for e in terms.values())) ** 0.5
            f = {"cells_e": cells["1"], "terms_e": terms, "noise_e": nz,
                 "per_cell_e": 4 * nz,                                     # through one cell's gain: 1 / C_TDI
                 "detector_own_e": cf["det_e"] / 2, "detector_own_hand_e": cf["det_hand_e"] / 2,
                 "loop_bw_hz": cf["bw_hz"], "q_cell_e": cf["q_e"]}
            f["row_e"] = nz
            if tr:
                t = tr[key]
                below = max(cells["1"] ** 2 - cells[f"{1 / span:g}"] ** 2, 0.0) ** 0.5
                f |= {"transient_e": t["e"], "frames": t["frames"], "band": t.get("band"),
                      "cells_below_span_e": below, "transient_row_e": (t["e"] ** 2 + below ** 2) ** 0.5}
                # the row takes the larger of the two measurements of one figure
                f["row_e"] = spec.pick({"noise": nz, "transient": f["transient_row_e"]}, "max")[0]
            fig[key] = f
        out["corners"][c] = fig
    # the prediction at tt: the .noise part's band (1 Hz) and, with a transient, the transient's (1/T)
    c0 = "tt" if "tt" in corners else corners[0]
    cb = cell_benches[c0]          # the loop's run at c0 already holds both bands
    cp = cell_pred.predict(kit, cell, cb, corner=c0, run_dir=run_dir / "pred_cell",
                           fmins=(1.0,) + ((1 / tr_spans[c0],) if tr_spans[c0] else ()))
    pred = {}
    for band, fmin in [("1", 1.0)] + ([(f"{1 / tr_spans[c0]:g}", 1 / tr_spans[c0])] if tr_spans[c0] else []):
        ap = chan_pred.predict(kit, params, corner=c0, fmin=fmin, run_dir=run_dir / f"pred_amp_{band}")
        pred[band] = {}
        for key, i in cases.items():
            cells = cp[key]["q_e"][band] / 2
            terms = {t["name"]: t["e"] for t in ap[i]["terms"]}
            pred[band][key] = {"cells_e": cells, "terms_e": terms,
                               "noise_e": (cells ** 2 + sum(e * e for e in terms.values())) ** 0.5}
    out["predicted"] = pred
    agree = {}
    for key in cases:
        m = out["corners"][c0][key]
        agree[f"noise {key}"] = (pred["1"][key]["noise_e"] / m["noise_e"] - 1) * 100
        if "transient_e" in m:
            agree[f"transient {key}"] = (pred[f"{1 / tr_spans[c0]:g}"][key]["noise_e"] / m["transient_e"] - 1) * 100
    out["agreement"] = agree
    out["agreement_pct"], k = spec.pick(agree)
    out["agreement_worst"] = k
    row = "row_e"
    # the worst (greatest) of the cases and corners; a case not read at a corner gives NaN there
    e, w = spec.pick({(c, key): out["corners"][c].get(key, {}).get(row) for c in out["corners"] for key in cases}, "max")
    worst = w if w is not None else ("-", "-")
    out["noise_e_sch"], out["worst"] = e, worst
    if record:
        spec.record(kit["name"], "noise_e_sch", out["noise_e_sch"],
                    {"worst": " ".join(worst), "figure": row,
                     **{c: {key: {"e": round(f[row], 1), "noise_e": round(f["noise_e"], 1),
                                  "per_cell_e": round(4 * f[row], 1), "cells_e": round(f["cells_e"], 1),
                                  "detector_own_e": round(f["detector_own_e"], 1),
                                  **({"transient_e": round(f["transient_e"], 1)} if "transient_e" in f else {})}
                                for key, f in fig.items()} for c, fig in out["corners"].items()}}, runs)
        spec.record(kit["name"], "noise_agreement", out["agreement_pct"],
                    {"worst": k, **{n: round(v, 2) for n, v in agree.items()}, "corner": c0}, runs)
    (run_dir / "noise.json").write_text(json.dumps(out, indent=1, default=float))
    return out


def lag_cell(kit, runs=None, cell=None, corners=None, record=True):
    """The input loop's lag (benches/lag.py, stretch row `lag`): the share of a photocurrent step missing from
    the first frame after it, with the loop's bandwidth at each current."""
    from vamatch.benches import lag
    cell = cell or load_params(kit)
    corners = corners or bench_corners(kit)
    run_dir = new_run(runs, f"{kit['name']}-lag")
    figs = lag.run(kit, cell, corners, run_dir)
    row, v, detail = lag.values(figs)
    if record:
        spec.record(kit["name"], row, v, detail, runs)
    (run_dir / "lag.json").write_text(json.dumps(figs, indent=1, default=float))
    return {"figs": figs, "worst_pct": v, "detail": detail, "run": str(run_dir)}


def write_noise_report(kit, params, res, lag, corners, cmd):
    p = ROOT / "reports" / kit["name"] / "noise.md"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(blocks.get("channel").noise_report(kit, params, res, lag, corners, cmd))
    return p


def noise_reference(kit):
    """The committed long form of the channel's transient noise (tests/cases/trnoise_<kit>.csv, written by
    `vamatch bench channel --noise --frames N [--streams S] --report`): {case: [[V_out of each frame] of each
    stream]}, or None."""
    import pandas as pd
    p = ROOT / "tests" / "cases" / f"trnoise_{kit['name']}.csv"
    if not p.exists():
        return None
    t = pd.read_csv(p)
    if "stream" not in t:
        t["stream"] = 0
    return {c: [list(gs.sort_values("frame").v_out_v) for _, gs in g.groupby("stream")] for c, g in t.groupby("case")}


def transient_noise(frames=None, corners=("tt",), streams=1):
    """The transient part of noise_channel: a callable (kit, params, corner, run_dir) -> {case key: result}
    of benches/trnoise.py (zero input and all four at 1.2 nA), at `corners` only (about a minute a frame
    and case on one core in an earlier run: elsewhere the .noise part stands alone).
    With `frames`: the long form, run here (`streams` independent draws of `frames` frames each, pooled).
    Without: the committed long form (noise_reference), whose stream 0 this circuit must reproduce bit for bit
    in its first frame (trnoise.reproduce); all its frames give the figures."""
    from vamatch.benches import cell_noise, trnoise
    keys = {"0": "zero", cell_noise.label(NOISE_LIT): f"four_{cell_noise.label(NOISE_LIT)}"}

    def one(r, vs, tf):
        st = trnoise.pooled_stats(vs, params_of[0])
        return {"e": st["e"], "sigma_v": st["sigma_v"], "frames": st["n_stats"], "band": list(st["band"]),
                "streams": len(vs), "span_s": len(vs[0]) * tf, "v_out_v": list(vs[0]),
                "streams_v": [list(v) for v in vs], "seconds_per_frame": r["seconds_per_frame"],
                "corner_probe": r.get("corner_probe")}        # the frames deck's corner proof (ngspice.run)

    params_of = [None]

    def run(kit, params, corner, run_dir):
        if corner not in corners:
            return None
        params_of[0] = params
        if frames:
            res = trnoise.bench(kit, params, params["cell"], run_dir, corners=[corner], frames=frames,
                                streams=streams)[corner]
            return {k: one(res[c], res[c]["streams_v"], res[c]["tf_s"]) | {"reference": False} for k, c in keys.items()}
        ref = noise_reference(kit)
        if ref is None or any(c not in ref for c in keys.values()):
            raise VamatchError(f"no committed transient noise for {kit['name']} (tests/cases/trnoise_{kit['name']}.csv): "
                               f"run `vamatch bench channel --kit {kit['name']} --noise --frames 21 --report`")
        live = trnoise.reproduce(kit, params, corner, list(keys.values()), {c: v[0] for c, v in ref.items()}, run_dir)
        return {k: one(live[c], ref[c], live[c]["tf_s"]) | {
                    "reference": True, "verified_frames": live[c]["frames"], "live": {
                        n: live[c][n] for n in ("v_out_v", "raw", "reads_s", "tf_s", "span_s", "sources", "frames")}}
                for k, c in keys.items()}
    return run


def write_noise_cases(kit, res):
    """The long form's frames as the committed reference (tests/cases/trnoise_<kit>.csv)."""
    import pandas as pd
    from vamatch.benches import cell_noise
    keys = {"0": "zero", cell_noise.label(NOISE_LIT): f"four_{cell_noise.label(NOISE_LIT)}"}
    rows = [{"case": keys[k], "stream": s, "frame": j, "v_out_v": v}
            for c, fig in res["transient"].items() for k, t in fig.items()
            for s, vs in enumerate(t["streams_v"]) for j, v in enumerate(vs)]
    p = ROOT / "tests" / "cases" / f"trnoise_{kit['name']}.csv"
    pd.DataFrame(rows).to_csv(p, index=False)
    return p
