"""The readout channel at schematic level (issue 12), on each kit: its views, the corner benches at the
table's corners, the Monte Carlo's short form against the hand prediction, and the planted faults.

Every figure the benches report through ngspice `meas` is rebuilt here from the waveforms they wrote
(spicelib RawRead, numpy interpolation at the read time of cases.json) and from hand formulas: the
integrated charge I tint / C_TDI (a factor of 2 or a swapped sign fails), the 920 fF setting's C_TDI
doubling, the supply from the waveforms' currents. The 200-run agreement figure comes from the committed
Monte Carlo (tests/cases/channel_mc_<kit>.csv, written by `vamatch bench channel --mc 200`), which the
live 40-run short form must reproduce run for run."""
import json
import math
import re
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
import yaml
from spicelib import RawRead

from vamatch import VamatchError, cli, flow, spec
from vamatch.benches import channel as bc
from vamatch.benches.cell import label
from vamatch.sizing import channel_offset
from vamatch.sizing.cell import avt_pairs, cap_value

import corners as held
from faults import channel as fchan
from faults import pelgrom as fpel

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# the committed views are sized for the table's range: benched at its inputs, the gain error at 1.2, 12.3, 55 nA
INS = spec.bench()["inputs"]
GAIN = [1.2e-9, 12.3e-9, 55e-9]


@pytest.fixture(scope="module")
def chan(kit):
    return flow.load_params(kit, "channel")


@pytest.fixture(scope="module")
def bench(kit, chan):
    """CI's short form of the corner benches (flow.bench_channel): flow.bench_live's cases at every corner, each
    reading equal to the committed long form's (tests/cases/channel_bench_<kit>.csv, `vamatch bench channel --mc 200
    --report`: every case at every corner), whose readings give the other cases; the rows recorded."""
    figs, run = flow.bench_channel(kit, chan, CASES / f"channel_bench_{kit['name']}.csv")
    flow.record_bench(kit, figs, "", None, "channel", chan)
    return figs, run


GAIN_LIVE = 1     # gain runs run here, of the committed long form's 40 (a changed gain case shows in the first)


@pytest.fixture(scope="module")
def mc(kit, chan):
    """The brief's short form, 40 runs at tt, as a part of the committed long form (tests/cases/channel_mc_<kit>.csv,
    `vamatch bench channel --mc 200`): the first MC_LIVE runs' offsets run here and must reproduce its first runs
    to 1 nV, and its first 40 give the offset row (flow.mc_offset_reference); the gain cases (the stretch rows'
    gain error, nonlinearity and starved inputs, four transients a run) run on the first GAIN_LIVE of the same
    draws and must reproduce its gain columns, and its 40 gain runs give the stretch rows (flow.mc_gain_reference)."""
    m = flow.mc_channel(kit, n=flow.MC_LIVE, short=flow.MC_LIVE, params=chan, gain_runs=GAIN_LIVE, record=False)
    src = CASES / f"channel_mc_{kit['name']}.csv"
    assert flow.mc_offset_reference(kit, src, m, chan) == flow.MC_LIVE
    assert flow.mc_gain_reference(kit, src, m, chan) == GAIN_LIVE
    return m


def ctdi(kit, chan):
    return chan["ctdi"]["m"] * cap_value(kit["cap"], chan["ctdi"]["w"], chan["ctdi"]["l"])


def test_views_are_the_sizing(kit, chan, tmp_path):
    """`vamatch size channel` with the brief's inputs gives the committed views, the cell and the stage
    inside them equal to their own committed views (the offset sensitivities, one transient a switch,
    are taken from the view here; test_offset_sensitivities re-measures the largest)."""
    p = flow.size(kit, "channel", out=tmp_path, iin=(1.2e-9, 55e-9), tint=10e-6, cint=[460e-15, 920e-15],
                  offset=10e-3, probed=chan["predicted"]["offset"])
    assert p == chan
    vd = flow.view_dir(kit)
    assert chan["cell"] == yaml.safe_load((vd / "cell_params.yaml").read_text())
    assert chan["tdi"] == yaml.safe_load((vd / "tdi_params.yaml").read_text())
    for f in tmp_path.iterdir():
        if f.suffix in (".sp", ".sch", ".sym"):
            assert f.read_text() == (vd / f.name).read_text(), f.name
    assert p["inputs"]["offset"] == 10e-3 and p["inputs"]["cint"] == [460e-15, 920e-15]


def test_size_refuses_bad_inputs(kit, tmp_path):
    with pytest.raises(VamatchError):
        flow.size(kit, "channel", out=tmp_path, cint=[920e-15, 460e-15])
    with pytest.raises(VamatchError):
        flow.size(kit, "channel", out=tmp_path, offset=-1e-3)


def test_netlist_is_built_of_the_blocks(kit, chan):
    """One cmi_cell and one tdi_amp definition (the blocks' own), eight cells and three amplifiers used."""
    net = flow.blocks.get("channel").netlist(kit, chan)
    assert net.count(".subckt cmi_cell ") == 1 and net.count(".subckt tdi_amp ") == 1
    stage = net[net.index(".subckt tdi_az "):net.index(".ends tdi_az")]
    assert stage.count(" cmi_cell\n") == 4 and stage.count(" tdi_amp\n") == 1
    top = net[net.index(".subckt channel "):]
    assert top.count(" tdi_az\n") == 2 and " chan_sub\n" in top and " chan_bias\n" in top
    # no ideal element inside the channel: only the kits' devices and subckt calls
    body = [l for l in net.splitlines() if l and l[0] not in "*.+"]
    assert all(l[0] in "X" for l in body), [l for l in body if l[0] != "X"][:3]
    # the damaged copies (tests/faults/channel.py) differ from it only where planted
    f1 = fchan.replica_without_dummies(net)
    rep = f1[f1.index(".subckt tdi_az_rep "):f1.index(".ends tdi_az_rep")]
    devs = lambda t: {l.split()[0][1:] for l in t.splitlines() if l[:1] == "X"}
    assert devs(stage) - devs(rep) == set(fchan.REPLICA_DUMMIES)
    assert re.search(r"^XR .* tdi_az_rep$", f1, re.M) and re.search(r"^XS .* tdi_az$", f1, re.M)
    f2 = fchan.half_width_cell1(net)
    assert f2.count(".subckt cmi_cell_fault ") == 1 and len(re.findall(r"^X\S* .* cmi_cell_fault$", f2, re.M)) == 1
    assert net == flow.blocks.get("channel").netlist(kit, chan)          # the copies left it alone


def read(run_dir, corner):
    """{case key: {name: wave}} and the timing of a corner's two decks, from their raws and cases.json."""
    waves, timing = {}, None
    for sub in ("open", "lit"):
        d = Path(run_dir) / f"chan_schematic_{corner}" / sub
        info = json.loads((d / "cases.json").read_text())
        timing = info["sub"]
        for k, c in enumerate(info["cases"]):
            r = RawRead(str(d / info["raw"].format(k=k)))
            waves[c["key"]] = {n: np.asarray(r.get_trace(n).get_wave(), float)
                               for n in ("time", "v(out)", "i(vdd)", "i(vdda)", "i(vdds)", "i(vddb)")}
            waves[c["key"]]["t0"] = info["timing"]["ws0"]
    return waves, timing


def test_rows_and_recompute(kit, chan, bench):
    """The rows, then each figure again from the raws (another read) and by hand (another method): the
    charge I tint on C_TDI within 6 % (the cell's own gain error, up to 2.2 % at 1.2 nA
    (reports/ihp-sg13g2/unit_cell.md, ff), and the detector bias's change of dark current between the lit and the
    zero case), the supply within 15 % of the sizing's."""
    figs, run = bench
    vals = flow.blocks.get("channel").bench_values(figs, "", chan)
    for row in ("channel_offset_sch", "tdi_gain_error_sch", "nonlinearity_sch", "supply_current_sch"):
        assert spec.check(row, vals[row][0], kit["name"]), (row, vals[row])
    ct, tint = ctdi(kit, chan), chan["inputs"]["tint"]
    full = {x["key"] for x in bc.cases(chan)}
    for c, f in figs.items():
        w, sub = read(run, c)
        tr = sub["tread"]
        # each corner ran flow.bench_live's cases, the rest of its readings are the long form's
        assert set(w) == set(flow.bench_live(chan)), (c, sorted(w))
        assert set(f["v_out_v"]) == full and "reproduced" in f["from"]
        v = {k: float(np.interp(tr, x["time"], x["v(out)"])) for k, x in w.items()}
        for k in v:                        # the meas reading, another read of the same waveform
            assert v[k] == pytest.approx(f["v_out_v"][k], abs=20e-6), (c, k)
        # by hand from the raws where the case ran here, from the long form's readings where it did not
        v = {**f["v_out_v"], **v}
        assert v["zero_open"] - chan["inputs"]["vro"] == pytest.approx(f["offset_v"], abs=20e-6)
        for i in GAIN:
            d1, d4 = v[f"one_{label(i)}"] - v["zero"], v[f"four_{label(i)}"] - v["zero"]
            assert d4 / (4 * d1) - 1 == pytest.approx(f["gain_error"][label(i)], abs=2e-4)
            # the charge I tint on C_TDI at the output (eq. 3.4's signal term), within 3 % plus the zero-light
            # reference's own loop current: with no light the loop carries V(det)/Rdet (up to the detector-bias
            # row's 100 uV / 1 MOhm = 0.1 nA: 87 uV at IHP ff, reports/ihp-sg13g2/unit_cell.md), which the lit
            # case does not, so dV(one) falls short by up to that current (-6.4 % at 1.2 nA there: this test's
            # bench, IHP ff)
            lim = next(r["limit"] for r in spec.rows() if r["id"] == "cell_det_bias" and r["kit"] == kit["name"])
            assert d1 == pytest.approx(i * tint / ct, rel=0.03 + lim * 1e-6 / bc.RDET / i), (c, i)
        ins = INS
        y = np.array([v[f"four_{label(i)}"] - v["zero"] for i in ins])
        fit = np.polyfit(ins, y, 1)
        assert np.max(np.abs(y - np.polyval(fit, ins))) == pytest.approx(f["nonlinearity_v"], abs=50e-6)
        y9 = np.array([v[f"four_{label(i)}_920"] - v["zero_920"] for i in ins])
        # 920 fF: a second C_TDI (CT2) of the same units, so the output holds half a volt per volt: by hand
        # C_TDI / (C_TDI + CT2), units of one capacitor
        assert chan["ct2"] == chan["ctdi"]
        assert np.polyfit(ins, y9, 1)[0] / fit[0] == pytest.approx(0.5, rel=0.03)
        assert chan["predicted"]["gain_ratio_920"] == 0.5
        assert f["gain_ratio_920"] == pytest.approx(np.polyfit(ins, y9, 1)[0] / fit[0], rel=1e-3)
        # supply: the waveforms' currents averaged over the frame, against the hand sum of the blocks
        x = w["zero"]
        m = (x["time"] >= x["t0"]) & (x["time"] <= tr)
        tot = sum(-np.trapezoid(x[n][m], x["time"][m]) / (x["time"][m][-1] - x["time"][m][0])
                  for n in ("i(vdd)", "i(vdda)", "i(vdds)", "i(vddb)"))
        assert tot == pytest.approx(f["supply_total_a"], rel=0.02)
        assert f["supply_total_a"] == pytest.approx(chan["predicted"]["supply_a"]["total"], rel=0.15)
        # output swing: the largest sum stays below vdd less the PMOS source's headroom
        assert f["vtdi_max_v"] < kit["vdd"] - 0.3 and f["vmax_v"] < kit["vdd"] - 0.3
        # the island's and the subtraction's virtual ground never forward-bias a junction
        assert f["visl_min_v"] > -0.3 and f["vsg_min_v"] > -0.4


def test_bench_reference_refuses_another_channel(kit, chan, bench, tmp_path):
    """The long form's readings are taken only where this run reproduces them: one reading of a case run here
    moved by 1e-6 (ff's four at the largest gain input, ss's zero reference, tt's offset), a case missing at
    one corner, or a corner missing, each refused; the committed one passes and gives every corner's figures from
    its readings (benches/channel.from_readings: the same figures the full run computes)."""
    import copy
    src = CASES / f"channel_bench_{kit['name']}.csv"
    ref = pd.read_csv(src)
    top = flow.bench_live(chan)[-1]
    bad = {}
    for c, k in (("ff", top), ("ss", "zero"), ("tt", "zero_open")):
        b = ref.copy()
        j = b.index[(b.corner == c) & (b.case == k) & (b.reading == "v")][0]
        b.loc[j, "value"] *= 1 + 1e-6
        bad[f"moved_{c}"] = b
    # just past the limit (1e-9 relative) fails, just inside passes
    near = {}
    for name, f in (("past", 1 + 2e-9), ("inside", 1 + 5e-10)):
        b = ref.copy()
        j = b.index[(b.corner == "ff") & (b.case == top) & (b.reading == "v")][0]
        b.loc[j, "value"] *= f
        near[name] = b
    bad["just_past"] = near["past"]
    bad["no_case"] = ref[~((ref.corner == "ss") & (ref.case == "four_25n_920"))]
    bad["no_corner"] = ref[ref.corner != "ff"]
    for name, df in bad.items():
        p = tmp_path / f"{name}.csv"
        df.to_csv(p, index=False, float_format="%.17g")
        live = copy.deepcopy(bench[0])
        for c, f in live.items():               # as the run left them: flow.bench_live's cases
            f["readings"] = {k: f["readings"][k] for k in f["live_cases"]}
        with pytest.raises(VamatchError, match="does not hold this channel"):
            flow.bench_reference(kit, p, live, chan)
    p = tmp_path / "inside.csv"
    near["inside"].to_csv(p, index=False, float_format="%.17g")
    live = copy.deepcopy(bench[0])
    for c, f in live.items():
        f["readings"] = {k: f["readings"][k] for k in f["live_cases"]}
    assert flow.bench_reference(kit, p, live, chan) > 0
    figs = bench[0]
    for c in figs:
        assert sorted(figs[c]["live_cases"]) == sorted(flow.bench_live(chan)) and "reproduced" in figs[c]["from"]
        again = bc.from_readings(figs[c]["readings"], bc.cases(chan), chan)
        for k in ("gain_error", "nonlinearity_v", "gain_ratio_920", "supply_total_a", "offset_v"):
            assert again[k] == figs[c][k], (c, k)


def test_corner_benches_prove_their_corners(kit, bench, mc, tmp_path):
    """The benches behind the rows "worst of tt/ff/ss" ran at ff and ss: the readings recorded per corner move
    ff > tt > ss, every deck (the start-up points', the open and lit inputs') reads as a table corner and each
    corner is read, and a copy of each that loads another corner's models is refused (tests/corners.py). The
    Monte Carlo's decks (the tt mismatch twin) read as tt."""
    figs, run = bench
    cs = flow.corners(kit)
    assert cs == spec.bench()["corners"][kit["name"]] and set(figs) == set(cs)
    held.recorded(kit, figs, cs, "channel")
    held.decks(kit, run, cs, tmp_path)
    held.decks(kit, mc["run"], ["tt"], tmp_path)


def test_offset_prediction(kit, chan):
    """The prediction from its parts: sigma_VT of each switch from the fitted AVT and its W L m, the
    sensitivities of the view, the sum over the switches with their counts; AVT x 3 (the fault's lever)
    triples the threshold terms and leaves the kit's width and length terms."""
    pr = chan["predicted"]["offset"]
    sens = pr["sensitivity"]
    assert set(sens) == {d for d, _, _ in channel_offset.PROBES}
    count = {d: c * (1 if w == "sub" else 2) for d, w, c in channel_offset.PROBES}
    avt, geo = pr["avt_v_um"], pr["geometry_sigma_m"]
    dw = {t: g[0] for t, g in geo.items()}
    dl = {t: g[1] for t, g in geo.items()}
    # the sum by hand, term by term
    total = 0.0
    for d, s in sens.items():
        svt = avt[s["type"]] / math.sqrt(2 * s["w"] * s["l"] * s["m"])
        total += count[d] * ((s["vt"] * svt) ** 2 + (s["dw"] * dw[s["type"]]) ** 2 + (s["dl"] * dl[s["type"]]) ** 2)
    assert math.sqrt(total) == pytest.approx(pr["sigma_v"], rel=1e-3)
    # the target's quantity counts the measured systematic part (the replica does not cancel it)
    assert pr["mean_3sigma_v"] == pytest.approx(abs(pr["mean_v"]) + 3 * math.sqrt(total), rel=1e-3)
    assert abs(pr["mean_v"]) > 0
    p3 = channel_offset.predict(kit, chan, avt={t: 3 * a for t, a in avt.items()}, probed=pr)
    assert 1.0 < p3["sigma_v"] / pr["sigma_v"] <= 3.0 * (1 + 1e-4)          # sigma kept to 5 digits
    assert p3["mean_v"] == pr["mean_v"]                                       # AVT moves no systematic part
    if not any(g[0] or g[1] for g in geo.values()):         # threshold terms alone: exactly 3
        assert p3["sigma_v"] / pr["sigma_v"] == pytest.approx(3, rel=1e-4)
    assert sum(pr["share"].values()) == pytest.approx(1, abs=2e-3)


def test_offset_sensitivities(kit, chan, tmp_path):
    """The two largest sensitivities re-measured here (another run of the probes) against the view's, and the
    view's systematic offset re-measured (the probes' nominal run; test_offset_mean_is_the_benchs holds it to
    the corner bench's tt offset, which test_rows_and_recompute reads again from that bench's raw waveform)."""
    pr = chan["predicted"]["offset"]
    top = list(pr["share"])[:2]
    got = channel_offset.probe(kit, chan, tmp_path, workers=2, only=top)
    for d in top:
        assert got["sensitivity"][d]["vt"] == pytest.approx(pr["sensitivity"][d]["vt"], rel=0.05, abs=2e-5), d
    assert got["mean_v"] == pytest.approx(pr["mean_v"], abs=5e-6)


def test_offset_mean_is_the_benchs(kit, chan, bench):
    """The sizing's systematic offset (the probes' nominal run) is the corner bench's offset at tt
    (channel_offset_sch's tt reading, itself rebuilt from the raws in test_rows_and_recompute):
    the prediction the offset target is held to counts what the bench measures."""
    figs, _ = bench
    assert chan["predicted"]["offset"]["mean_v"] == pytest.approx(figs["tt"]["offset_v"], abs=10e-6)


def test_monte_carlo_short_form(kit, chan, mc):
    """40 runs at tt: the offset row, the band 40 runs allow around the prediction, the stretch rows,
    fault_avt_x3; sigma recomputed from the CSV; the committed 200-run figure reproduced and recorded.
    The first MC_LIVE runs are this run's (each offset equal to the long form's, to 1 nV), the 40 the long
    form's."""
    res = mc["mc"]
    df = pd.read_csv(res["csv"])
    assert len(df) == flow.MC_LIVE and list(df.seed) == [bc.SEED + j for j in range(flow.MC_LIVE)]
    ref40 = pd.read_csv(CASES / f"channel_mc_{kit['name']}.csv").iloc[:flow.MC_SHORT]
    assert np.abs(ref40.offset_v.to_numpy()[:flow.MC_LIVE] - df.offset_v.to_numpy()).max() <= 1e-9
    assert res["offset_short"]["n"] == flow.MC_SHORT and "reproduced" in res["offset_from"]
    assert spec.measured()[(kit["name"], "offset_3sigma_sch")]["detail"]["runs"] == flow.MC_SHORT
    x = ref40.offset_v.to_numpy()
    s = math.sqrt(((x - x.mean()) ** 2).sum() / (len(x) - 1))
    assert s == pytest.approx(res["offset_short"]["sigma_v"], rel=1e-9)
    assert abs(x.mean()) + 3 * s == pytest.approx(res["offset_short"]["mean_3sigma_v"], rel=1e-9)
    assert spec.check("offset_3sigma_sch", (abs(x.mean()) + 3 * s) * 1e3, kit["name"])
    lo, hi = mc["band_short"]
    pr = mc["predicted"]
    assert lo <= s / pr["sigma_v"] <= hi, (s, pr["sigma_v"], lo, hi)
    # the row's quantity against the prediction the offset target is held to: the mean within 4 standard errors
    # of the predicted systematic part, |mean| + 3 sigma inside what the sigma's band and that allow (leaving
    # the mean out, as the sizing once did, predicts 0.19 of SKY130's 0.70 mV)
    se = 4 * pr["sigma_v"] / math.sqrt(len(x))
    assert abs(x.mean() - pr["mean_v"]) <= se, (x.mean(), pr["mean_v"])
    assert abs(pr["mean_v"]) - se + 3 * pr["sigma_v"] * lo <= abs(x.mean()) + 3 * s <= \
        abs(pr["mean_v"]) + se + 3 * pr["sigma_v"] * hi
    # the draws differ (the seed moves): one draw repeated would give one value (readings come in 0.1 uV
    # steps, 7 digits of 0.6 V, so two runs of 40 may share one)
    assert len(set(np.round(x, 9))) >= 0.9 * len(x)
    g = res["gain_error"]
    assert set(g) == {label(i) for i in GAIN} and res["starved"]["of"] == 4 * flow.MC_SHORT
    assert all(x["n"] + x["starved_runs"] == flow.MC_SHORT for x in g.values())
    # the gain runs: GAIN_LIVE live (reproduced in the long form, mc_gain_reference), the statistics over the
    # long form's first 40; again from that CSV here (the runs whose cell 1 is live), its sigma against the one
    # the cells' gain and detector-bias sigma predict at 55 nA, where the bias is well inside I Rdet
    live = df[df[f"step1_{label(GAIN[0])}"].notna()]
    assert list(live.run) == list(range(GAIN_LIVE)) and "reproduced" in res["gain_from"]
    df = pd.read_csv(CASES / f"channel_mc_{kit['name']}.csv").iloc[:flow.MC_SHORT]
    assert df[f"step1_{label(GAIN[0])}"].notna().all()
    for k, x in g.items():
        step = df[f"step1_{k}"]
        col = df[f"gain_error_{k}"][step > 0.1 * step.median()].to_numpy()
        assert len(col) == x["n"]
        assert abs(col.mean()) + 3 * col.std(ddof=1) == pytest.approx(x["mean_3sigma"], rel=1e-9)
    assert g["55n"]["sigma"] == pytest.approx(mc["gain_error_predicted_sigma"]["55n"], rel=0.5)
    # starved inputs at 1.2 nA: V(det) below -0.9 I Rdet, counted from the CSV, near the normal law's count
    vd = df[[f"vdet{k}_v" for k in range(1, 5)]].to_numpy()
    assert res["starved"]["cells"] == int((vd < -0.9 * 1.2e-9 * bc.RDET).sum())
    assert res["starved"]["cells"] == pytest.approx(mc["starved_predicted"], abs=4 * math.sqrt(mc["starved_predicted"]) + 3)
    # the committed 200 runs: reproduced here run for run, then the agreement row
    err, detail = flow.mc_agreement(kit, CASES / f"channel_mc_{kit['name']}.csv", mc)
    assert detail["runs"] >= flow.MC_CHANNEL and detail["verified_runs"] == flow.MC_LIVE
    assert spec.check("mc_offset_agreement", err, kit["name"]), detail
    ref = pd.read_csv(CASES / f"channel_mc_{kit['name']}.csv")
    assert err == pytest.approx((ref.offset_v.std(ddof=1) / mc["predicted"]["sigma_v"] - 1) * 100, rel=1e-9)


def test_fault_avt_x3(kit, chan, mc, tmp_path):
    """Planted: the prediction made from a copy of the Pelgrom views with the fitted AVT x 3
    (tests/faults/pelgrom.py) against this Monte Carlo: the agreement row (mc_offset_agreement) fails."""
    bad = fpel.avt_scaled(kit, tmp_path / "views")
    avt, avt3 = avt_pairs(kit), avt_pairs(kit, bad)
    assert all(avt3[t] == pytest.approx(3 * avt[t], rel=1e-5) for t in avt), (avt, avt3)
    pred3 = channel_offset.predict(kit, chan, avt=avt3, probed=chan["predicted"]["offset"])
    s = mc["mc"]["offset_short"]["sigma_v"]
    err3 = (s / pred3["sigma_v"] - 1) * 100
    caught = spec.check("mc_offset_agreement", err3, kit["name"]) is False
    spec.record_fault(kit["name"], "fault_avt_x3", caught,
                      {"check": "mc_offset_agreement", "agreement_pct_avt_x3": round(err3, 2),
                       "runs": mc["mc"]["offset_short"]["n"],
                       "predicted_sigma_uV_avt_x3": pred3["sigma_v"] * 1e6})
    assert caught and err3 < -25, err3


def test_mc_agreement_refuses_another_channel(kit, mc, tmp_path):
    ref = pd.read_csv(CASES / f"channel_mc_{kit['name']}.csv")
    ref.loc[3, "offset_v"] += 1e-6
    p = tmp_path / "other.csv"
    ref.to_csv(p, index=False)
    with pytest.raises(VamatchError):
        flow.mc_agreement(kit, p, mc, record=False)


def test_offset_reference_refuses_another_channel(kit, chan, mc, tmp_path):
    """The long form's offsets are taken only where the live runs reproduce them: one live run's offset moved by
    2 nV (first and last live run), a long form of fewer than 40 runs, or one with a run missing, each refused;
    the committed one passes and gives the short form's figures from its first 40 (not the live MC_LIVE)."""
    import copy
    src = CASES / f"channel_mc_{kit['name']}.csv"
    ref = pd.read_csv(src)
    bad = {}
    for j in (0, flow.MC_LIVE - 1):
        b = ref.copy()
        b.loc[j, "offset_v"] += 2e-9
        bad[f"moved_{j}"] = b
    bad["short"] = ref.iloc[:flow.MC_SHORT - 1]
    bad["gap"] = ref.drop(index=flow.MC_LIVE // 2)
    nan = ref.copy()
    nan.loc[flow.MC_SHORT - 1, "offset_v"] = np.nan
    bad["nan"] = nan
    for name, df in bad.items():
        p = tmp_path / f"{name}.csv"
        df.to_csv(p, index=False, float_format="%.17g")
        with pytest.raises(VamatchError, match="does not hold"):
            flow.mc_offset_reference(kit, p, copy.deepcopy(mc), chan, record=False)
    m = copy.deepcopy(mc)
    m["mc"]["offset_short"] = {"n": 0}
    assert flow.mc_offset_reference(kit, src, m, chan, record=False) == flow.MC_LIVE
    x = ref.offset_v.to_numpy()[:flow.MC_SHORT]
    o = m["mc"]["offset_short"]
    assert o["n"] == flow.MC_SHORT and o["sigma_v"] == pytest.approx(x.std(ddof=1), rel=1e-12)
    assert o["mean_3sigma_v"] == pytest.approx(abs(x.mean()) + 3 * x.std(ddof=1), rel=1e-12)
    assert m["agreement_short_pct"] == pytest.approx((x.std(ddof=1) / m["predicted"]["sigma_v"] - 1) * 100, rel=1e-9)
    assert flow.MC_LIVE < flow.MC_SHORT


def test_gain_reference_refuses_another_channel(kit, chan, mc, tmp_path):
    """The long form's gain runs are taken only where the live ones reproduce them: one gain column of one live
    run moved (a voltage by 2 nV, a ratio by 1e-5), the gain runs cut to fewer than 40, or none, each refused;
    the committed one passes and gives the stretch rows from its 40 runs (not the live 5)."""
    import copy
    src = CASES / f"channel_mc_{kit['name']}.csv"
    ref = pd.read_csv(src)
    g = label(GAIN[1])
    for col, bump in ((f"step1_{g}", 2e-9), (f"gain_error_{g}", None), ("nonlinearity_v", 2e-9), ("vdet2_v", 2e-9)):
        bad = ref.copy()
        j = GAIN_LIVE - 1
        bad.loc[j, col] = bad.loc[j, col] * (1 + 1e-5) if bump is None else bad.loc[j, col] + bump
        p = tmp_path / f"moved_{col}.csv"
        bad.to_csv(p, index=False, float_format="%.10g")
        with pytest.raises(VamatchError):
            flow.mc_gain_reference(kit, p, copy.deepcopy(mc), chan, record=False)
    short = ref.copy()
    short.loc[30:, [c for c in ref.columns if c.startswith(flow.GAIN_COLUMNS)]] = np.nan
    for name, df in (("short.csv", short), ("none.csv", ref.drop(columns=[c for c in ref.columns
                                                                          if c.startswith(flow.GAIN_COLUMNS)]))):
        df.to_csv(tmp_path / name, index=False, float_format="%.10g")
        with pytest.raises(VamatchError):
            flow.mc_gain_reference(kit, tmp_path / name, copy.deepcopy(mc), chan, record=False)
    m = copy.deepcopy(mc)
    assert flow.mc_gain_reference(kit, src, m, chan, record=False) == GAIN_LIVE
    assert m["mc"]["gain_runs"] == flow.MC_SHORT and m["mc"]["starved"]["of"] == 4 * flow.MC_SHORT
    # a live run of only GAIN_LIVE gain runs records no stretch row by itself
    assert GAIN_LIVE < flow.MC_SHORT


def test_planted_faults(kit, chan, mc, tmp_path):
    """The replica's dummies removed -> the offset row fails (their charge, -14.7 mV (SKY130) / -12.9 mV (IHP)
    for the ten at tt, no longer taken back: the output moves by more than 10 mV); one cell's mirror output at
    half width -> the TDI gain-error row fails (by hand (3 + 1/2) / (4 x 1/2) - 1 = +75 % for a copy that halves
    with W; the half-width unit's narrower channel lowers its threshold: its copy is 0.881 / 0.835 / 0.733 at
    1.2 / 12.3 / 55 nA on SKY130 (0.559 / 0.545 / 0.534 on IHP), gain error +10.1 / +14.8 / +27.3 % (IHP +59.3 /
    +62.8 / +65.6 %) (pytest tests/test_channel.py -k planted_faults, tt, when it benched all three; it benches
    the largest gain current, 55 nA, alone now: one current past the limit fails the row); checked here against
    the faulty cell's own operating points)."""
    res = channel_faults(kit, chan, mc["mc"]["offset_short"]["sigma_v"], tmp_path)
    caught, d = res["fault_replica_dummy_removed"]
    assert caught and d["offset_mean_3sigma_mV"] > 10
    caught, d = res["fault_half_width_mirror"]
    assert caught and 25 < d["gain_error_pct"] < 110, d
    # by hand from the faulty cell alone: its DC copy ratio r at each current (operating points, another
    # bench), four against one = (3 + r) / (4 r) - 1
    import copy
    from vamatch import templates
    from vamatch.benches import cell_mc
    cell = copy.deepcopy(chan["cell"])
    cell["devices"]["MP3"]["w"] = float(f"{cell['devices']['MP3']['w'] * 0.5:.4g}")
    net = tmp_path / "half.sp"
    net.write_text(templates.cell_netlist(kit, cell))
    copy_ratio = cell_mc.nominal(kit, cell, net, tmp_path)
    for c, ge in d["per_current_pct"].items():
        r = copy_ratio[c][1]
        assert ge == pytest.approx(((3 + r) / (4 * r) - 1) * 100, rel=0.1, abs=1.0), (c, ge, r)
    # README and this docstring quote the faulty cell's copy r: they must be this run's, to their 3 decimals
    quote = " / ".join(f"{copy_ratio[label(i)][1]:.3f}" for i in spec.view_inputs(chan)[1])
    for where, text in (("README.md", (ROOT / "README.md").read_text()), ("docstring", test_planted_faults.__doc__)):
        assert quote in " ".join(text.split()), f"{where} does not quote this run's copy ratios {quote}"
    for row, (caught, detail) in res.items():
        spec.record_fault(kit["name"], row, caught, detail)
    m = spec.measured()
    for row in res:
        assert m[(kit["name"], row)]["value"] == 1


def channel_faults(kit, chan, sigma, run_dir):
    """The channel's planted faults at schematic level, at tt (tests/faults/channel.py damages copies of its
    netlist): fault_replica_dummy_removed, caught when the offset row fails: |offset| + 3 sigma (sigma: the
    Monte Carlo's) > 10 mV; fault_half_width_mirror, caught when the TDI gain-error row fails.
    Returns {row: (caught, detail)}."""
    net = flow.blocks.get("channel").netlist(kit, chan)
    out = {}
    f1 = bc.run(kit, chan, fchan.replica_without_dummies(net), ["tt"], run_dir / "replica_dummy",
                case_list=bc.cases(chan, keys=["zero_open"]))["tt"]
    v1 = (abs(f1["offset_v"]) + 3 * sigma) * 1e3
    out["fault_replica_dummy_removed"] = (spec.check("offset_3sigma", v1, kit["name"]) is False,
                                          {"check": "offset_3sigma", "offset_mean_3sigma_mV": round(v1, 3),
                                           "offset_mV": round(f1["offset_v"] * 1e3, 3), "sigma_mV": round(sigma * 1e3, 4),
                                           "removed": list(fchan.REPLICA_DUMMIES)})
    # at the largest gain current only (the fault's largest error there; one current past the limit fails the
    # row, and three currents took twice the transients)
    keys = ["zero"] + [f"{w}_{label(spec.view_inputs(chan)[1][-1])}" for w in ("one", "four")]
    f2 = bc.run(kit, chan, fchan.half_width_cell1(net), ["tt"], run_dir / "half_mirror",
                case_list=bc.cases(chan, keys=keys))["tt"]
    ge = max(f2["gain_error"].values(), key=abs) * 100
    out["fault_half_width_mirror"] = (spec.check("tdi_gain_error", ge, kit["name"]) is False,
                                      {"check": "tdi_gain_error", "gain_error_pct": round(ge, 3),
                                       "per_current_pct": {c: round(x * 100, 3) for c, x in f2["gain_error"].items()},
                                       "device": "signal cell 1 MP3 at half width (schematic)"})
    return out


def test_cli(kit, chan, capsys):
    assert cli.main(["layout", "channel", "--kit", kit["name"]]) == 2
    assert "not built yet" in capsys.readouterr().err
    a = cli.parser().parse_args(["bench", "channel", "--corners", "tt,ff,ss", "--mc", "40"])
    assert a.kit is None and a.mc == 40 and a.block == "channel"
    assert {k["name"] for k in cli.channel_kits(a)} == {"sky130", "ihp-sg13g2"}
    assert cli.main(["bench", "channel", "--kit", kit["name"], "--mc", "1"]) == 2


def test_committed_report_is_reproduced(kit, chan, bench, mc):
    """reports/<kit>/channel.md is what today's code writes: rendered here from this run's corner benches and
    40-run Monte Carlo (which reproduces the committed 200 runs' first 40 run for run), every line equals the
    committed one but the header's command (REPORT_CMDS) and the 200-run line, which CI cannot run: that one
    is recomputed here from the committed CSV (numpy) against this run's prediction."""
    from committed import report, stale_lines
    from conftest import REPORT_CMDS
    cmd = REPORT_CMDS["channel"].format(kit=kit["name"])
    long = re.compile(rf"^- {flow.MC_CHANNEL} runs: ")
    fresh = flow.blocks.get("channel").report(kit, chan, {"schematic": bench[0], "mc": mc}, flow.corners(kit), "CI")
    d = stale_lines(report(kit, "channel.md"), fresh, cmd, skip=lambda x: bool(long.match(x)))
    assert not d, f"reports/{kit['name']}/channel.md is stale (re-run `{cmd}`): " + "; ".join(map(str, d[:6]))
    line = [x for x in report(kit, "channel.md").read_text().splitlines() if long.match(x)]
    assert len(line) == 1, line
    ref = pd.read_csv(CASES / f"channel_mc_{kit['name']}.csv")
    x = ref.offset_v.to_numpy()
    s = x.std(ddof=1)
    want = (f"- {len(x)} runs: offset mean {x.mean() * 1e3:+.3f} mV, sigma {s * 1e6:.1f} uV, |mean| + 3 sigma "
            f"{(abs(x.mean()) + 3 * s) * 1e3:.3f} mV; against the prediction "
            f"{(s / mc['predicted']['sigma_v'] - 1) * 100:+.1f} %")
    assert len(x) == flow.MC_CHANNEL and line[0].startswith(want), (line[0], want)
