"""The bench's reported figures, recomputed independently from its waveforms.

The bench reports through ngspice `meas` and echoed RES lines; it also writes each input's
waveform (bench_<k>.raw, ngspice binary). Here the raw files are read with spicelib's RawRead
and the figures rebuilt with numpy: the window comes from the deck's own reset stimulus, the
currents from its `alterparam` lines. Gain error: v(out) at t0 + tint minus v(out) at ts, against
I x (t0 + tint - ts) / cint; nonlinearity: largest deviation of the four integrated voltages from
their least-squares line; supply: the largest |time average of i(vdd)| from t0 + tedge to t0 + tint
over every run of the deck (the zero-current one too)."""
import re

import numpy as np
import pytest
from spicelib import RawRead

from vamatch import spec, units
from vamatch.benches import cell

REL = 0.02            # agreement asked for
# the reported readings carry meas's 7 significant digits (ngspice.results): on a 0.5 V
# integration that is 0.05 uV, 1e-7 on a gain error whose own size may be 1e-5
GAIN_ABS = 1e-6


def deck_window(deck):
    """t0 and the reset edge time from the deck's Vrst pwl (reset high until t0, low at t0 + tedge)."""
    m = re.search(r"^Vrst rst 0 pwl\(0 \S+ (\S+) \S+ (\S+) 0\)$", deck, re.M)
    t0, t1 = units.value(m.group(1)), units.value(m.group(2))
    return t0, t1 - t0


def read(path):
    head = path.read_bytes()[:2000]
    assert b"\nBinary:\n" in head, f"{path} is not ngspice's binary raw"
    r = RawRead(str(path))
    return {n: np.asarray(r.get_trace(n).get_wave(), dtype=float) for n in ("time", "v(out)", "v(det)", "i(vdd)")}


def average(t, y, a, b):
    """Time average of y over [a, b] by trapezoid, the edges interpolated."""
    inside = (t > a) & (t < b)
    tt = np.concatenate([[a], t[inside], [b]])
    return np.trapezoid(np.interp(tt, t, y), tt) / (b - a)


def recompute(waves, currents, t0, tedge, tint, cint, t_end=None, signed_supply=False, det_sign=1.0):
    """Figures from the waveforms. t_end, signed_supply and det_sign exist to make deliberately wrong reads."""
    ts, te = t0 + cell.SETTLE * tedge, t_end if t_end is not None else t0 + tint
    sup = [average(w["time"], w["i(vdd)"], t0 + tedge, t0 + tint) for w in waves]
    v, i = [], []
    for w, cur in zip(waves, currents):
        if cur == 0:
            continue
        v.append(np.interp(te, w["time"], w["v(out)"]) - np.interp(ts, w["time"], w["v(out)"]))
        i.append(cur)
    v, i = np.array(v), np.array(i)
    gain = v / (i * (t0 + tint - ts) / cint) - 1.0
    a = np.column_stack([i, np.ones_like(i)])
    line = a @ np.linalg.lstsq(a, v, rcond=None)[0]
    # the detector node at the end of reset (t0) and of the window, zero light first
    det = [det_sign * float(np.interp(t0, w["time"], w["v(det)"])) for w in waves]
    det_end = [float(np.interp(te, w["time"], w["v(det)"])) for w in waves]
    return {"vint_v": v, "gain_error": gain, "nonlinearity_v": float(np.max(np.abs(v - line))),
            "supply_a": float(max(sup) if signed_supply else max(abs(s) for s in sup)), "det_bias_v": det,
            "det_bias_end_v": det_end}


def agrees(rec, rep):
    """Per figure: does the recomputed agree with the reported within REL?"""
    ge = np.array(list(rep["gain_error"].values()))
    return {
        "vint_v": bool(np.allclose(rec["vint_v"], rep["vint_v"], rtol=REL, atol=0)),
        "gain_error": bool(np.allclose(rec["gain_error"], ge, rtol=REL, atol=GAIN_ABS)),
        "gain_error_mid": rec["gain_error"][1] == pytest.approx(rep["gain_error_mid"], rel=REL, abs=GAIN_ABS),
        "nonlinearity_v": rec["nonlinearity_v"] == pytest.approx(rep["nonlinearity_v"], rel=REL),
        "supply_a": rec["supply_a"] == pytest.approx(rep["supply_a"], rel=REL),
        # a few uV: the 2 % agreement, or 0.5 uV (meas's 7 digits on the reading, the waveform's step)
        "det_bias_v": bool(np.allclose(rec["det_bias_v"], list(rep["det_bias_v"].values()), rtol=REL, atol=0.5e-6)),
        "det_bias_end_v": bool(np.allclose(rec["det_bias_end_v"], list(rep["det_bias_end_v"].values()),
                                           rtol=REL, atol=0.5e-6)),
    }


@pytest.mark.parametrize("kind", ["schematic", "extracted"])
def test_reported_figures_recomputed_from_raw(kit, cell_params, cell_flow, kind):
    """The figures the flow reported (and recorded in the table) for the cell's tt benches, before
    and after extraction, rebuilt from those benches' own waveforms."""
    params = cell_params
    rep = cell_flow["summary"][kind]["tt"]
    d = cell_flow["run"] / f"bench_{kind}" / f"{kind}_tt"
    deck = (d / "bench.sp").read_text()
    t0, tedge = deck_window(deck)
    currents = [float(x) for x in re.findall(r"^alterparam idet=(\S+)$", deck, re.M)]
    assert currents == [0.0] + spec.bench()["inputs"]
    waves = [read(d / cell.RAW.format(k=k)) for k in range(len(currents))]
    tint, cint = params["inputs"]["tint"], params["inputs"]["cint"]
    assert cint == spec.bench()["cint"][0]
    for w in waves:                                  # the waveform covers the window
        assert w["time"][0] <= t0 and w["time"][-1] >= t0 + tint

    rec = recompute(waves, currents, t0, tedge, tint, cint)
    print(f"\n{kit['name']} tt recomputed: gain error 12.3n {rec['gain_error'][1]:.6e} "
          f"(reported {rep['gain_error_mid']:.6e}), nonlinearity {rec['nonlinearity_v']:.6e} V "
          f"(reported {rep['nonlinearity_v']:.6e}), supply {rec['supply_a']:.6e} A (reported {rep['supply_a']:.6e}); "
          f"gain errors {np.round(rec['gain_error'], 7).tolist()} (reported {list(rep['gain_error'].values())})")
    ok = agrees(rec, rep)
    assert all(ok.values()), (ok, rec, rep)

    # deliberately wrong reads must not agree, so the agreement above is no accident
    wrong_c = agrees(recompute(waves, currents, t0, tedge, tint, 2 * cint), rep)
    assert not wrong_c["gain_error_mid"] and not wrong_c["gain_error"]
    wrong_edge = agrees(recompute(waves, currents, t0, tedge, tint, cint, t_end=t0 + tint / 2), rep)
    assert not wrong_edge["vint_v"] and not wrong_edge["gain_error_mid"] and not wrong_edge["nonlinearity_v"]
    wrong_sign = agrees(recompute(waves, currents, t0, tedge, tint, cint, signed_supply=True), rep)
    assert not wrong_sign["supply_a"]
    # the detector bias with its sign swapped does not agree (every reading is tens of uV)
    assert not agrees(recompute(waves, currents, t0, tedge, tint, cint, det_sign=-1.0), rep)["det_bias_v"]


def test_results_take_the_meas_digits():
    """echo rounds to 6 digits; the meas print of the same name carries 7 and is taken,
    only where the echoed value is that one rounded (never another run's value)."""
    from vamatch.benches import ngspice
    log = ("v_1                 =  2.820581e-02\n"
           "isup_1              =  -3.765278e-09 from=  1.010000e-06 to=  1.100200e-05\n"
           "vs_1                =  9.999999e-01\n"
           "other               =  1.234567e+00\n"
           "RES v_1 0.0282058\nRES isup_1 -3.76528E-09\nRES vs_1 0.5\nRES bad nan-ish\n")
    r = ngspice.results(log)
    assert r["v_1"] == 2.820581e-02 and r["isup_1"] == -3.765278e-09
    assert r["vs_1"] == 0.5 and "other" not in r and np.isnan(r["bad"])
