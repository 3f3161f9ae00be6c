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


def bench_block(kit, corners, block="cell", runs=None, params=None, netlist=None, kind="schematic", run_dir=None):
    """A block's benches at the corners on its schematic netlist (or on `netlist`, e.g. an extracted one)."""
    b = blocks.get(block)
    params = params or load_params(kit, block)
    run_dir = Path(run_dir) if run_dir else new_run(runs, f"{kit['name']}-{block}-bench-{kind}")
    run_dir.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = run_dir / f"{b.TOP}.sp"
        netlist.write_text(b.netlist(kit, params))
    figs = b.bench(kit, params, netlist, corners, run_dir, kind)
    (run_dir / "figures.json").write_text(json.dumps(figs, indent=1, default=float))
    return figs, run_dir


MC_RUNS = 200          # draws of the agreement figure (issue 6); CI's short form runs 40 in its test


def mc_cell(kit, runs=None, n=MC_RUNS, seed=None, params=None, record=True):
    """The cell's matching: a fixed-seed Monte Carlo (benches/cell_mc.py) against the Pelgrom
    prediction from the committed fits (sizing/matching.py), and the planted fault `fault_avt_x3`:
    the same Monte Carlo against a prediction whose fitted AVT is scaled by 3, on a copy.

    Records cell_mc_agreement (the worst signed error of measured against predicted sigma, V(det)
    and current gain, at 1.2/12.3/55 nA), cell_det_bias_3sigma (stretch) and fault_avt_x3."""
    from vamatch.benches import cell_mc
    from vamatch.sizing import matching

    params = params or load_params(kit)
    run_dir = new_run(runs, f"{kit['name']}-mc")
    netlist = run_dir / "cmi_cell.sp"
    netlist.write_text(templates.cell_netlist(kit, params))
    mc = cell_mc.run(kit, params, netlist, run_dir, runs=n, seed=cell_mc.SEED if seed is None else seed)
    fits = matching.pelgrom_fits(kit)
    pred = matching.predict(kit, params, fits, netlist=netlist)
    x3 = {t: dict(f, avt=3 * f["avt"]) for t, f in fits.items()}
    pred3 = matching.predict(kit, params, x3, netlist=netlist)

    def worst(p):
        """The signed error of largest magnitude over the currents and both figures (matching.compare's)."""
        cmp = matching.compare(mc, p)["currents"]
        errs = {(c, k): cmp[c][k]["error_pct"] for c in cmp for k in ("vdet_sigma_v", "gain_sigma")}
        key = max(errs, key=lambda k: abs(errs[k]))
        return errs[key], {f"{c} {k}": round(v, 2) for (c, k), v in errs.items()} | {"worst": " ".join(key)}

    err, detail = worst(pred)
    err3, detail3 = worst(pred3)
    three = {c: f["vdet_3sigma_v"] for c, f in mc["figures"].items()}
    c3 = max(three, key=three.get)
    out = {"mc": mc, "predicted": pred, "agreement_pct": err, "agreement": detail,
           "agreement_x3_pct": err3, "run": run_dir,
           "det_3sigma_v": three[c3], "det_3sigma_at": c3, "dark_3sigma_a": mc["figures"][c3]["dark_3sigma_a"]}
    caught = not spec.check("cell_mc_agreement", err3, kit["name"])
    out["fault_avt_x3_caught"] = caught
    if record:
        spec.record(kit["name"], "cell_mc_agreement", err, detail | {"runs": n, "seed": mc["seed"]}, runs)
        spec.record(kit["name"], "cell_det_bias_3sigma", three[c3] * 1e3,
                    {"at": c3, "dark_3sigma_nA": mc["figures"][c3]["dark_3sigma_a"] * 1e9,
                     "per_current_mV": {c: v * 1e3 for c, v in three.items()}}, runs)
        spec.record_fault(kit["name"], "fault_avt_x3", caught,
                          {"check": "cell_mc_agreement", "agreement_pct_avt_x3": round(err3, 2), **detail3}, runs)
    (run_dir / "mc.json").write_text(json.dumps({k: v for k, v in out.items() if k != "run"}, indent=1, default=str))
    return out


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


def layout(kit, corners, block="cell", runs=None, params=None, overrides=None, record_rows=True):
    """Lay out a block's TOP, check it, sign it off, extract and re-bench it at each corner."""
    from vamatch.layout import check, placer

    kits.require(kit)
    b = blocks.get(block)
    params = params or load_params(kit, block)
    run = new_run(runs, f"{kit['name']}-{block}-layout")
    sch = run / f"{b.TOP}.sp"
    sch.write_text(b.netlist(kit, params))
    gds = placer.build(kit, sch, run / "layout", overrides=overrides)
    top = b.TOP
    tt = "tt" if "tt" in corners else corners[0]
    rings = check.guard_rings(gds, top, kit)
    dums = check.dummies(gds, top, kit, run / "check")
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
        "guard_rings": len(closed), "dummies": len(dums),
        "schematic": pre, "extracted": post, "extracted_rc": post_rc,
    }
    summary |= b.layout_extra(kit, params, so, pre, post, tt)
    vals = layout_values(b, summary, params)
    if record_rows:
        record(kit, vals, runs)
    (run / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    verdict = {row: spec.check(row, v, kit["name"]) for row, (v, _) in vals.items()}
    return {"run": run, "gds": gds, "summary": summary, "verdict": verdict,
            "ok": all(x is not False for x in verdict.values()), "signoff": so}


def missized(kit, block, params, device, row, read):
    """The planted fault of a mis-sized device: `device` at half width in the layout only, the chain
    run at tt. Caught when every LVS tool of the kit reports a property error (or a mismatch), the
    block's LVS row fails, AND `row` fails on read(extracted figures at tt) (its value in row units).
    Returns (caught, what the checks returned); records nothing."""
    b = blocks.get(block)
    w = params["devices"][device]["w"]
    res = layout(kit, ["tt"], block, params=params, overrides={device: w / 2}, record_rows=False)
    s = res["summary"]
    prop = {t: bool(r["match"] and r.get("property_errors")) or not r["match"] for t, r in s["lvs"].items()}
    v = read(s["extracted"]["tt"])
    caught = bool(all(prop.values()) and res["verdict"][f"{b.PREFIX}_lvs"] is False
                  and spec.check(row, v, kit["name"]) is False)
    return caught, {"lvs": s["lvs"], row: v, "drc": {d: r["count"] for d, r in s["drc"].items()}}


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
        f"{p}_layout_check": (int(s["guard_rings"] > 0 and s["dummies"] > 0),
                              {"guard_rings": s["guard_rings"], "dummies": s["dummies"]}),
        f"{p}_area": (s["area_um2"], None),
        **b.layout_values(s), **b.bench_values(s["schematic"], "", params),
        **b.bench_values(s["extracted"], "_pex", params),
    }
    if s.get("extracted_rc"):
        out |= b.bench_values(s["extracted_rc"], "_rc", params)
    return out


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
    return lines


def write_report(kit, params, summary, corners, block="cell"):
    b = blocks.get(block)
    p = ROOT / "reports" / kit["name"] / b.REPORT
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(b.report(kit, params, summary, corners))
    return p
