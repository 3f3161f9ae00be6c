"""The Pelgrom fit (`vamatch pelgrom`): AVT and Abeta from a fixed-seed local-mismatch Monte Carlo.

The committed fits (tests/cases, 200 draws a geometry) are held against the kits' own model files
(pair AVT = sqrt(2) x the per-device delvto constant, within 15 %) and recomputed here from their
CSV; short runs of the command, a planted pair mismatch and a repeated seed use real ngspice."""
import copy
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
import yaml

from vamatch import VamatchError, cli
from vamatch.models import pelgrom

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
    from vamatch import kits
    f, name = MODEL_PARAM[dev]
    m = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", (kits.pdk_root() / f).read_text())
    assert m, f"{name} not in {f}"
    return float(m.group(1))


def case(kitname, dev):
    return CASES / f"pelgrom_{kitname}_{dev}.csv", CASES / f"pelgrom_{kitname}_{dev}.yaml"


def within(fit_mv, model_pair_mv, tol=pelgrom.TOL):
    return abs(fit_mv / model_pair_mv - 1) <= tol


@pytest.mark.parametrize("fix,kitname,dev", DEVICES, ids=IDS)
def test_short_run_of_the_command(fix, kitname, dev, request, tmp_path):
    """The customer's command line with --runs 40 (the CI form): one summary line, both files, a fit
    within 15 % of the model file already."""
    kit = request.getfixturevalue(fix)
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, "-m", "vamatch.cli", "pelgrom", "--kit", kitname, "--dev", dev,
                        "--out", str(out), "--runs", "40"], capture_output=True, text=True,
                       env=dict(os.environ, VAMATCH_RUNS=str(tmp_path / "runs")))
    assert p.returncode == 0, p.stderr
    lines = p.stdout.strip().splitlines()
    assert len(lines) == 1, p.stdout
    csv, yml = case(kitname, dev)
    doc = yaml.safe_load((out / yml.name).read_text())
    assert (out / csv.name).exists() and sorted(f.name for f in out.iterdir()) == sorted([csv.name, yml.name])
    a, b = doc["avt_mV_um"], doc["abeta_pct_um"]
    assert lines[0] == pelgrom.summary(doc)
    assert f"AVT {a['value']:.2f} mV*um [{a['ci95'][0]:.2f}, {a['ci95'][1]:.2f}]" in lines[0]
    assert f"Abeta {b['value']:.3f} %*um" in lines[0] and f"seed {pelgrom.SEED}, runs 40 x" in lines[0]
    geo = doc["geometries"]
    areas = [g["area_um2"] for g in geo]
    assert len(geo) >= 4 and min(areas) <= 1.0 and max(areas) >= 100.0 and all(g["n"] == 40 for g in geo)
    assert pelgrom.cell_size(kit, dev) in [(g["w"], g["l"]) for g in geo]
    assert all(g["gmid_weak"] > 2.5 * g["gmid_strong"] for g in geo), geo     # two inversion levels apart
    assert within(a["value"], math.sqrt(2) * 1e3 * model_avt(kit, dev)), (a, model_avt(kit, dev))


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


@pytest.mark.parametrize("fix,kitname,dev", [DEVICES[0], DEVICES[2]], ids=[IDS[0], IDS[2]])
def test_same_seed_same_draws(fix, kitname, dev, request, tmp_path):
    """20 draws of the committed geometries twice with the committed seed: identical to each other
    and to the committed CSV's first 20 draws (draws follow setseed in order, so a short run is a
    prefix of the long one; a stale committed fit shows here too). The draws differ between them."""
    kit = request.getfixturevalue(fix)
    csv, yml = case(kitname, dev)
    doc = yaml.safe_load(yml.read_text())
    geo = [(g["w"], g["l"]) for g in doc["geometries"]]
    runs = [pelgrom.run_mc(kit, dev, geo, 20, doc["seed"], tmp_path / f"r{k}") for k in (1, 2)]
    assert runs[0].equals(runs[1])
    n = 20 * len(geo)
    assert len(runs[0]) == n and runs[0].dvt.nunique() == n and runs[0].dvt.std() > 1e-3
    ref = pd.read_csv(csv)
    ref = ref[ref.run <= 20].reset_index(drop=True)
    for c in ("geom", "w", "l", "run", "vgs_w", "vgs_s"):
        assert np.allclose(runs[0][c], ref[c]), c
    for c in ("ia_w", "ib_w", "gma_w", "gmb_w", "ia_s", "ib_s", "gma_s", "gmb_s"):
        assert np.allclose(runs[0][c], ref[c], rtol=1e-6, atol=0), c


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
    with pytest.raises(VamatchError, match="run folder kept") as e:
        pelgrom.run_mc(ihp, "sg13_hv_nmos", (1.0, 1.0), 2, 1, tmp_path / "run", corner="zz")
    assert str(tmp_path / "run") in str(e.value) and (tmp_path / "run" / "pelgrom.log").exists()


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
