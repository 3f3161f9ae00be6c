"""The Pelgrom fit (`vamatch pelgrom`): AVT and Abeta from a fixed-seed local-mismatch Monte Carlo.

The committed fits (tests/cases, 200 draws a geometry) are held against the kits' own model files
(pair AVT = sqrt(2) x the per-device delvto constant, within 15 %) and recomputed here from their
CSV; short runs of the command and a planted pair mismatch use real ngspice.

A committed case is today's: the short run of its header's command (--runs 40, same seed) must give
the committed CSV's first 40 draws of each geometry, every column, and the committed YAML must be
the product's fit of the committed CSV under that command (stale(), refit_differences(); garbled
copies of each input must fail them). Draws follow setseed in order, one geometry's draws do not
depend on how many draws follow, so a short run is the long run's prefix: the 200-run CSV's first 40
draws are what the 40-run command gives, and a resized cell (a geometry of the fit) or a changed
model or bias shows at the first row of the geometry it moves."""
import copy
import functools
import math
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
import yaml

from vamatch import VamatchError, cli, kits
from vamatch.benches import ngspice
from vamatch.models import gmid, pelgrom

from faults import pelgrom as fpel

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DEVICES = [("sky130", "sky130", "nfet_g5v0d10v5"), ("sky130", "sky130", "pfet_g5v0d10v5"),
           ("ihp", "ihp-sg13g2", "sg13_hv_nmos"), ("ihp", "ihp-sg13g2", "sg13_hv_pmos")]
IDS = [d for _, _, d in DEVICES]
# Each device's per-device delvto constant (V*um) as its model file states it, read here on its
# own (not through pelgrom.model_mismatch, which the test holds against it).
MODEL_PARAM = {
    "nfet_g5v0d10v5": ("sky130A/libs.tech/combined/continuous/models_global.spice",
                       "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"),
    "pfet_g5v0d10v5": ("sky130A/libs.tech/combined/continuous/models_global.spice",
                       "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"),
    "sg13_hv_nmos": ("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib", "sg13g2_hv_nmos_delvto_mm"),
    "sg13_hv_pmos": ("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib", "sg13g2_hv_pmos_delvto_mm"),
}


def model_avt(kit, dev):
    f, name = MODEL_PARAM[dev]
    m = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", (kits.pdk_root() / f).read_text())
    assert m, f"{name} not in {f}"
    return float(m.group(1))


def case(kitname, dev):
    return CASES / f"pelgrom_{kitname}_{dev}.csv", CASES / f"pelgrom_{kitname}_{dev}.yaml"


def within(fit_mv, model_pair_mv, tol=pelgrom.TOL):
    return abs(fit_mv / model_pair_mv - 1) <= tol


SHORT = 40            # the CI form's draws a geometry
RTOL = 2e-9           # the CSV's numbers have 10 significant digits: a fresh run equals them to their last digit
GEOMETRY = ("w", "l", "area_um2", "vgs_weak", "vgs_strong")       # what today's code plans for each geometry


@functools.lru_cache(maxsize=1)
def parser():
    """The CLI's parser, built once (it reads the spec table)."""
    return cli.parser()


def command(doc, runs=None):
    """The YAML header's `command` as arguments of `python -m vamatch.cli` (`--runs` set to `runs`)."""
    argv = shlex.split(doc["command"])
    assert argv[:2] == ["vamatch", "pelgrom"], doc["command"]
    argv = argv[1:]
    if runs is not None:
        assert argv.count("--runs") == 1, doc["command"]
        argv[argv.index("--runs") + 1] = str(runs)
    return argv


def stale(fresh, fresh_doc, ref, ref_doc):
    """How a fresh short run of the committed command (CSV frame, YAML) departs from the committed
    case: its rows against the committed CSV's first draws of each geometry, row for row and every
    column; its geometries, kit, device, seed, model and command against the committed YAML's.
    [] when the committed case is what today's code gives."""
    out = []
    runs = int(fresh.run.max())
    ref = ref[ref.run <= runs].reset_index(drop=True)
    if list(fresh.columns) != list(ref.columns):
        return [f"columns {list(fresh.columns)} against committed {list(ref.columns)}"]
    if len(fresh) != len(ref) or not np.array_equal(fresh.geom.values, ref.geom.values) \
            or not np.array_equal(fresh.run.values, ref.run.values):
        out.append(f"{len(fresh)} rows (geometries {sorted(set(fresh.geom))}) against the committed first {runs} "
                   f"draws: {len(ref)} rows (geometries {sorted(set(ref.geom))})")
    else:
        for c in fresh.columns:
            bad = np.nonzero(~np.isclose(fresh[c].values, ref[c].values, rtol=RTOL, atol=0))[0]
            if len(bad):
                i = int(bad[0])
                out.append(f"{c}: {len(bad)} rows differ, first geometry {fresh.geom[i]} run {fresh.run[i]}: "
                           f"{fresh[c][i]:.10g} against committed {ref[c][i]:.10g}")
    plan = [[g[k] for k in GEOMETRY] for g in fresh_doc["geometries"]]
    was = [[g[k] for k in GEOMETRY] for g in ref_doc["geometries"]]
    if plan != was:
        out.append(f"geometries {GEOMETRY}: today {plan}, committed {was}")
    for k in ("kit", "dev", "seed", "section", "model", "convention"):
        if fresh_doc[k] != ref_doc[k]:
            out.append(f"{k}: today {fresh_doc[k]!r}, committed {ref_doc[k]!r}")
    if command(fresh_doc, ref_doc["runs"]) != command(ref_doc):
        out.append(f"command: today `{fresh_doc['command']}` (at {ref_doc['runs']} draws), committed `{ref_doc['command']}`")
    return out


def refit_differences(kit, dev, df, doc):
    """How the committed YAML departs from the product's fit of the committed CSV (pelgrom.extract of its
    currents, pelgrom.document of its draws under the YAML's runs and seed: fit, geometries, model, the
    command line), and its command from one the CLI reads back as this kit, device, draw count and seed.
    [] when they agree."""
    out = []
    if list(df.columns) != pelgrom.COLUMNS:
        return [f"columns {list(df.columns)} against {pelgrom.COLUMNS}"]
    again = pelgrom.extract(df)
    for c in ("dvt", "dbeta"):
        bad = np.nonzero(~np.isclose(again[c].values, df[c].values, rtol=1e-8, atol=1e-15))[0]
        if len(bad):
            out.append(f"{c}: {len(bad)} draws are not the extraction of their currents (first row {bad[0] + 2})")
    for g, rows in df.groupby("geom"):
        if not np.array_equal(rows.run.values, np.arange(1, doc["runs"] + 1)):
            out.append(f"geometry {g}: runs {rows.run.min()}..{rows.run.max()} ({len(rows)}) against runs {doc['runs']}")
    fitted = pelgrom.document(kit, dev, df, doc["runs"], doc["seed"])
    for k in sorted(set(fitted) | set(doc)):
        if fitted.get(k) != doc.get(k):
            out.append(f"{k}: the fit of the CSV gives {fitted.get(k)!r}, the YAML says {doc.get(k)!r}")
    a = parser().parse_args(command(doc))
    got = (a.cmd, kits.load(a.kit)["name"], a.dev, a.runs, a.seed, a.out)
    want = ("pelgrom", doc["kit"], doc["dev"], str(doc["runs"]), str(doc["seed"]), None)
    if got != want:
        out.append(f"command `{doc['command']}` reads as {got}, the case is {want}")
    return out


@pytest.mark.parametrize("fix,kitname,dev", DEVICES, ids=IDS)
def test_short_run_of_the_command(fix, kitname, dev, request, tmp_path):
    """The committed case's own command line with --runs 40 (the CI form): one summary line, both
    files, a fit within 15 % of the model file already, and the committed case is today's: this
    run's CSV is the committed CSV's first 40 draws of each geometry (every column, to the CSV's
    last digit) and its geometries are the committed ones (stale()). The committed command is the
    customer's daily one (`vamatch pelgrom --kit K --dev D --out DIR`: its defaults)."""
    kit = request.getfixturevalue(fix)
    csv, yml = case(kitname, dev)
    committed = yaml.safe_load(yml.read_text())
    daily = parser().parse_args(["pelgrom", "--kit", kitname, "--dev", dev, "--out", "DIR"])
    header = parser().parse_args(command(committed))
    assert (header.runs, header.seed) == (daily.runs, daily.seed) == (str(pelgrom.RUNS), str(pelgrom.SEED))
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, "-m", "vamatch.cli", *command(committed, SHORT), "--out", str(out)],
                       capture_output=True, text=True, env=dict(os.environ, VAMATCH_RUNS=str(tmp_path / "runs")))
    assert p.returncode == 0, p.stderr
    lines = p.stdout.strip().splitlines()
    assert len(lines) == 1, p.stdout
    doc = yaml.safe_load((out / yml.name).read_text())
    assert (out / csv.name).exists() and sorted(f.name for f in out.iterdir()) == sorted([csv.name, yml.name])
    a, b = doc["avt_mV_um"], doc["abeta_pct_um"]
    assert lines[0] == pelgrom.summary(doc)
    assert f"AVT {a['value']:.2f} mV*um [{a['ci95'][0]:.2f}, {a['ci95'][1]:.2f}]" in lines[0]
    assert f"Abeta {b['value']:.3f} %*um" in lines[0] and f"seed {pelgrom.SEED}, runs {SHORT} x" in lines[0]
    geo = doc["geometries"]
    areas = [g["area_um2"] for g in geo]
    assert len(geo) >= 4 and min(areas) <= 1.0 and max(areas) >= 100.0 and all(g["n"] == SHORT for g in geo)
    assert pelgrom.cell_size(kit, dev) in [(g["w"], g["l"]) for g in geo]
    assert all(g["gmid_weak"] > 2.5 * g["gmid_strong"] for g in geo), geo     # two inversion levels apart
    assert within(a["value"], math.sqrt(2) * 1e3 * model_avt(kit, dev)), (a, model_avt(kit, dev))
    fresh = pd.read_csv(out / csv.name)
    # the draws are draws: each one its own, and of the size the fit says
    assert fresh.dvt.nunique() == len(fresh) == SHORT * len(geo) and fresh.dvt.std() > 1e-3
    diff = stale(fresh, doc, pd.read_csv(csv), committed)
    assert not diff, (f"{yml.name} is stale: regenerate it with `{committed['command']} --out tests/cases` and "
                      f"the view with `{committed['command']}`:\n  " + "\n  ".join(diff))


@pytest.mark.parametrize("fix,kitname,dev", DEVICES, ids=IDS)
def test_committed_fit_against_model_files(fix, kitname, dev, request):
    """Pair AVT within 15 % of sqrt(2) x the model file's per-device delvto; a fit 3x off fails."""
    kit = request.getfixturevalue(fix)
    doc = yaml.safe_load(case(kitname, dev)[1].read_text())
    per_dev = model_avt(kit, dev)
    assert pelgrom.model_mismatch(kit, dev)["avt"] == pytest.approx(per_dev)
    assert doc["model"]["avt_device_mV_um"] == pytest.approx(1e3 * per_dev)
    pair = math.sqrt(2) * 1e3 * per_dev
    assert doc["model"]["avt_pair_mV_um"] == pytest.approx(pair, rel=1e-5)
    a = doc["avt_mV_um"]
    assert doc["runs"] == pelgrom.RUNS and doc["seed"] == pelgrom.SEED
    assert a["ci95"][0] < a["value"] < a["ci95"][1]
    assert within(a["value"], pair) and pelgrom.agrees(doc), (a, pair)
    wrong = copy.deepcopy(doc)
    wrong["avt_mV_um"]["value"] *= 3
    assert not within(wrong["avt_mV_um"]["value"], pair) and not pelgrom.agrees(wrong)

    b, bi = doc["abeta_pct_um"], doc["abeta_indep_pct_um"]
    assert b["ci95"][0] < b["value"] < b["ci95"][1]
    rho = [g["rho"] for g in doc["geometries"]]
    if kitname == "sky130":
        # delvto only: the fitted beta term is the threshold seen through BSIM4's mobility (rho = -1),
        # and what is left of it once dVT is taken out is consistent with zero
        assert all(r < -0.95 for r in rho), rho
        assert bi["ci95"][0] <= 0.0 < bi["ci95"][1] < 0.02, bi
    else:
        # factuo draws an independent current factor; the kit's dW, dL (3 nm, not area-scaled) only add
        assert all(abs(r) < 0.5 for r in rho), rho
        assert b["value"] >= (1 - pelgrom.TOL) * doc["model"]["abeta_pair_pct_um"] > 0, (b, doc["model"])


@pytest.mark.parametrize("kitname,dev", [d[1:] for d in DEVICES], ids=IDS)
def test_committed_fit_recomputed_from_csv(kitname, dev):
    """Another read of the committed CSV with numpy: extraction, sample sigmas, the weighted fit and
    its interval equal the committed YAML; the view the sizing reads is the same file."""
    csv, yml = case(kitname, dev)
    doc = yaml.safe_load(yml.read_text())
    assert (ROOT / "views" / kitname / f"pelgrom_{dev}.yaml").read_text() == yml.read_text()
    d = np.genfromtxt(csv, delimiter=",", names=True)
    # log current ratio at each bias against the pair's mean gm/ID there: two equations a draw
    rw, rs = np.log(d["ia_w"] / d["ib_w"]), np.log(d["ia_s"] / d["ib_s"])
    gw = 0.5 * (d["gma_w"] / d["ia_w"] + d["gmb_w"] / d["ib_w"])
    gs = 0.5 * (d["gma_s"] / d["ia_s"] + d["gmb_s"] / d["ib_s"])
    lhs = np.stack([np.stack([np.ones_like(gw), -gw], -1), np.stack([np.ones_like(gs), -gs], -1)], 1)
    dvt = np.linalg.solve(lhs, np.stack([rw, rs], -1)[..., None])[..., 0]       # columns: dbeta, dVT
    assert np.allclose(dvt[:, 1], d["dvt"], rtol=1e-6, atol=1e-12)
    assert np.allclose(dvt[:, 0], d["dbeta"], rtol=1e-6, atol=1e-12)
    geoms = np.unique(d["geom"])
    assert len(geoms) == len(doc["geometries"])
    area, n, sv, sb = [], [], [], []
    for i, g in zip(geoms, doc["geometries"]):
        k = d["geom"] == i
        assert np.array_equal(d["run"][k], np.arange(1, doc["runs"] + 1))
        area.append(d["w"][k][0] * d["l"][k][0])
        n.append(k.sum())
        sv.append(1e3 * np.std(dvt[k, 1], ddof=1))
        sb.append(1e2 * np.std(dvt[k, 0], ddof=1))
        assert g["sigma_dvt_mV"] == pytest.approx(sv[-1], rel=1e-5) and g["area_um2"] == pytest.approx(area[-1])
    for key, s in (("avt_mV_um", sv), ("abeta_pct_um", sb)):
        x, s, n_ = 1 / np.sqrt(np.array(area)), np.array(s), np.array(n, float)
        a = s.mean() * np.sqrt(area).mean()
        for _ in range(50):      # weighted least squares, weights from the fitted sigma, to convergence
            w = 2 * (n_ - 1) / (a * x) ** 2
            a = np.sum(w * x * s) / np.sum(w * x * x)
        chi2 = np.sum(w * (s - a * x) ** 2) / (len(s) - 1)
        half = 1.959964 * np.sqrt(max(chi2, 1.0) / np.sum(w * x * x))
        assert doc[key]["value"] == pytest.approx(a, rel=1e-5), key
        assert doc[key]["ci95"] == pytest.approx([a - half, a + half], rel=1e-5), key
        assert doc[key]["chi2_red"] == pytest.approx(chi2, rel=1e-5), key


@pytest.mark.parametrize("fix,kitname,dev", DEVICES, ids=IDS)
def test_stale_case_is_caught(fix, kitname, dev, request):
    """stale() against garbled copies of the committed case (DELIBERATE TEST BUGS, in memory): the
    committed CSV's first 40 draws and their product fit stand for a fresh run (and pass); one
    current 1e-7 off, one geometry's W moved by 10 nm (in the CSV or the YAML, the cell resized), a
    geometry missing, another seed or draw count in the header: each must fail."""
    kit = request.getfixturevalue(fix)
    csv, yml = case(kitname, dev)
    ref, ref_doc = pd.read_csv(csv), yaml.safe_load(yml.read_text())
    fresh = ref[ref.run <= SHORT].reset_index(drop=True)
    fresh_doc = pelgrom.document(kit, dev, fresh, SHORT, ref_doc["seed"])
    assert stale(fresh, fresh_doc, ref, ref_doc) == []

    def garbled(frame=None, doc=None):
        return stale(fresh, fresh_doc, ref if frame is None else frame, ref_doc if doc is None else doc)

    g = int(ref.geom.max()) - 1                              # a geometry inside the list
    one = ref.copy()
    i = one.index[(one.geom == g) & (one.run == SHORT // 2)][0]
    one.loc[i, "ia_w"] *= 1 + 1e-7
    assert any(d.startswith("ia_w: 1 rows differ") for d in garbled(one)), garbled(one)
    moved = ref.copy()
    moved.loc[moved.geom == g, "w"] += 0.01
    assert any(d.startswith("w: ") for d in garbled(moved)), garbled(moved)
    doc = copy.deepcopy(ref_doc)
    doc["geometries"][g - 1]["w"] = round(doc["geometries"][g - 1]["w"] + 0.01, 6)
    assert any(d.startswith("geometries") for d in garbled(doc=doc)), garbled(doc=doc)
    fewer = ref[ref.geom != g].copy()
    fewer.loc[fewer.geom > g, "geom"] -= 1
    assert any("rows" in d for d in garbled(fewer.reset_index(drop=True))), garbled(fewer)
    for k, v in (("seed", ref_doc["seed"] + 1), ("runs", ref_doc["runs"] - 1)):
        doc = copy.deepcopy(ref_doc)
        doc["command"] = doc["command"].replace(f"--{k} {ref_doc[k]}", f"--{k} {v}")
        assert doc["command"] != ref_doc["command"] and any(d.startswith("command") for d in garbled(doc=doc)), k
    doc = dict(ref_doc, seed=ref_doc["seed"] + 1)
    assert any(d.startswith("seed") for d in garbled(doc=doc))


@pytest.mark.parametrize("fix,kitname,dev", DEVICES, ids=IDS)
def test_committed_yaml_is_the_products_fit_of_its_csv(fix, kitname, dev, request):
    """The committed YAML is, key for key, what the product (pelgrom.extract, pelgrom.document) makes of
    the committed CSV under the YAML's runs and seed, and its `command` is the line the CLI reads back as
    this kit, device, runs and seed (the one test_short_run_of_the_command runs)."""
    kit = request.getfixturevalue(fix)
    csv, yml = case(kitname, dev)
    diff = refit_differences(kit, dev, pd.read_csv(csv), yaml.safe_load(yml.read_text()))
    assert not diff, f"{yml.name} is not the fit of {csv.name}:\n  " + "\n  ".join(diff)


@pytest.mark.parametrize("fix,kitname,dev", DEVICES, ids=IDS)
def test_refit_gate_catches_garbled_cases(fix, kitname, dev, request, monkeypatch):
    """refit_differences() against garbled copies (DELIBERATE TEST BUGS, in memory): one dVT changed
    (not the extraction of its currents any more); one current changed with dVT and dbeta extracted
    again (a consistent CSV whose fit is not the YAML's); one geometry's W moved; a draw missing; the
    YAML's AVT one unit off in its 6th digit; the header's seed, draw count or device changed."""
    kit = request.getfixturevalue(fix)
    csv, yml = case(kitname, dev)
    df, doc = pd.read_csv(csv), yaml.safe_load(yml.read_text())
    model = pelgrom.model_mismatch(kit, dev)                # the model files are read once, not a refit each
    monkeypatch.setattr(pelgrom, "model_mismatch", lambda k, d: model if (k, d) == (kit, dev) else None)
    assert refit_differences(kit, dev, df, doc) == []

    def fails(frame=df, d=doc, key=""):
        got = refit_differences(kit, dev, frame, d)
        assert got and any(x.startswith(key) for x in got), (key, got)

    g = int(df.geom.max()) - 1
    i = df.dvt.where(df.geom == g).abs().idxmax()          # a draw that weighs in its geometry's sigma
    one = df.copy()
    one.loc[i, "dvt"] *= 1.5
    fails(one, key="dvt:")
    fails(one, key="avt_mV_um:")
    cur = df.copy()
    cur.loc[i, "ia_w"] *= 1.01
    cur = pelgrom.extract(cur)[pelgrom.COLUMNS]
    fails(cur, key="avt_mV_um:")
    moved = df.copy()
    moved.loc[moved.geom == g, "w"] += 0.01
    fails(moved, key="geometries:")
    fails(df.drop(index=i).reset_index(drop=True), key=f"geometry {g}: runs")
    bad = copy.deepcopy(doc)
    v = bad["avt_mV_um"]["value"]
    bad["avt_mV_um"]["value"] = float(f"{v + 10 ** (math.floor(math.log10(v)) - 5):.6g}")
    assert bad["avt_mV_um"]["value"] != v
    fails(d=bad, key="avt_mV_um:")
    for old, new in ((f"--seed {doc['seed']}", f"--seed {doc['seed'] + 1}"),
                     (f"--runs {doc['runs']}", f"--runs {doc['runs'] - 1}"),
                     (f"--dev {dev}", f"--dev {dev}x")):
        bad = dict(doc, command=doc["command"].replace(old, new))
        assert bad["command"] != doc["command"]
        fails(d=bad, key="command")


def test_every_committed_case_is_checked():
    """The gates above run on every committed case and view (a case added for another kit or device
    is checked too, or this fails), and each committed case has its view."""
    have = {tuple(p.stem.split("_", 2)[1:]) for p in CASES.glob("pelgrom_*.yaml")}
    views = {(p.parent.name, p.stem.split("_", 1)[1]) for p in (ROOT / "views").glob("*/pelgrom_*.yaml")}
    assert have == views == {(k, d) for _, k, d in DEVICES}, (have, views)
    for k, d in have:
        assert (CASES / f"pelgrom_{k}_{d}.csv").exists(), (k, d)


def test_knee_is_the_subthreshold_plateau(sky130, ihp, monkeypatch):
    """knee(): the first maximum of gm/ID walking down from strong inversion, not the climb below it.
    SKY130's HV nfet at L = 20 um (the cell's) dips only 1.9 % between its 18.25 /V plateau and the
    climb to 33 /V at VGS = 0; a 2 % stop walked through the dip and put the weak bias at 0.35 V, on
    the climb. Held on a synthetic curve of that shape (and the 2 % stop, planted, fails it) and on
    every table length of each matched device (tt): the knee is the first maximum and the weak bias
    lies between it and the strong bias."""
    v = np.round(np.arange(0.0, 1.4, 0.005), 3)
    g = np.where(v <= 0.64, 33.0 - (33.0 - 17.91) * (v / 0.64) ** 2,
                 np.where(v <= 0.73, 17.91 + (18.25 - 17.91) * (v - 0.64) / 0.09, 18.25 - 20.0 * (v - 0.73)))
    t = pd.DataFrame({"l": 20.0, "vgs": v, "gmid": g})
    assert pelgrom.knee(t) == pytest.approx(18.25)
    with monkeypatch.context() as m:
        m.setattr(pelgrom, "DIP", 0.02)                    # DELIBERATE TEST BUG: the old stop
        assert pelgrom.knee(t) == pytest.approx(33.0)
    for kit in (sky130, ihp):
        for dev in (kit["mirror_n"], kit["mirror_p"]):
            tab = gmid.table(kit, dev, "tt")
            tab = tab[tab.id > 1e-15]
            bias = pelgrom.biases(kit, dev, sorted(tab.l.unique()))
            for l in sorted(tab.l.unique()):
                t = tab[tab.l == l].sort_values("vgs")
                t = t[t.vgs <= bias[l][1]]
                g, v = t.gmid.values[::-1], t.vgs.values[::-1]            # from the strong bias down
                top = next((j - 1 for j in range(1, len(g)) if g[j] < g[j - 1]), len(g) - 1)
                assert pelgrom.knee(t) == pytest.approx(g[top]), (dev, l)
                assert v[top] - 1e-4 <= bias[l][0] < bias[l][1], (dev, l, v[top], bias[l])


@pytest.mark.parametrize("fix,kitname,dev", DEVICES, ids=IDS)
def test_planted_pair_mismatch_is_recovered(fix, kitname, dev, request, tmp_path):
    """Mismatch off (the nominal corner); A's gate offset raises its |VT| by 5 mV and its W is 2 %
    wider: the extraction gives +5 mV and ln(1.02), so a swapped sign or a factor of 2 shows."""
    kit = request.getfixturevalue(fix)
    geo = [(10.0, 4.0), (20.0, 8.0)]
    rows = fpel.mismatched_pair(kit, dev, pelgrom.pairs(kit, dev, geo), 0.005, 1.02)     # tests/faults/pelgrom.py
    df = pelgrom.run_mc(kit, dev, geo, 1, 1, tmp_path, corner="tt", rows=rows)
    libs = [l for l in (tmp_path / "pelgrom.sp").read_text().splitlines() if l.startswith(".lib")]
    assert libs and not any("_mm" in l or "mismatch" in l for l in libs), libs
    assert np.allclose(df.dvt, 0.005, rtol=0.02), df.dvt.tolist()
    assert np.allclose(df.dbeta, math.log(1.02), rtol=0.05), df.dbeta.tolist()


@pytest.mark.parametrize("args,msg", [
    (["--kit", "sky130", "--dev", "nfet_bogus"], "unknown device"),
    (["--kit", "ihp-sg13g2", "--dev", "nfet_g5v0d10v5"], "unknown device"),
    (["--runs", "0"], "--runs"),
    (["--runs", "-5"], "--runs"),
    (["--runs", "ten"], "--runs"),
    (["--seed", "-1"], "--seed"),
    (["--out", "{tmp}/out/notes.txt/sub"], "cannot write"),          # a path under a regular file
    (["--out", "{tmp}/out/notes.txt"], "cannot write"),              # a regular file
    (["--out", "/proc/vamatch-pelgrom"], "cannot write"),            # read-only, root included
])
def test_bad_input_one_line_nothing_written(args, msg, tmp_path, monkeypatch, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / "notes.txt").write_text("keep")
    monkeypatch.setenv("VAMATCH_RUNS", str(tmp_path / "runs"))
    argv = ["pelgrom", "--kit", "sky130", "--dev", "nfet_g5v0d10v5", "--out", str(out)]
    argv += [a.format(tmp=tmp_path) for a in args]
    assert cli.main(argv) == 2
    cap = capsys.readouterr()
    err = cap.err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("vamatch: error:") and msg in err[0], cap.err
    assert cap.out == ""
    assert [f.name for f in out.iterdir()] == ["notes.txt"] and (out / "notes.txt").read_text() == "keep"
    assert not (tmp_path / "runs").exists()


def test_failed_ngspice_keeps_its_run_folder(ihp, tmp_path):
    # a models section no corner of the kit backs: refused before ngspice runs (no corner to prove), the deck kept
    with pytest.raises(VamatchError, match="'zz' is neither a corner.*run folder kept") as e:
        pelgrom.run_mc(ihp, "sg13_hv_nmos", (1.0, 1.0), 2, 1, tmp_path / "run", corner="zz")
    assert str(tmp_path / "run") in str(e.value) and (tmp_path / "run" / "pelgrom.sp").exists()
    # ngspice itself failing (a copy of the deck with an instance of no subckt): the folder and its log kept
    deck = pelgrom.mc_loop_deck(ihp, "sg13_hv_nmos", (1.0, 1.0), 2, 1).replace(
        ".control", "Xbad a b nosuchsubckt\n.control", 1)
    with pytest.raises(VamatchError, match="unknown subckt.*run folder kept") as e:
        ngspice.run(ihp, deck, tmp_path / "bad", "pelgrom", corner="tt_mismatch")
    assert str(tmp_path / "bad") in str(e.value) and (tmp_path / "bad" / "pelgrom.log").exists()


def test_load_reads_the_view_or_names_the_command(monkeypatch, tmp_path):
    fit = pelgrom.load("sky130", "nfet_g5v0d10v5")
    assert fit["avt"] == pytest.approx(1e-3 * fit["avt_mV_um"]["value"])       # V*um, as the sizing reads it
    assert fit["abeta"] == pytest.approx(1e-2 * fit["abeta_pct_um"]["value"])
    monkeypatch.setattr(pelgrom, "ROOT", tmp_path)
    with pytest.raises(VamatchError, match=r"run `vamatch pelgrom --kit ihp-sg13g2 --dev sg13_hv_pmos`"):
        pelgrom.load("ihp-sg13g2", "sg13_hv_pmos")
    with pytest.raises(VamatchError, match="unknown device"):
        pelgrom.load("sky130", "sg13_hv_pmos")


def test_runs_counts_draws_for_pelgrom_only():
    """`--runs` is the draw count of `pelgrom` (the customer's flag) and the run-folder root elsewhere."""
    ap = cli.parser()
    a = ap.parse_args(["pelgrom", "--dev", "nfet_g5v0d10v5", "--runs", "40", "--seed", "3"])
    assert (a.runs, a.seed) == ("40", "3")
    assert ap.parse_args(["pelgrom", "--dev", "x"]).runs == str(pelgrom.RUNS)
    assert ap.parse_args(["spec", "--runs", "runs/x"]).runs == "runs/x"
    assert {"--runs", "--seed", "--out", "--dev"} <= cli.value_options(ap)
