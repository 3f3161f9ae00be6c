"""A resized design: the offset target sizes C_OS or `size channel` refuses, and every block is benched at
its own range (the view's inputs), not the table's.

The sizing loop (sizing/channel_offset.py `fit`) is held here on the committed views with a stand-in for the
re-measure (a power law on C_OS); the law the loop's step takes is held against ngspice on each kit by
re-measuring MAZ and MAZD on a copy with C_OS doubled."""
import copy
import math
import re

import pytest
import yaml

from vamatch import VamatchError, blocks, cli, flow, spec
from vamatch.benches import cell as bench_cell
from vamatch.benches import channel as bc
from vamatch.benches import ngspice
from vamatch.benches import tdi_stage as ts
from vamatch.benches.cell import label
from vamatch.sizing import channel as sizing
from vamatch.sizing import channel_offset as co

TABLE = [1.2e-9, 12.3e-9, 25e-9, 55e-9]          # the brief's bench inputs (test_spec holds the table to them)
WIDE = (0.5e-9, 80e-9)                           # the resized range


# ---- the bench currents of a range -------------------------------------------------------------------------

def test_bench_inputs_of_a_range():
    assert spec.bench_inputs() == TABLE
    assert spec.bench_inputs((1.2e-9, 55e-9)) == TABLE
    assert spec.gain_inputs((1.2e-9, 55e-9)) == [1.2e-9, 12.3e-9, 55e-9]
    # a wider range: its ends and the table's inputs between them
    assert spec.bench_inputs(WIDE) == [0.5e-9] + TABLE + [80e-9]
    assert spec.gain_inputs(WIDE) == [0.5e-9, 12.3e-9, 80e-9]
    # a narrow one: log-spaced points between its ends, four in all
    ins = spec.bench_inputs((2e-9, 10e-9))
    assert ins[0] == 2e-9 and ins[-1] == 10e-9 and len(ins) == 4
    assert ins[1] == pytest.approx(2e-9 * 5 ** (1 / 3), rel=1e-2) and ins[2] == pytest.approx(2e-9 * 5 ** (2 / 3), rel=1e-2)
    # one table input inside: still two points between the ends
    assert len(spec.bench_inputs((1.2e-9, 20e-9))) == 4
    for bad in [(0.0, 5e-9), (5e-9, 5e-9), (-1e-9, 5e-9)]:
        with pytest.raises(VamatchError):
            spec.bench_inputs(bad)


def test_bench_inputs_ends_in_both_orders():
    """The smallest end first and the largest last whichever order the range is written in (min/max swapped
    would start at the top)."""
    for r in [WIDE, WIDE[::-1], (55e-9, 1.2e-9)]:
        ins = spec.bench_inputs(r)
        assert ins[0] == min(r) and ins[-1] == max(r) and ins == sorted(ins)
        g = spec.gain_inputs(r)
        assert g[0] == min(r) and g[-1] == max(r) and g[0] < g[1] < g[-1]


def resized(chan, iin=WIDE, tint=20e-6):
    """A copy of the committed channel view with another detector range and integration time (the cell and
    stage inside it too), as `size channel` writes them."""
    c = copy.deepcopy(chan)
    for v in (c, c["cell"]):
        v["inputs"]["iin"] = list(iin)
        v["inputs"]["tint"] = tint
    c["tdi"]["inputs"]["iin"] = list(iin)
    c["tdi"]["inputs"]["imax"] = max(iin)
    c["tdi"]["inputs"]["tint"] = tint
    return c


def test_channel_cases_follow_the_view(kit):
    """The channel's corner cases, Monte Carlo cases and the faults' gain cases are at the view's range: both
    ends and the points between; the committed view's are the table's."""
    chan = flow.load_params(kit, "channel")
    keys = [c["key"] for c in bc.cases(chan)]
    assert [k for k in keys if k.startswith("four_") and not k.endswith("_920")] == [f"four_{label(i)}" for i in TABLE]
    assert [k for k in keys if k.startswith("one_")] == ["one_1.2n", "one_12.3n", "one_55n"]
    r = resized(chan)
    cl = bc.cases(r)
    lit = [c for c in cl if c["key"].startswith("four_") and not c["key"].endswith("_920")]
    assert [c["i"][0] for c in lit] == [0.5e-9] + TABLE + [80e-9]
    assert [c["i"] for c in cl if c["key"].startswith("four_") and c["key"].endswith("_920")] == \
        [[i] * 4 for i in [0.5e-9] + TABLE + [80e-9]]
    assert [c["i"][0] for c in cl if c["key"].startswith("one_")] == [0.5e-9, 12.3e-9, 80e-9]
    mc = bc.cases(r, mc=True)
    assert [c["i"][0] for c in mc if c["key"].startswith("four_")] == [0.5e-9, 12.3e-9, 80e-9]
    assert [c["key"] for c in mc if c["det"]] == ["four_0.5n"]         # the starving input: the smallest
    # the deck drives those currents and takes the view's integration time
    at = {i: {nd: 0.0 for nd in ts.SEED_NODES} for i in [0.0, "open", 0.5e-9] + TABLE + [80e-9]}
    d = bc.deck(kit, r, "tt", "chan.sp", lit, start=at)
    t, _ = bc.timing(r["tdi"])
    assert t["tint"] == 20e-6
    for i in (0.5e-9, 80e-9):
        assert re.search(rf"\b{i:g}\b", d), i


def test_figures_at_the_view_range(kit):
    """The channel's figures of a resized view: the gain error at its ends and middle, the nonlinearity over
    its own inputs (a planted reading at its top end moves it; the table's range never sees 80 nA)."""
    r = resized(flow.load_params(kit, "channel"))
    cl = bc.cases(r)
    ins = spec.bench_inputs(WIDE)
    slope = 1e6 * 5e4                          # V/A: 50 mV a nA

    def get(name, key, bend=0.0):
        c = next(c for c in cl if c["key"] == key)
        q = sum(c["i"])                        # the four cells' current: a linear channel
        return 0.6 + slope * q + (bend if key == "four_80n" else 0.0)

    f = bc.figures(lambda n, k: get(n, k), cl, r)
    assert set(f["gain_error"]) == {"0.5n", "12.3n", "80n"}
    assert all(abs(g) < 1e-9 for g in f["gain_error"].values()) and f["nonlinearity_v"] < 1e-9
    f2 = bc.figures(lambda n, k: get(n, k, bend=-20e-3), cl, r)
    assert f2["nonlinearity_v"] > 5e-3                       # the top end's bend is seen
    assert ins[-1] == 80e-9


def test_cell_and_stage_benches_follow_the_view(kit, monkeypatch):
    """The cell's deck and figures, the stage's cases and the cell's Monte Carlo currents are the view's."""
    monkeypatch.setattr(ngspice, "models", lambda kit, corner: f"* models {corner}")
    chan = resized(flow.load_params(kit, "channel"))
    cell = chan["cell"]
    deck = bench_cell.deck(kit, cell, "cell.sp", "tt")
    idet = [float(x) for x in re.findall(r"^alterparam idet=(\S+)$", deck, re.M)]
    assert idet == [0.0, 0.5e-9] + TABLE + [80e-9]
    res = {f"v_{k}": 0.1 * k for k in range(len(idet))} | {f"vs_{k}": 0.0 for k in range(len(idet))} | \
        {f"isup_{k}": 1e-6 for k in range(len(idet))} | {f"vdet_{k}": 0.0 for k in range(len(idet))} | \
        {f"vdete_{k}": 0.0 for k in range(len(idet))}
    f = bench_cell.figures(res, cell)
    assert f["gain_error_mid_at"] == "12.3n" and f["gain_error_mid"] == f["gain_error"]["12.3n"]
    assert set(f["det_bias_v"]) == {"0", "0.5n", "1.2n", "12.3n", "25n", "55n", "80n"}
    _, cs = ts.cases(chan["tdi"])
    assert [c["i"][0] for c in cs if c["key"].startswith("four_")] == [0.5e-9] + TABLE + [80e-9]
    assert [c["i"][0] for c in cs if c["key"].startswith("one_")] == [0.5e-9, 12.3e-9, 80e-9]
    assert next(c for c in cs if c["key"] == "settle")["i"][0] == 80e-9        # one transfer at the top end
    from vamatch.benches import cell_mc
    def mc_currents(params):          # the currents the cell's Monte Carlo deck drives
        d = cell_mc.deck(kit, params, "cell.sp", mismatch=False)
        return [float(x) for x in re.findall(r"^alter idet dc = (\S+)$", d, re.M)]
    assert mc_currents(cell) == [0.5e-9, 12.3e-9, 80e-9]
    # the committed views: the table's
    assert mc_currents(flow.load_params(kit, "cell")) == [1.2e-9, 12.3e-9, 55e-9]
    _, cs0 = ts.cases(flow.load_params(kit, "tdi"))
    assert [c["i"][0] for c in cs0 if c["key"].startswith("four_")] == TABLE


# ---- the offset target ------------------------------------------------------------------------------------

def knob_law(base, m0, power=1.3, rest=0.32):
    """A stand-in re-measure: MAZ's and MAZD's sensitivities as C_OS^(-power / 2) (their variance as C_OS^-power,
    the 1.15 .. 1.3 measured once on SKY130, sizing/channel_offset.py, not re-measured), the rest as measured
    on the committed view; the systematic offset as mean0 (rest + (1 - rest) m0 / m) (SKY130's -0.494 mV at 10
    units and -0.287 at 26, measured once, give rest 0.32). `base`: the view's predicted offset."""
    def measure(p):
        x = p["cos"]["m"] / m0
        out = copy.deepcopy(base["sensitivity"])
        for d in co.KNOB:
            for k in ("vt", "dw", "dl"):           # threshold, width and length alike: one charge, one node
                out[d][k] = base["sensitivity"][d][k] * x ** (-power / 2)
        measure.calls.append(p["cos"]["m"])
        return {"mean_v": base["mean_v"] * (rest + (1 - rest) / x), "sensitivity": out}
    measure.calls = []
    return measure


def hand_var(o, skip=()):
    """The offset variance by hand from a prediction's stored sensitivities: the sum over the switches (but
    `skip`) of count x [(dV/dVT sigma_VT)^2 + (dV/dW sigma_W)^2 + (dV/dL sigma_L)^2]."""
    count = {d: c * (1 if w == "sub" else 2) for d, w, c in co.PROBES}
    geo = o["geometry_sigma_m"]
    return sum(count[d] * ((s["vt"] * o["avt_v_um"][s["type"]] / math.sqrt(2 * s["w"] * s["l"] * s["m"])) ** 2
                           + (s["dw"] * geo[s["type"]][0]) ** 2 + (s["dl"] * geo[s["type"]][1]) ** 2)
               for d, s in o["sensitivity"].items() if d not in skip)


def forbidden(*a):
    raise AssertionError("no resize or re-measure was needed")


def channel_resize(kit, chan):
    def resize(p, units):
        q = sizing.size(kit, chan["cell"], chan["tdi"], cint=chan["inputs"]["cint"], offset=chan["inputs"]["offset"],
                        cos_units=units)
        q["cell"], q["tdi"] = chan["cell"], chan["tdi"]
        return q
    return resize


def committed(kit):
    chan = flow.load_params(kit, "channel")
    chan["predicted"]["offset"].pop("fit", None)
    return chan


def test_target_at_the_prediction_is_met_as_sized(kit):
    """A target at the predicted |mean| + 3 sigma is met without a resize; one just under it resizes."""
    chan = committed(kit)
    got = chan["predicted"]["offset"]["mean_3sigma_v"]
    p = co.fit(kit, copy.deepcopy(chan), got, forbidden, forbidden)
    assert p["cos"] == chan["cos"] and p["predicted"]["offset"]["fit"]["steps"] == [
        {"cos_units": chan["cos"]["m"], "mean_v": chan["predicted"]["offset"]["mean_v"], "mean_3sigma_v": got}]
    m = knob_law(chan["predicted"]["offset"], chan["cos"]["m"])
    p = co.fit(kit, copy.deepcopy(chan), got * 0.999, channel_resize(kit, chan), m)
    assert m.calls and p["cos"]["m"] > chan["cos"]["m"]
    assert p["predicted"]["offset"]["mean_3sigma_v"] <= got * 0.999


def test_target_counts_the_systematic_part(kit):
    """A target between 3 sigma and |mean| + 3 sigma of the committed view is not met as sized (the systematic
    part, measured by the sizing's probes, counts: on SKY130 -0.49 mV against 3 sigma 0.19 mV): the loop grows
    C_OS until the prediction with the stand-in's mean meets it, or refuses; a target just above |mean| + 3
    sigma is met as sized, one just under is not. The refusal after two steps names the systematic floor."""
    chan = committed(kit)
    pr = chan["predicted"]["offset"]
    three = 3 * pr["sigma_v"]
    assert abs(pr["mean_v"]) > three / 3                       # the mean is no rounding error on either kit
    assert pr["mean_3sigma_v"] == pytest.approx(abs(pr["mean_v"]) + three, rel=1e-4)
    co.fit(kit, copy.deepcopy(chan), pr["mean_3sigma_v"] * 1.001, forbidden, forbidden)
    for t in (three * 1.01, three + abs(pr["mean_v"]) / 2, pr["mean_3sigma_v"] * 0.999):
        with pytest.raises((AssertionError, VamatchError)):      # a resize was asked for, or refused
            co.fit(kit, copy.deepcopy(chan), t, forbidden, forbidden)
    # the case on SKY130 (0.5 mV against 0.69): grown and met, by the stand-in's laws
    t = three + 0.6 * abs(pr["mean_v"])
    m = knob_law(pr, chan["cos"]["m"])
    p = co.fit(kit, copy.deepcopy(chan), t, channel_resize(kit, chan), m)
    o = p["predicted"]["offset"]
    assert m.calls and p["cos"]["m"] > chan["cos"]["m"] and o["mean_3sigma_v"] <= t
    assert o["mean_3sigma_v"] == pytest.approx(abs(o["mean_v"]) + 3 * o["sigma_v"], rel=1e-4)
    # a mean C_OS hardly moves (rest 0.95): two steps give its floor, and the target under it is refused
    m = knob_law(pr, chan["cos"]["m"], rest=0.95)
    with pytest.raises(VamatchError) as e:
        co.fit(kit, copy.deepcopy(chan), t, channel_resize(kit, chan), m)
    assert "\n" not in str(e.value), str(e.value)
    assert "systematic offset's floor" in str(e.value) or "C_OS would take" in str(e.value), str(e.value)


def test_mean_law():
    """The systematic offset's law from the steps: one step takes all of it as C_OS's; two give a and b
    through both (either order of C_OS); a C_OS that moved it away from zero is no lever."""
    assert co.mean_law([{"cos_units": 10, "mean_v": -5e-4}]) == (0.0, -5e-3)
    for steps in ([{"cos_units": 10, "mean_v": -4e-4}, {"cos_units": 20, "mean_v": -3e-4}],
                  [{"cos_units": 20, "mean_v": -3e-4}, {"cos_units": 10, "mean_v": -4e-4}]):
        a, b = co.mean_law(steps)
        assert a == pytest.approx(-2e-4) and b == pytest.approx(-2e-3)
        assert co.mean_floor(steps) == pytest.approx(2e-4)
    # the larger C_OS farther from zero: no lever, the floor is the last mean
    for steps in ([{"cos_units": 10, "mean_v": -3e-4}, {"cos_units": 20, "mean_v": -4e-4}],
                  [{"cos_units": 20, "mean_v": -4e-4}, {"cos_units": 10, "mean_v": -3e-4}]):
        a, b = co.mean_law(steps)
        assert b == 0 and a == steps[-1]["mean_v"] and co.mean_floor(steps) == abs(a)
    # a law that crosses zero has no floor of its own
    steps = [{"cos_units": 10, "mean_v": -4e-4}, {"cos_units": 20, "mean_v": -1e-4}]
    a, b = co.mean_law(steps)
    assert a > 0 > b and co.mean_floor(steps) == 0.0
    # the prediction from a step: |a + b / m| + 3 sqrt(floor^2 / 9 + knob m_last / m)
    pred = {"sigma_v": 1e-4, "share": {"MAZ": 0.25, "MAZD": 0.25, "MIS": 0.5}}
    steps = [{"cos_units": 10, "mean_v": -4e-4}]
    assert co.at_units(pred, steps, 20) == pytest.approx(2e-4 + 3 * math.sqrt(0.5e-8 + 0.5e-8 / 2))


@pytest.mark.parametrize("cint", [(460e-15, 1.2e-12), (460e-15, 690e-15), (460e-15, 920e-15), (460e-15, 2.3e-12)])
def test_cint_pair_sizes_both_settings(kit, cint, tmp_path):
    """Any --cint pair, not only 1:2: the cell's second MIM C2 is cint[1] - cint[0] by the kit's MIM model (to
    the side's grid), and the second C_TDI takes (cint[1] / cint[0] - 1) of C_TDI's units, so the gain ratio is
    cint[0] / cint[1] to a unit; the netlist draws both. (The offset probes are the committed view's: C_OS is
    not what is held here.)"""
    from vamatch.sizing.cell import cap_value
    chan = committed(kit)
    p = flow.size(kit, "channel", out=tmp_path, iin=(1.2e-9, 55e-9), tint=10e-6, cint=list(cint), offset=10e-3,
                  probed=chan["predicted"]["offset"], measure=forbidden)
    cc = p["cell_cap"]
    c2 = cc["m"] * cap_value(kit["cap"], cc["w"], cc["l"])
    assert cc["m"] == p["cell"]["cap"]["m"] and cc["w"] == cc["l"]
    assert c2 == pytest.approx(cint[1] - cint[0], rel=0.01), (c2, cint)
    pr = p["predicted"]
    assert pr["cint_f"][1] - pr["cint_f"][0] == pytest.approx(c2, rel=1e-3)
    assert pr["cint_f"][1] == pytest.approx(cint[1], rel=0.01)
    m, m2 = p["ctdi"]["m"], p["ct2"]["m"]
    assert m2 == max(1, round(m * (cint[1] / cint[0] - 1))) and p["ct2"]["w"] == p["ctdi"]["w"]
    assert pr["gain_ratio_920"] == pytest.approx(m / (m + m2), rel=1e-5)
    assert abs(pr["gain_ratio_920"] - cint[0] / cint[1]) <= 1 / m, (pr["gain_ratio_920"], cint)
    net = blocks.get("channel").netlist(kit, p)
    for dev, want in (("XC2_1", cc), ("XCT2", p["ct2"])):
        line = next(l for l in net.splitlines() if l.startswith(dev + " "))
        assert re.search(rf"\bm={want['m']}\b", line), line
        assert re.search(rf"(?i)\bw={want['w']}u?\b", line), line


def test_size_channel_cint_not_one_to_two(sky130, tmp_path, monkeypatch, capsys):
    """The known answer through the command line (SKY130, `--cint 460f,1.2p`): C2 = 1.2 pF - 460 fF = 740 fF,
    4 units of 9.47 x 9.47 um by the kit's MIM model (2 fF/um^2 on (9.47 + 0.15)^2: 185.1 fF a unit), cint_f
    460.1 / 1200.5 fF; a C and 2C pair would give 460 fF."""
    import yaml
    pr = flow.load_params(sky130, "channel")["predicted"]["offset"]
    monkeypatch.setattr(co, "probe", lambda *a, **k: copy.deepcopy({k: pr[k] for k in ("mean_v", "sensitivity")}))
    out = tmp_path / "view"
    rc = cli.main(["size", "channel", "--kit", "sky130", "--iin", "1.2n,55n", "--tint", "10u", "--cint", "460f,1.2p",
                   "--offset", "10m", "--out", str(out), "--runs", str(tmp_path / "runs")])
    assert rc == 0, capsys.readouterr().err
    v = yaml.safe_load((out / "channel_params.yaml").read_text())
    assert v["cell_cap"] == {"w": 9.47, "l": 9.47, "m": 4}
    assert [round(c * 1e15, 1) for c in v["predicted"]["cint_f"]] == [460.1, 1200.5]
    assert 4 * 2e-15 * (9.47 + 0.15) ** 2 == pytest.approx(740e-15, rel=1e-3)


def test_target_below_the_floor_is_refused(kit):
    """Under the floor (the terms C_OS does not divide) the sizing refuses in one line naming the largest such
    switch and the factor; just above the floor it is refused for C_OS's bound instead (the law's C_OS
    would pass GROW_MAX), before any re-measure."""
    chan = committed(kit)
    fl, dev = co.floor_v(chan["predicted"]["offset"])
    # the floor by hand from the stored sensitivities: the terms of every switch but MAZ and MAZD
    assert fl == pytest.approx(3 * math.sqrt(hand_var(chan["predicted"]["offset"], ("MAZ", "MAZD"))), rel=2e-3)
    assert dev not in co.KNOB and chan["predicted"]["offset"]["share"][dev] == max(
        s for d, s in chan["predicted"]["offset"]["share"].items() if d not in co.KNOB)
    with pytest.raises(VamatchError) as e:
        co.fit(kit, copy.deepcopy(chan), fl * 0.999, forbidden, forbidden)
    msg = str(e.value)
    assert "\n" not in msg and dev in msg and "not reachable" in msg
    assert f"{fl / (fl * 0.999):.2f} x the target" in msg
    with pytest.raises(VamatchError) as e:
        co.fit(kit, copy.deepcopy(chan), fl * 1.001, forbidden, forbidden)
    assert "C_OS would take" in str(e.value) and "not reachable: the switches" not in str(e.value)


def test_target_grows_cos(kit, tmp_path):
    """Between the floor and the prediction: C_OS grows until the re-measured prediction meets the target; the
    view holds the grown C_OS (netlist COS with its units, predicted cos_f) and the steps; the prediction
    recomputed by hand from the stored sensitivities."""
    chan = committed(kit)
    pr = chan["predicted"]["offset"]
    fl, _ = co.floor_v(pr)
    target = (fl + pr["mean_3sigma_v"]) / 2
    m = knob_law(pr, chan["cos"]["m"])
    p = co.fit(kit, copy.deepcopy(chan), target, channel_resize(kit, chan), m)
    o = p["predicted"]["offset"]
    assert o["mean_3sigma_v"] <= target < pr["mean_3sigma_v"]
    assert p["cos"]["m"] == m.calls[-1] > chan["cos"]["m"] and p["cos"]["m"] <= co.GROW_MAX * chan["cos"]["m"]
    assert [s["cos_units"] for s in o["fit"]["steps"]] == [chan["cos"]["m"]] + m.calls
    assert o["fit"]["target_v"] == target
    assert abs(o["mean_v"]) + 3 * math.sqrt(hand_var(o)) == pytest.approx(o["mean_3sigma_v"], rel=1e-3)
    assert abs(o["mean_v"]) < abs(pr["mean_v"])                   # the stand-in's mean moved with C_OS
    # only C_OS moved; its capacitance follows its units
    assert {k: v for k, v in p.items() if k not in ("cos", "predicted")} == \
        {k: v for k, v in chan.items() if k not in ("cos", "predicted")}
    assert p["predicted"]["cos_f"] == pytest.approx(chan["predicted"]["cos_f"] * p["cos"]["m"] / chan["cos"]["m"])
    net = blocks.get("channel").netlist(kit, p)
    line = next(l for l in net.splitlines() if l.startswith("XCOS "))
    assert re.search(rf"\bm={p['cos']['m']}\b", line), line


def test_target_missed_after_the_attempts(kit):
    """A C_OS that does not answer (the re-measure unchanged): refused after the attempts or at C_OS's bound,
    never returned."""
    chan = committed(kit)
    pr = chan["predicted"]["offset"]
    fl, _ = co.floor_v(pr)
    m = knob_law(pr, chan["cos"]["m"], power=0.0, rest=1.0)
    with pytest.raises(VamatchError) as e:
        co.fit(kit, copy.deepcopy(chan), (fl + pr["mean_3sigma_v"]) / 2, channel_resize(kit, chan), m)
    assert "\n" not in str(e.value) and any(w in str(e.value) for w in ("missed after", "C_OS would take", "not reachable"))
    assert 1 <= len(m.calls) <= co.ATTEMPTS


def test_knob_law_measured(kit, tmp_path):
    """The law the step takes, against ngspice: with C_OS doubled (the product's resize), MAZ's and MAZD's
    variance falls at least as 1 / C_OS (re-measured here, one transient a probe); the systematic offset (the
    probes' nominal run) comes nearer zero, but by no more than 1 / C_OS: the first step's law (a = 0) is the most
    C_OS can do."""
    chan = committed(kit)
    q = channel_resize(kit, chan)(chan, 2 * chan["cos"]["m"])
    probed = co.probe(kit, q, tmp_path, workers=2, only=list(co.KNOB))
    got = probed["sensitivity"]
    m0, m1 = chan["predicted"]["offset"]["mean_v"], probed["mean_v"]
    print(f"\n{kit['name']}: systematic offset {m0 * 1e3:+.4f} -> {m1 * 1e3:+.4f} mV with C_OS x 2")
    assert abs(m0) / 2 <= abs(m1) < abs(m0), (m0, m1)
    base = chan["predicted"]["offset"]["sensitivity"]
    before = sum(base[d]["vt"] ** 2 for d in co.KNOB)
    after = sum(got[d]["vt"] ** 2 for d in co.KNOB)
    print(f"\n{kit['name']}: MAZ+MAZD variance x {after / before:.3f} with C_OS x 2")
    assert after / before <= 0.5 * 1.05, (after / before, {d: (base[d]["vt"], got[d]["vt"]) for d in co.KNOB})


def test_size_channel_refuses_a_target_it_cannot_meet(sky130, tmp_path, monkeypatch, capsys):
    """`size channel --offset 0.05m --out DIR` exits 2 with one line naming the switch and the factor, and writes
    no view (the first sizing's sensitivities taken from the committed view here). SKY130: the command's path is
    the kits' one; fit's refusal on each kit is held above."""
    kit = sky130
    pr = flow.load_params(kit, "channel")["predicted"]["offset"]
    monkeypatch.setattr(co, "probe", lambda *a, **k: copy.deepcopy({k: pr[k] for k in ("mean_v", "sensitivity")}))
    out = tmp_path / "view"
    rc = cli.main(["size", "channel", "--kit", kit["name"], "--iin", "1.2n,55n", "--tint", "10u", "--cint",
                   "460f,920f", "--offset", "0.05m", "--out", str(out), "--runs", str(tmp_path / "runs")])
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 2 and len(err) == 1 and "offset target 0.05 mV not reachable" in err[0], err
    assert re.search(r"\d+\.\d\d x the target; largest M\S+", err[0]), err
    assert not out.exists() or not any(out.iterdir())
    # the 0.5 mV, under the committed view's |mean| + 3 sigma (0.69 mV) and over its 3 sigma (0.19 mV):
    # not met as sized; with a stand-in re-measure that gives the same probe at any C_OS (no lever), two steps
    # show the mean's floor and the command refuses in one line, exit 2, no view
    assert 3 * pr["sigma_v"] < 0.5e-3 < pr["mean_3sigma_v"]
    rc = cli.main(["size", "channel", "--kit", kit["name"], "--iin", "1.2n,55n", "--tint", "10u", "--cint",
                   "460f,920f", "--offset", "0.5m", "--out", str(out), "--runs", str(tmp_path / "runs")])
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 2 and len(err) == 1 and "offset target 0.5 mV not reachable: the systematic offset's floor" in err[0], err
    assert not out.exists() or not any(out.iterdir())
    # the committed views are untouched by it
    assert yaml.safe_load((flow.view_dir(kit) / "channel_params.yaml").read_text())["inputs"]["offset"] == 10e-3


# ---- a resized channel benched at its own range (SKY130; tests/cases/channel_resized_sky130.yaml) -----------

RESIZED = flow.ROOT / "tests" / "cases" / "channel_resized_sky130.yaml"


@pytest.fixture(scope="module")
def resized_case(sky130):
    return yaml.safe_load(RESIZED.read_text())


def test_resized_case_is_the_sizing(sky130, resized_case, tmp_path):
    """The committed resized view is what `size channel` writes for its inputs today (the offset sensitivities,
    one transient a switch, taken from the case)."""
    c = resized_case
    p = flow.size(sky130, "channel", out=tmp_path, iin=tuple(c["inputs"]["iin"]), tint=c["inputs"]["tint"],
                  cint=c["inputs"]["cint"], offset=c["inputs"]["offset"], probed=c["predicted"]["offset"],
                  measure=forbidden)
    assert p == c
    assert c["inputs"]["iin"] == [0.5e-9, 80e-9] and c["inputs"]["tint"] == 20e-6 and c["cell"]["inputs"]["tint"] == 20e-6


def test_resized_channel_benched_at_its_ends(sky130, resized_case, tmp_path):
    """The resized channel benched at tt at both ends of its own range (0.5 and 80 nA, 20 us, 1 pF): the gain
    error at each end held against its row's limit; each reading rebuilt from the raws, and the charge I tint on
    C_TDI at 80 nA by hand (a factor of 2, a swapped edge or the table's 55 nA would miss it)."""
    from spicelib import RawRead
    import numpy as np
    from vamatch.sizing.cell import cap_value
    c = resized_case
    keys = ["zero", "one_0.5n", "four_0.5n", "one_80n", "four_80n"]
    cl = bc.cases(c, keys=keys)
    assert sorted(x["key"] for x in cl) == sorted(keys)
    figs = bc.run(sky130, c, blocks.get("channel").netlist(sky130, c), ["tt"], tmp_path, case_list=cl)["tt"]
    assert set(figs["gain_error"]) == {"0.5n", "80n"}
    for k, g in figs["gain_error"].items():
        assert spec.check("tdi_gain_error", g * 100, "sky130"), (k, g)
    d = tmp_path / "chan_schematic_tt" / "lit"
    info = yaml.safe_load((d / "cases.json").read_text())
    tread = info["sub"]["tread"]
    v = {}
    for j, case in enumerate(info["cases"]):
        r = RawRead(str(d / info["raw"].format(k=j)))
        t = np.asarray(r.get_trace("time").get_wave(), float)
        v[case["key"]] = float(np.interp(tread, t, np.asarray(r.get_trace("v(out)").get_wave(), float)))
        assert v[case["key"]] == pytest.approx(figs["v_out_v"][case["key"]], abs=20e-6), case["key"]
    for i in ("0.5n", "80n"):
        d1, d4 = v[f"one_{i}"] - v["zero"], v[f"four_{i}"] - v["zero"]
        assert d4 / (4 * d1) - 1 == pytest.approx(figs["gain_error"][i], abs=2e-4), i
    ct = c["ctdi"]["m"] * cap_value(sky130["cap"], c["ctdi"]["w"], c["ctdi"]["l"])
    assert v["one_80n"] - v["zero"] == pytest.approx(80e-9 * 20e-6 / ct, rel=0.03)
    assert v["four_80n"] - v["zero"] < sky130["vdd"] - 0.3 - c["inputs"]["vref"]      # the swing holds the top end


def test_cos_bound_bites(kit):
    """C_OS's bound: a target whose first step takes C_OS to GROW_MAX x its count is resized; one whose step
    would take one unit more is refused (in one line, naming C_OS's units), before any re-measure."""
    chan = committed(kit)
    pr = chan["predicted"]["offset"]
    fl, _ = co.floor_v(pr)
    m0 = chan["cos"]["m"]
    knob = sum(s for d, s in pr["share"].items() if d in co.KNOB) * pr["sigma_v"] ** 2

    def target_for(x):             # the target whose step grows C_OS x times (the laws in fit, inverted)
        aim = abs(pr["mean_v"]) / x + 3 * math.sqrt(knob / x + (fl / 3) ** 2)
        return fl + (aim - fl) / co.AIM

    inside, past = target_for(co.GROW_MAX * (1 - 1e-6)), target_for(co.GROW_MAX * (1 + 1e-3))
    assert fl < past < inside < pr["mean_3sigma_v"]
    m = knob_law(pr, m0, rest=0.0)             # the mean as the first step's law takes it: all C_OS's
    p = co.fit(kit, copy.deepcopy(chan), inside, channel_resize(kit, chan), m)
    assert m.calls[0] == co.GROW_MAX * m0 and p["predicted"]["offset"]["mean_3sigma_v"] <= inside
    with pytest.raises(VamatchError) as e:
        co.fit(kit, copy.deepcopy(chan), past, forbidden, forbidden)
    assert f"C_OS would take more than {int(co.GROW_MAX * m0)} units" in str(e.value) and "\n" not in str(e.value)


def test_trim_points_do_not_depend_on_the_mim(kit):
    """The cascode trim's operating points (sizing/cell.det_bias_ops) are keyed without the cell's MIM lines: a
    cell whose MIM alone differs (a --cint pair's sizings) reads the same points, as measured here (each netlist
    run in ngspice, the memo cleared between), and a second call takes them from the memo without ngspice; a
    cell with one device's width moved is run again."""
    from vamatch import templates
    from vamatch.benches import ngspice
    from vamatch.sizing import cell as sc
    p = flow.load_params(kit)
    q = copy.deepcopy(p)
    q["cap"]["m"] = 2 * p["cap"]["m"]
    net, net2 = templates.cell_netlist(kit, p), templates.cell_netlist(kit, q)
    assert net2 != net
    grid, currents = ((p["bias"]["vbn"], p["bias"]["vbp"]),), (0.0, 1.2e-9)
    saved = dict(sc._OPS)
    try:
        sc._OPS.clear()
        a = sc.det_bias_ops(kit, net, "tt", grid, currents)
        sc._OPS.clear()
        with ngspice.counting() as runs:
            b = sc.det_bias_ops(kit, net2, "tt", grid, currents)
        assert len(runs) == 1 and a == b and all(v > 0 for vs in a.values() for v in vs), (a, b)
        with ngspice.counting() as runs:
            assert sc.det_bias_ops(kit, net, "tt", grid, currents) == a
        assert runs == []
        r = copy.deepcopy(p)
        dev = next(iter(r["devices"]))
        r["devices"][dev]["w"] = round(r["devices"][dev]["w"] * 1.5, 3)
        with ngspice.counting() as runs:
            sc.det_bias_ops(kit, templates.cell_netlist(kit, r), "tt", grid, currents)
        assert len(runs) == 1
    finally:
        sc._OPS.clear()
        sc._OPS.update(saved)
