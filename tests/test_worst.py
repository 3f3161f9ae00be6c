"""Worst, least and greatest values over corners (and inputs) through the code path the measured figures take:
spec.pick / worst / least, and each block's bench_values (the rows flow.layout and the benches record). For
every row: unequal inputs with the worst planted at each corner in turn and the corners in every order (a min
taken for a max, a signed max for the largest magnitude, or the first corner for the worst fails); a NaN (an
unparsed reading), a None or an absent figure at any one corner makes the row NaN, which its limit fails, never
the worst of the other corners. The verdicts that combine rows (spec.all_met: flow.layout's ok, the CLI's
exit) fail on one unread row among met ones."""
import copy
import itertools
import math

import pytest

from vamatch import blocks, spec

NAN = float("nan")
CORNERS = ["tt", "ff", "ss"]


def isnan(v):
    return isinstance(v, float) and math.isnan(v)


# ---- the helpers -------------------------------------------------------------------------------------------

@pytest.mark.parametrize("how, vals, want", [
    ("abs", {"tt": 0.002, "ff": -0.009, "ss": 0.004}, (-0.009, "ff")),
    ("abs", {"tt": -0.001, "ff": 0.009, "ss": -0.004}, (0.009, "ff")),
    ("max", {"tt": 0.002, "ff": -0.009, "ss": 0.004}, (0.004, "ss")),
    ("min", {"tt": 0.002, "ff": -0.009, "ss": 0.004}, (-0.009, "ff")),
    ("min", {"tt": 60.0, "ff": 71.0, "ss": 55.0}, (55.0, "ss"))])
def test_pick_unequal_inputs_every_order(how, vals, want):
    for order in itertools.permutations(vals):
        assert spec.pick({c: vals[c] for c in order}, how) == want, order
        assert spec.worst({c: {"g": vals[c]} for c in order}, "g", how=how) == want, order


@pytest.mark.parametrize("bad", [NAN, None, "1.2e-3x"])
@pytest.mark.parametrize("at", CORNERS)
def test_an_unread_corner_is_never_passed_over(bad, at):
    for order in itertools.permutations(CORNERS):
        figs = {c: {"g": bad if c == at else {"tt": 0.5, "ff": 0.3, "ss": 0.2}[c]} for c in order}
        for how in ("abs", "max", "min"):
            v, c = spec.worst(figs, "g", how=how)
            assert isnan(v) and c == at, (order, how, v, c)
        v, c = spec.least(figs, "g")
        assert isnan(v) and c == at


def test_a_corner_the_list_names_but_the_figures_lack():
    figs = {"tt": {"g": 0.5}, "ss": {"g": 0.2}}
    v, c = spec.worst(figs, "g", corners=["tt", "ff", "ss"])
    assert isnan(v) and c == "ff"
    v, c = spec.worst({"tt": {"g": 0.5}, "ff": {}, "ss": {"g": 0.2}}, "g")
    assert isnan(v) and c == "ff"
    assert isnan(spec.worst({}, "g")[0]) and isnan(spec.pick({})[0])


def test_nan_fails_every_limit():
    for r in spec.rows():
        if r.get("op") is not None:
            assert spec.met(r, NAN) is False, r["id"]


def test_all_met_combines_rows():
    ok = {"cell_gain_error": 0.5, "cell_nonlinearity": 1.0}
    assert spec.all_met(ok, "sky130")
    for bad in (NAN, None):
        for row in ok:
            assert not spec.all_met(dict(ok, **{row: bad}), "sky130"), (row, bad)
    assert not spec.all_met(dict(ok, cell_gain_error=50.0), "sky130")


# ---- each block's rows -----------------------------------------------------------------------------------
# (row, path to the figure in one corner's figures, how the row takes its worst, row units per figure unit)

def cell_figs():
    return {"gain_error_mid": 0.002, "gain_error": {"1.2n": 0.002, "55n": 0.001}, "nonlinearity_v": 1e-4,
            "det_bias_v": {"0": 2e-5, "1.2n": 1e-5, "55n": 1.5e-5}, "supply_a": 1.0e-6}


def channel_figs():
    return {"offset_v": -4e-4, "gain_error": {"1.2n": 1e-4, "12.3n": 2e-4, "55n": 1.5e-4}, "nonlinearity_v": 4e-4,
            "nonlinearity_920_v": 1.5e-4, "supply_total_a": 150e-6, "supply_a": {"total": 150e-6},
            "gain_ratio_920": 0.506}


def tdi_figs():
    return {"gain_db": 80.0, "pm_deg": 60.0, "ugb_hz": 2e7, "pm_transfer_deg": 70.0, "pm_reset_deg": 65.0,
            "offset_v": 1e-3, "supply_a": 90e-6,
            "stage": {"transfer": {"settle_s": 1.5e-7, "step_v": 0.5, "slew_step_v_per_s": 2e7},
                      "amp_supply_a": 80e-6, "gain_error": {"1.2n": 1e-4, "12.3n": 2e-4, "55n": 1.5e-4},
                      "nonlinearity_v": 3e-4, "cp_term": {"ratio": 1.006, "measured": 0.0101, "hand": 0.0100,
                                                          "cp_measured_f": 2.7e-15, "cp_hand_f": 2.7e-15}}}


ROWS = [  # block, figures, row, path, how, scale; the planted values are (base, milder, worst) multiples
    ("cell", cell_figs, "cell_gain_error", ["gain_error_mid"], "abs", 100),
    ("cell", cell_figs, "cell_nonlinearity", ["nonlinearity_v"], "abs", 1e3),
    ("cell", cell_figs, "cell_det_bias", ["det_bias_v", "1.2n"], "abs", 1e6),
    ("cell", cell_figs, "cell_supply", ["supply_a"], "abs", 1e6),
    ("channel", channel_figs, "channel_offset_sch", ["offset_v"], "abs", 1e3),
    ("channel", channel_figs, "tdi_gain_error_sch", ["gain_error", "12.3n"], "abs", 100),
    ("channel", channel_figs, "nonlinearity_sch", ["nonlinearity_v"], "abs", 1e3),
    ("channel", channel_figs, "supply_current_sch", ["supply_total_a"], "abs", 1e6),
    ("tdi", tdi_figs, "tdi_amp_gain", ["gain_db"], "min", 1),
    ("tdi", tdi_figs, "tdi_amp_pm", ["pm_deg"], "min", 1),
    ("tdi", tdi_figs, "tdi_amp_offset", ["offset_v"], "abs", 1e3),
    ("tdi", tdi_figs, "tdi_settling", ["stage", "transfer", "settle_s"], "abs", 1e9),
    ("tdi", tdi_figs, "tdi_amp_supply", ["supply_a"], "max", 1e6),
    ("tdi", tdi_figs, "stage_gain_error_sch", ["stage", "gain_error", "12.3n"], "abs", 100),
    ("tdi", tdi_figs, "stage_nonlinearity_sch", ["stage", "nonlinearity_v"], "abs", 1e3),
]
IDS = [r[2] for r in ROWS]


def put(f, path, v):
    for k in path[:-1]:
        f = f[k]
    if v is KeyError:
        del f[path[-1]]
    else:
        f[path[-1]] = v


def get(f, path):
    for k in path:
        f = f[k]
    return f


def figs_with(make, path, values, order):
    out = {}
    for c in order:
        f = make()
        put(f, path, values[c])
        out[c] = f
    return out


def planted(make, path, how):
    """Three unequal values: base, milder and worst (for "min": lower is worse; else larger magnitude, the worst
    one negative so that a signed max would miss it)."""
    b = get(make(), path)
    if how == "min":
        return b, b * 0.9, b * 0.5
    if how == "max":
        return b, 1.5 * b, 3.0 * b
    return b, -1.5 * b, -3.0 * b


@pytest.mark.parametrize("block, make, row, path, how, scale", ROWS, ids=IDS)
def test_row_takes_the_worst_corner_in_every_order(block, make, row, path, how, scale):
    b = blocks.get(block)
    base, mild, bad = planted(make, path, how)
    for worst_at in CORNERS:
        mild_at = next(c for c in CORNERS if c != worst_at)
        vals = {c: bad if c == worst_at else mild if c == mild_at else base for c in CORNERS}
        for order in itertools.permutations(CORNERS):
            v, detail = b.bench_values(figs_with(make, path, vals, order))[row]
            assert v == pytest.approx(bad * scale, rel=1e-12), (row, order, worst_at, v)
            assert str(detail["worst"]).split()[0] == worst_at, (row, order, detail["worst"])


@pytest.mark.parametrize("bad", [NAN, None, KeyError], ids=["nan", "none", "absent"])
@pytest.mark.parametrize("block, make, row, path, how, scale", ROWS, ids=IDS)
def test_row_fails_on_an_unread_corner(block, make, row, path, how, scale, bad):
    b = blocks.get(block)
    base = get(make(), path)
    for at in CORNERS:
        vals = {c: bad if c == at else base for c in CORNERS}
        for order in (CORNERS, CORNERS[::-1]):
            try:
                v, detail = b.bench_values(figs_with(make, path, vals, order))[row]
            except (KeyError, TypeError) as e:      # refused outright: also never a pass
                assert bad is not NAN, (row, e)
                continue
            assert isnan(v), (row, at, bad, v)
            assert spec.check(row, v, "sky130") is False
            assert str(detail["worst"]).split()[0] == at, (row, detail["worst"])


def test_channel_gain_ratio_farthest_from_half():
    b = blocks.get("channel")
    for order in itertools.permutations(CORNERS):
        r = {"tt": 0.506, "ff": 0.492, "ss": 0.503}
        figs = {c: dict(channel_figs(), gain_ratio_920=r[c]) for c in order}
        v, d = b.bench_values(figs)["channel_gain_ratio_920"]
        assert v == pytest.approx(0.492) and d["worst"] == "ff", order
        figs["ss"]["gain_ratio_920"] = None
        v, d = b.bench_values(figs)["channel_gain_ratio_920"]
        assert isnan(v) and d["worst"] == "ss"
    # a pair sized to another ratio (460f/1.2p: 10/26): the corner farthest from it, not from 0.5
    params = {"predicted": {"gain_ratio_920": 10 / 26}}
    for order in itertools.permutations(CORNERS):
        r = {"tt": 0.390, "ff": 0.380, "ss": 0.386}
        figs = {c: dict(channel_figs(), gain_ratio_920=r[c]) for c in order}
        v, d = b.bench_values(figs, "", params)["channel_gain_ratio_920"]
        assert v == pytest.approx(0.390) and d["worst"] == "tt", order


def test_the_filed_case():
    """The inputs of the filed case c-worst-of (tests/fixtures/c-worst-of runs them whole in .ci/run)."""
    for figs in ({"tt": {"g": 0.5}, "ff": {"g": NAN}, "ss": {"g": 0.2}}, {"tt": {"g": 0.5}, "ff": {"g": None}, "ss": {"g": 0.2}},
                 {"tt": {"g": 0.5}, "ff": {}, "ss": {"g": 0.2}}):
        assert spec.worst(figs, "g") != (0.5, "tt") and isnan(spec.worst(figs, "g")[0])
    ch = blocks.get("channel")
    for order in itertools.permutations(CORNERS):
        ge = {"tt": 0.003, "ff": 0.012, "ss": 0.001}
        figs = {c: dict(channel_figs(), gain_error={"1.2n": ge[c], "12.3n": ge[c] / 2, "55n": ge[c] / 3}) for c in order}
        v, d = ch.bench_values(copy.deepcopy(figs))["tdi_gain_error_sch"]
        assert v == pytest.approx(1.2) and d["worst"] == "ff 1.2n" and spec.check("tdi_gain_error_sch", v, "sky130") is False


# ---- the worst-of figures the flow records beside the blocks' rows -----------------------------------------

def test_cell_mc_agreement_worst_error(monkeypatch):
    """flow.cell_agreement (row cell_mc_agreement): the signed error of largest magnitude over the currents and
    both figures, in every order; a NaN error anywhere makes the row NaN."""
    from vamatch import flow
    from vamatch.sizing import matching
    errs = {("1.2n", "vdet_sigma_v"): 4.0, ("1.2n", "gain_sigma"): -9.0, ("55n", "vdet_sigma_v"): 6.0,
            ("55n", "gain_sigma"): 1.0}
    for order in itertools.permutations(errs):
        cur = {}
        for (c, k) in order:
            cur.setdefault(c, {})[k] = {"error_pct": errs[(c, k)]}
        monkeypatch.setattr(matching, "compare", lambda mc, pred, cur=cur: {"currents": cur})
        e, d = flow.cell_agreement(None, None)
        assert e == -9.0 and d["worst"] == "1.2n gain_sigma", order
        cur["55n"]["vdet_sigma_v"]["error_pct"] = NAN
        e, d = flow.cell_agreement(None, None)
        assert isnan(e) and d["worst"] == "55n vdet_sigma_v" and spec.check("cell_mc_agreement", e, "sky130") is False


def test_lag_row_takes_the_greatest_lag():
    """benches/lag.values (row lag): the largest lag over steps and corners, in every order; one step not read
    makes it NaN."""
    from vamatch.benches import lag

    def corner(pcts):
        f = {"lag_pct": pcts, "bandwidth_hz": {}, "hand_pct": {}, "frames_to": {}, "frames": 4}
        v, w = spec.pick(pcts, "max")
        return f | {"worst": {"step": w, "lag_pct": v}}
    pcts = {"tt": {"a": 10.0, "b": 80.0}, "ff": {"a": 12.0, "b": 79.0}, "ss": {"a": 9.0, "b": 81.0}}
    for order in itertools.permutations(CORNERS):
        figs = {c: corner({s: pcts[c][s] for s in (("b", "a") if c == "ff" else ("a", "b"))}) for c in order}
        row, v, d = lag.values(figs)
        assert row == "lag" and v == 81.0 and d["worst"]["corner"] == "ss", order
        figs["tt"] = corner({"a": NAN, "b": 80.0})
        row, v, d = lag.values(figs)
        assert isnan(v) and d["worst"]["corner"] == "tt" and spec.check("lag", v, "sky130") is not True
