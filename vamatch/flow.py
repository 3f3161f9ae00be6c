"""The unit-cell flow: size -> schematic -> bench -> layout -> DRC -> LVS -> extraction -> re-bench."""
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from vamatch import VamatchError, kits, spec, templates
from vamatch.benches import cell as bench
from vamatch.sizing import cell as sizing
from vamatch.templates import xschem

ROOT = Path(__file__).resolve().parent.parent


def corners(kit):
    """The corners the cell is benched at on this kit (the spec table's bench section)."""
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


PARASITICS = "cell_parasitics.yaml"


def size(kit, out=None, **kw):
    """Size the cell, write the parameter view and the schematic netlist; returns params.

    The out-node parasitic measured on the last extracted layout (views/<kit>/cell_parasitics.yaml,
    written by `vamatch layout cell`) is taken off the drawn MIM capacitance."""
    kits.require(kit)
    ann = view_dir(kit) / PARASITICS
    cpar = yaml.safe_load(ann.read_text())["cout_parasitic_f"] if ann.exists() else 0.0
    params = sizing.size(kit, cpar=cpar, **kw)
    out = Path(out) if out else view_dir(kit)
    out.mkdir(parents=True, exist_ok=True)
    (out / "cell_params.yaml").write_text(yaml.safe_dump(params, sort_keys=False))
    (out / "cmi_cell.sp").write_text(templates.cell_netlist(kit, params))
    (out / "cmi_cell.sch").write_text(xschem.cell_schematic(kit, params))
    return params


def load_params(kit, path=None):
    p = Path(path) if path else view_dir(kit) / "cell_params.yaml"
    if not p.exists():
        raise VamatchError(f"no cell parameters at {p}: run `vamatch size cell --kit {kit['name']}` first")
    return yaml.safe_load(p.read_text())


def record_bench(kit, figs, suffix, runs):
    for row, (v, detail) in bench_values(figs, suffix).items():
        spec.record(kit["name"], row, v, detail, runs)


def bench_cell(kit, corners, runs=None, params=None, netlist=None, kind="schematic", run_dir=None):
    params = params or load_params(kit)
    run_dir = Path(run_dir) if run_dir else new_run(runs, f"{kit['name']}-bench-{kind}")
    run_dir.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = run_dir / "cmi_cell.sp"
        netlist.write_text(templates.cell_netlist(kit, params))
    figs = bench.run(kit, params, netlist, corners, run_dir, kind)
    (run_dir / "figures.json").write_text(json.dumps(figs, indent=1))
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
    """{row name: the drc.py function} of the kit's decks (a row cell_drc_<name> each)."""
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


def layout_cell(kit, corners, runs=None, params=None, overrides=None, record=True):
    """Lay out the cell, check it, sign it off, extract and re-bench it at each corner."""
    from vamatch.layout import check, placer
    from vamatch.signoff import pex

    kits.require(kit)
    params = params or load_params(kit)
    run = new_run(runs, f"{kit['name']}-layout")
    sch = run / "cmi_cell.sp"
    sch.write_text(templates.cell_netlist(kit, params))
    gds = placer.build(kit, sch, run / "layout", overrides=overrides)
    top = "cmi_cell"
    tt = "tt" if "tt" in corners else corners[0]
    rings = check.guard_rings(gds, top, kit)
    dums = check.dummies(gds, top, kit, run / "check")
    with ThreadPoolExecutor(1) as ex:      # the schematic bench runs beside sign-off
        fut = ex.submit(bench_cell, kit, corners, params=params, run_dir=run / "bench_schematic")
        so = signoff(kit, gds, top, sch, run)
        pre, _ = fut.result()
    with ThreadPoolExecutor(2) as ex:
        f_rc = (ex.submit(bench_cell, kit, [tt], params=params, netlist=so["pex_rc"], kind="extracted_rc",
                          run_dir=run / "bench_extracted_rc") if "pex_rc" in so else None)
        post, _ = bench_cell(kit, corners, params=params, netlist=so["pex"], kind="extracted",
                             run_dir=run / "bench_extracted")
        post_rc = f_rc.result()[0] if f_rc else {}
    area = area_um2(gds, top)
    closed = [r for r in rings if r.get("closed")]
    summary = {
        "area_um2": area,
        "drc": {d: {"count": r["count"], "rules": r["rules"], "deck": DRC_DECKS[kit["signoff"]["drc"][d]],
                    # the deck's own options (the layout, top cell and run folder are this run's)
                    "options": [o for o in r.get("options") or []
                                if not o.startswith(("--path=", "--topcell=", "--run_dir="))]}
                for d, r in so["drc"].items()},
        "lvs": {t: {k: r[k] for k in ("match", "property_errors", "pins_ok") if k in r} for t, r in so["lvs"].items()},
        "guard_rings": len(closed), "dummies": len(dums),
        "schematic": pre, "extracted": post, "extracted_rc": post_rc,
        "cout_parasitic_f": out_parasitic(params, pre[tt], post[tt]),
        # capacitance on `out` as extracted: the MIM devices by the kit's model, plus parasitic C
        "out_cap": pex.net_cap(so["pex"], "out", kit, sizing.cap_value),
        "out_cap_sized_f": params["predicted"]["cint_total_f"],
        "schematic_mim_units": params["cap"]["m"],
        "window_s": bench.window(params),
    }
    if "pex_rc" in so:
        summary["node_cap_f"] = {k: pex.node_caps(so[k]) for k in ("pex", "pex_rc")}
    vals = cell_values(summary)
    if record:
        for row, (v, detail) in vals.items():
            spec.record(kit["name"], row, v, detail, runs)
    (run / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    verdict = {row: spec.check(row, v, kit["name"]) for row, (v, _) in vals.items()}
    return {"run": run, "gds": gds, "summary": summary, "verdict": verdict,
            "ok": all(x is not False for x in verdict.values()), "signoff": so}


def out_parasitic(params, pre, post):
    """Capacitance the layout adds on `out`, from the integrated voltages at the largest input:
    the schematic bench integrates on the drawn MIM plus the annotated estimate, the extracted
    cell on MIM plus its real parasitic, so C_par = (C_mim + C_est) x dV_sch / dV_ext - C_mim."""
    ratio = pre["vint_v"][-1] / post["vint_v"][-1]
    pr = params["predicted"]
    return float((pr["cint_drawn_f"] + pr["cout_parasitic_f"]) * ratio - pr["cint_drawn_f"])


def annotate(kit, summary):
    """Write the measured out-node parasitic as the view the next sizing takes off the MIM."""
    p = view_dir(kit) / PARASITICS
    p.write_text(yaml.safe_dump({
        "cout_parasitic_f": float(f"{summary['cout_parasitic_f']:.4g}"),
        "source": "vamatch layout cell: extracted vs schematic integrated voltage at 55 nA, tt"}, sort_keys=False))
    return p


def bench_values(figs, suffix=""):
    """Spine-row values (row units) of one bench: worst corner of each figure, gain error signed."""
    g, gc = spec.worst(figs, "gain_error_12n3")
    n, nc = spec.worst(figs, "nonlinearity_v")
    out = {f"cell_gain_error{suffix}": (g * 100, {c: figs[c]["gain_error"] for c in figs} | {"worst": gc}),
           f"cell_nonlinearity{suffix}": (n * 1e3, {c: figs[c]["nonlinearity_v"] for c in figs} | {"worst": nc})}
    if suffix in ("", "_pex"):
        # the detector-node bias: the largest |V(det)| over the inputs (zero light too) and corners
        d = {c: {"v": max(figs[c]["det_bias_v"].values(), key=abs)} for c in figs}
        dv, dc = spec.worst(d, "v")
        out[f"cell_det_bias{suffix}"] = (dv * 1e6, {c: figs[c]["det_bias_v"] for c in figs} | {"worst": dc})
    if not suffix:
        s, sc = spec.worst(figs, "supply_a")
        out["cell_supply"] = (s * 1e6, {"worst": sc})
    return out


def lvs_ok(r):
    """One LVS tool's verdict: unique match, no property errors, pins matched."""
    return bool(r["match"] and not r.get("property_errors") and r.get("pins_ok", True))


def out_cap_error(summary):
    """Extracted capacitance on `out` (MIM devices by the kit's model plus parasitic C) against the
    capacitance the cell was sized to integrate on (MIM model value plus the wiring estimate of the
    last extraction), signed, in %. A MIM counted twice reads about +100 %, a lost one -100 %."""
    want = summary["out_cap_sized_f"]
    return (summary["out_cap"]["total_f"] / want - 1.0) * 100


def cell_values(summary):
    """Spine-row values (row units) of one layout run, keyed by row id."""
    s = summary
    out = {f"cell_drc_{d}": (r["count"], r["rules"]) for d, r in s["drc"].items()}
    out |= {
        "cell_lvs": (int(all(lvs_ok(r) for r in s["lvs"].values())), s["lvs"]),
        "cell_layout_check": (int(s["guard_rings"] > 0 and s["dummies"] > 0),
                              {"guard_rings": s["guard_rings"], "dummies": s["dummies"]}),
        "cell_area": (s["area_um2"], None),
        "cell_out_cap": (out_cap_error(s), s["out_cap"] | {"sized_f": s["out_cap_sized_f"]}),
        **bench_values(s["schematic"]), **bench_values(s["extracted"], "_pex"),
    }
    if s.get("extracted_rc"):
        out |= bench_values(s["extracted_rc"], "_rc")
    return out


def report(kit, params, summary, corners):
    """The short committed report of the unit cell: figures before and after extraction."""
    s = summary
    oc = s["out_cap"]
    lines = [f"# CMI unit cell on {kit['name']}: measured", "",
             "Written by `vamatch layout cell` (or `vamatch run`); every figure below was measured by",
             "ngspice, Magic, Netgen and KLayout in that run.", "",
             f"- Inputs: {params['inputs']['iin'][0]:g}..{params['inputs']['iin'][1]:g} A, "
             f"tint {params['inputs']['tint']:g} s, Cint {params['inputs']['cint']:g} F "
             f"(MIM drawn {params['predicted']['cint_drawn_f']:g} F in {params['cap']['m']} units of "
             f"{params['cap']['w']:g} x {params['cap']['l']:g} um, plus the "
             f"out-node parasitic {params['predicted']['cout_parasitic_f']:g} F of the last extraction)",
             f"- Out-node parasitic measured in this run: {s['cout_parasitic_f']:.4g} F "
             f"(extracted against schematic integrated voltage at 55 nA, tt)",
             f"- Extracted capacitance on `out`: {oc['mim_f'] * 1e15:.1f} fF of {kit['cap']['model']} "
             f"({oc['mim_devices']} devices, by the kit's model) + {oc['parasitic_f'] * 1e15:.1f} fF parasitic C "
             f"= {oc['total_f'] * 1e15:.1f} fF, against {s['out_cap_sized_f'] * 1e15:.1f} fF sized "
             f"({out_cap_error(s):+.1f} %)",
             f"- Bias: vbn {params['bias']['vbn']} V, vbp {params['bias']['vbp']} V (bench supplies)",
             f"- Layout area: {s['area_um2']:.1f} um2 ({s['area_um2'] * 1e-6:.5f} mm2)"]
    for d, r in s["drc"].items():
        opts = f"; options: {' '.join(r['options'])}" if r.get("options") else ""
        lines.append(f"- DRC, {r['deck']}: {r['count']} errors{opts}")
    for t, r in s["lvs"].items():
        lines.append(f"- LVS ({t}): match {r['match']}, property errors {r.get('property_errors')}, "
                     f"pins matched {r.get('pins_ok', '-')}")
    lines += [f"- Layout check: {s['guard_rings']} closed guard ring(s), {s['dummies']} tied-off dummy device(s)",
              "", "| corner | netlist | gain error 1.2n | 12.3n | 25n | 55n | nonlinearity (mV) | supply (nA) "
              "| detector bias at 0 / 1.2n / 55n (uV) | same, end of window (uV) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        for kind in ("schematic", "extracted", "extracted_rc"):
            if c not in s.get(kind, {}):
                continue
            f = s[kind][c]
            db, de = f["det_bias_v"], f["det_bias_end_v"]
            ge = " | ".join(f"{v * 100:+.3f} %" for v in f["gain_error"].values())
            lines.append(f"| {c} | {kind} | {ge} | {f['nonlinearity_v'] * 1e3:.3f} | {f['supply_a'] * 1e9:.1f} "
                         f"| {' / '.join(f'{db[k] * 1e6:.0f}' for k in ('0', '1.2n', '55n'))} "
                         f"| {' / '.join(f'{de[k] * 1e6:.0f}' for k in ('0', '1.2n', '55n'))} |")
    lines += ["", "Gain error: integrated voltage (v(out) at the end of the window minus v(out) 50 ns after",
              "reset opens) against I x window / 460 fF. Nonlinearity: largest deviation of the four",
              "integrated voltages from their best straight line. At 1.2 nA the gain error is dominated by",
              "the detector node sitting off ground (the detector-bias column): on the 1 MOhm detector each",
              "100 uV is 0.1 nA, an offset-like current that the straight-line fit absorbs. Spine limits:",
              "1 % at 12.3 nA, 10 mV, held on the schematic and the C-extracted netlist at every corner.",
              "Detector bias: v(det) at the end of reset, the loop's operating point (row cell_det_bias,",
              "|v| <= 100 uV at every input and zero light); at the end of the window the out ramp adds",
              "C_c dV(out)/dt through the extracted out-to-g and out-to-det coupling, a term in proportion",
              "to the signal that the gain-error rows hold."]
    if s.get("node_cap_f"):
        nc = s["node_cap_f"]
        worst_dev = max(abs(nc["pex_rc"].get(n, 0.0) / v - 1) for n, v in nc["pex"].items() if v > 0)
        lines += ["`extracted_rc` is Magic's R+C netlist (tt), gating the same limits. Magic's `extresist`",
                  "re-adds every coupling capacitor to ground at both of its ends while `ext2spice extresist on`",
                  "keeps the original coupling caps; the R+C netlist here is made so that each node's total",
                  f"capacitance equals the C-only netlist's (largest difference over the nodes {worst_dev * 100:.2f} %)."]
    return "\n".join(lines) + "\n"


def write_report(kit, params, summary, corners):
    p = ROOT / "reports" / kit["name"] / "unit_cell.md"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(report(kit, params, summary, corners))
    return p
