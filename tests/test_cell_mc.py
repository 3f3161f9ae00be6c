"""The unit cell's matching: a 40-run local-mismatch Monte Carlo (CI's short form) against the hand
analysis of vamatch.sizing.matching, on the committed views of each kit."""
import numpy as np
import pandas as pd
import pytest
import yaml

from vamatch import flow
from vamatch.benches import cell_mc
from vamatch.sizing import matching

from faults import pelgrom as fpel

RUNS = 40


def view(kit):
    d = flow.ROOT / "views" / kit["name"]
    return yaml.safe_load((d / "cell_params.yaml").read_text()), d / "cmi_cell.sp"


@pytest.fixture(scope="module")
def mc(kit, tmp_path_factory):
    params, netlist = view(kit)
    return cell_mc.run(kit, params, netlist, tmp_path_factory.mktemp(f"mc-{kit['name']}"), runs=RUNS)


def predict(kit, fits):
    """The prediction for what the Monte Carlo draws: the view netlist's instance lines decide
    whether an m-unit device draws once (SKY130 without `mult`) or as m units."""
    params, netlist = view(kit)
    return matching.predict(kit, params, fits, netlist=netlist)


@pytest.fixture(scope="module")
def predicted(kit):
    return predict(kit, matching.kit_fits(kit))   # the model files' own constants


def test_mc_agrees_with_prediction(kit, mc, predicted):
    """Measured sigma of V(det) and of the gain within 25 % of the prediction, widened by what 40
    runs allow: the 95 % interval of a sample sigma from n runs is sigma (1 +- 1.96/sqrt(2n)), so the
    ratio may lie in 0.75 (1 - 1.96/sqrt(2n)) .. 1.25 (1 + 1.96/sqrt(2n)), 0.59 .. 1.52 at n = 40
    (matching.band; n counts the live runs where some starved at 1.2 nA)."""
    assert mc["runs"] == RUNS and all(f["n"] == RUNS for f in mc["figures"].values())
    lo, hi = matching.band(RUNS)
    assert lo == pytest.approx(0.586, abs=0.001) and hi == pytest.approx(1.524, abs=0.001)
    cmp = matching.compare(mc, predicted)
    assert cmp["agree"], cmp["currents"]
    # where the analysis puts no run below -I_det Rdet, the Monte Carlo starves none either
    for c, row in cmp["currents"].items():
        if row["starved_predicted"] < 1e-4:
            assert row["starved"] == 0, (c, row)


def test_fault_avt_x3(kit, mc):
    """The planted fault: the prediction with AVT x 3 disagrees with the same Monte Carlo (the check
    bites), on both figures at every current where no run starved (where some did, fewer live runs
    widen the band: at 1.2 nA on SKY130 27 of 40 live runs leave 0.55 .. 1.58, and x 3 reads 0.39 (V(det)) /
    0.35 (gain); this test's 40 runs)."""
    fits = matching.kit_fits(kit)
    bad = {t: dict(f, avt=3 * f["avt"]) for t, f in fits.items()}
    cmp = matching.compare(mc, predict(kit, bad))
    assert not cmp["agree"]
    for c, row in cmp["currents"].items():
        if row["starved"] == 0:
            assert not row["vdet_sigma_v"]["agree"] and not row["gain_sigma"]["agree"], (c, row)


def test_seed_fixes_the_draws(kit, mc, tmp_path):
    """Same seed: the first 5 runs of a fresh 5-run Monte Carlo are the 40-run one's, digit for
    digit (runs by count, draws by seed). Another seed: every run differs."""
    params, netlist = view(kit)
    full = pd.read_csv(mc["csv"])
    cols = ["run", "k", "vdet", "iout"]
    same = cell_mc.run(kit, params, netlist, tmp_path / "same", runs=5)
    a = pd.read_csv(same["csv"])[cols]
    assert a.equals(full[full.run < 5][cols].reset_index(drop=True))
    other = cell_mc.run(kit, params, netlist, tmp_path / "other", runs=5, seed=mc["seed"] + 1)
    b = pd.read_csv(other["csv"])
    mm = b.run >= 0
    assert (b[mm].vdet.values != a[a.run >= 0].vdet.values).all()
    # the mismatch-free reference does not depend on the seed
    assert b[~mm].vdet.tolist() == a[a.run < 0].vdet.tolist()


def test_reference_is_nominal(kit, mc, tmp_path):
    """The reference op (the mismatch sections with their switches off) equals the same op on the
    kit's nominal sections."""
    params, netlist = view(kit)
    nom = cell_mc.nominal(kit, params, netlist, tmp_path)
    for c, f in mc["figures"].items():
        assert f["vdet_nominal_v"] == pytest.approx(nom[c][0], rel=1e-5, abs=1e-9), c
        assert f["gain_nominal"] == pytest.approx(nom[c][1], rel=1e-5), c
        # and it is not a Monte Carlo draw: mismatch moves V(det) by sigmas of mV
        assert abs(f["vdet_nominal_v"]) < 0.2 * f["vdet_sigma_v"], c


def test_recompute_from_the_raw_lines(kit, mc):
    """Independent read: ngspice's own MC lines (cell_mc.txt) parsed by pandas, not by the bench,
    give the same sigma of V(det) and of the gain."""
    raw = pd.read_csv(mc["csv"].replace(cell_mc.CSV, cell_mc.DATA), sep=r"\s+", header=None,
                      names=["tag", "what", "k", "vdet", "iout"])
    runs = raw[raw.what == "run"]
    assert len(runs) == RUNS * len(mc["currents"])
    for k, i in enumerate(mc["currents"]):
        g = runs[runs.k == k]
        f = mc["figures"][cell_mc.label(i)]
        assert np.std(g.vdet, ddof=1) == pytest.approx(f["vdet_sigma_raw_v"], rel=1e-9)
        i1 = i + g.vdet / cell_mc.RDET
        live = i1 >= cell_mc.STARVED * i
        assert (~live).sum() == f["starved"]
        assert np.std(g.iout[live] / i1[live], ddof=1) == pytest.approx(f["gain_sigma"], rel=1e-9)
        if f["starved"] == 0:
            assert np.std(g.vdet, ddof=1) == pytest.approx(f["vdet_sigma_v"], rel=1e-9)


def test_censored_sigma_on_real_draws(kit, mc):
    """The starved-run estimate on real draws: the 55 nA sample (no run starved) censored at its
    30 % quantile gives back its sigma within 15 %, where the live runs alone say ~0.8 of it (0.81 SKY130,
    0.79 IHP in this test's 40 runs)."""
    df = pd.read_csv(mc["csv"])
    k = mc["currents"].index(max(mc["currents"]))
    v = df[(df.k == k) & (df.run >= 0)].vdet.values
    c = np.quantile(v, 0.3)
    mu, s = cell_mc.censored(v, c)
    assert s == pytest.approx(np.std(v, ddof=1), rel=0.15)
    assert np.std(v[v >= c], ddof=1) < 0.85 * np.std(v, ddof=1)


def test_flow_records_the_agreement_rows(kit, tmp_path):
    """`vamatch bench cell --mc 200` (flow.mc_cell): the agreement figure with the committed Pelgrom
    fits, 200 runs (the brief's 25 %, no widening), the stretch 3 sigma of V(det), and the planted
    fault cell_fault_avt_x3 (a damaged copy of the Pelgrom views, tests/faults/pelgrom.py), each recorded with
    what its check returned."""
    from vamatch import spec
    res = flow.mc_cell(kit, n=flow.MC_RUNS)
    assert res["mc"]["runs"] == 200
    assert spec.check("cell_mc_agreement", res["agreement_pct"], kit["name"]), res["agreement"]
    # the figure is the worst of six signed errors, recomputed here from the two dicts
    errs = [(res["mc"]["figures"][c][k] / res["predicted"]["currents"][c][k] - 1) * 100
            for c in res["mc"]["figures"] for k in ("vdet_sigma_v", "gain_sigma")]
    assert len(errs) == 6 and res["agreement_pct"] == pytest.approx(max(errs, key=abs))
    # the predictions the fits make are the committed fits' (not the kit file's model constants)
    fits = matching.pelgrom_fits(kit)
    assert res["predicted"]["fits"] == fits
    # the planted fault: the prediction from a copy of the Pelgrom views with the fitted AVT x 3
    # (tests/faults/pelgrom.py) against the same 200 runs fails the agreement row
    bad = fpel.avt_scaled(kit, tmp_path / "views")
    fits3 = matching.pelgrom_fits(kit, bad)
    assert all(fits3[t]["avt"] == pytest.approx(3 * fits[t]["avt"], rel=1e-5) for t in fits), (fits, fits3)
    pred3 = matching.predict(kit, flow.load_params(kit), fits3, netlist=res["netlist"])
    err3, detail3 = flow.cell_agreement(res["mc"], pred3)
    caught = spec.check("cell_mc_agreement", err3, kit["name"]) is False
    spec.record_fault(kit["name"], "cell_fault_avt_x3", caught,
                      {"check": "cell_mc_agreement", "agreement_pct_avt_x3": round(err3, 2), **detail3})
    assert caught, detail3
    m = spec.measured()
    assert m[(kit["name"], "cell_fault_avt_x3")]["value"] == 1
    assert m[(kit["name"], "cell_det_bias_3sigma")]["value"] == pytest.approx(res["det_3sigma_v"] * 1e3)
    # 3 sigma of V(det) against the CSV the run wrote (another read: pandas over every live run)
    df = pd.read_csv(res["mc"]["csv"])
    assert set(df.run.unique()) >= set(range(200))
    for k, (c, f) in enumerate(res["mc"]["figures"].items()):
        if f["starved"] == 0:           # no censoring there: the plain sample sigma of the CSV's draws
            v = df[(df.k == k) & (df.run >= 0)].vdet
            assert len(v) == 200 and 3 * v.std(ddof=1) == pytest.approx(f["vdet_3sigma_v"], rel=1e-6), c
    assert any(f["starved"] == 0 for f in res["mc"]["figures"].values())
