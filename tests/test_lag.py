"""The input loop's lag (benches/lag.py): one unit cell, photocurrent steps at frame starts, both kits, the
table's corners. Every figure is read again from the waveforms (spicelib RawRead + numpy), the settled step held
against I tint / C_int by hand, and the lag against the single-pole estimate of the loop's measured bandwidth."""
import json

import numpy as np
import pytest
from spicelib import RawRead

from vamatch import VamatchError, flow, kits, spec
from vamatch.benches import lag


@pytest.fixture(scope="module")
def bench(lag_bench):
    """The bench at the table's corners on the committed cell view (conftest's lag_bench)."""
    return lag_bench


def frame_ends(w):
    """The frames' ends from the waveform itself: where v(rst) starts to rise (2 % of its swing)."""
    t, r = w["time"], w["v(rst)"]
    hi = r.max()
    up = np.nonzero((r[:-1] < 0.02 * hi) & (r[1:] >= 0.02 * hi))[0]
    return np.array([np.interp(0.02 * hi, r[i:i + 2], t[i:i + 2]) for i in up])


def read(path, names):
    raw = RawRead(str(path), verbose=False)
    x = "frequency" if "i(vhold)" in names else "time"
    out = {n: np.asarray(raw.get_wave(n)) for n in names}
    out[x] = np.real(np.asarray(raw.get_axis()))
    return out


def lag_of(v, first, last, frame=0, settled=None):
    """1 - (V_first - V_before) / (V_settled - V_before), %; frame=1 reads the second frame instead (wrong).
    V_settled: the level's DC-started frame where a case starts at it, else the segment's last frame."""
    before = v[first - 1]
    end = v[last] if settled is None else settled
    return 100 * (1 - (v[first + frame] - before) / (end - before))


def test_lag_recomputed_from_the_raw(kit, bench):
    """Each step's lag from v(out) at the frames' ends, the ends found on v(rst) in the raw; the bandwidths from
    |i(vhold)| of the ac raws (-3 dB against the lowest frequency, log-interpolated)."""
    figs, d = bench["figs"], bench["dir"]
    for c in bench["corners"]:
        meta = json.loads((d / c / "cases.json").read_text())
        steady = {}
        for k, case in enumerate(meta["cases"]):
            w = read(d / c / lag.TRAN_RAW.format(k=k), ["v(out)", "v(rst)"])
            ends = frame_ends(w)
            assert len(ends) == case["frames"]
            # the frame is reset + tint, as the deck was asked
            assert np.diff(ends) == pytest.approx(meta["frame"], rel=1e-6)
            v = np.interp(ends, w["time"], np.real(w["v(out)"]))
            steady.setdefault(case["ia"], v[lag.PRE - 1])
            for key, first, last, a, b in case["steps"]:
                end = steady.get(b)
                got, rep = lag_of(v, first, last, settled=end), figs[c]["lag_pct"][key]
                print(f"{kit['name']} {c} {key}: lag {rep:.3f} % (raw {got:.3f} %)")
                # meas (7 digits) and the raw's interpolation differ by a few uV: 5 uV of the step, plus 0.01 point
                dv = abs(figs[c]["dv_v"][key])
                assert got == pytest.approx(rep, abs=0.01 + 100 * 5e-6 / dv)
                # a wrong read does not agree: the second frame, or the step's sign lost
                assert abs(lag_of(v, first, last, frame=1, settled=end) - rep) > 0.5 or abs(rep - 100) < 0.5
                e = v[last] if end is None else end
                assert abs(100 * (1 + (v[first] - v[first - 1]) / (e - v[first - 1])) - rep) > 1 or abs(rep - 100) < 0.5
        for j, i in enumerate(lag.LEVELS):
            a = read(d / c / lag.AC_RAW.format(k=j), ["i(vhold)"])
            f, m = a["frequency"], np.abs(a["i(vhold)"])
            n = np.nonzero(m < m[0] / np.sqrt(2))[0][0]
            f3 = 10 ** np.interp(np.log10(m[0] / np.sqrt(2)), np.log10(m[[n, n - 1]]), np.log10(f[[n, n - 1]]))
            rep = figs[c]["bandwidth_hz"][lag.label(i)]
            assert f3 == pytest.approx(rep, rel=0.01), (c, i, f3, rep)


def test_settled_step_by_hand(kit, bench):
    """The settled frame's dV against dI tint / C_int (within 6 %: the zero-light detector bias, 87 uV at IHP ff
    against 31 uV lit in this bench's DC points, is 0.06 nA of a 1.2 nA step; a factor of 2 fails), and within
    1 % once the detector bias's share is taken off (the loop carries I + V(det)/Rdet: V(det) from the bench's
    DC points);
    each step's sign; the frames before a step settled from the DC start; the segment's last frame settled."""
    p, figs = bench["params"], bench["figs"]
    tint, cint = p["inputs"]["tint"], p["inputs"]["cint"]
    for c in bench["corners"]:
        f = figs[c]
        for key, dv in f["dv_v"].items():
            a, b = (0.0 if x == "0" else float(x[:-1]) * 1e-9 for x in key.split("->"))
            hand = (b - a) * tint / cint
            vd = f["vdet_v"]
            hand_bias = (b - a + (vd[lag.label(b)] - vd[lag.label(a)]) / lag.RDET) * tint / cint
            print(f"{kit['name']} {c} {key}: dV {dv * 1e3:.3f} mV, hand {hand * 1e3:.3f} ({dv / hand - 1:+.2%}), "
                  f"with V(det) {hand_bias * 1e3:.3f} ({dv / hand_bias - 1:+.2%}); residual {f['residual_pct'][key]}")
            assert np.sign(dv) == np.sign(b - a)
            assert dv == pytest.approx(hand, rel=0.06)
            assert dv == pytest.approx(hand_bias, rel=0.01)
            assert not dv == pytest.approx(2 * hand, rel=0.06) and not dv == pytest.approx(hand / 2, rel=0.06)
            assert not dv == pytest.approx(-hand, rel=0.06)
            done = f["frames_to"][key][99] is not None
            if f["residual_pct"][key] is not None and done:     # the last frame at the level's DC-started frame
                assert abs(f["residual_pct"][key]) < 1.0
        for case in lag.cases(p):
            v = f["v_frames_v"][case["key"]]
            step = max(abs(f["dv_v"][s[0]]) for s in case["steps"])
            # the transient's own scatter is a few uV a frame (IHP tt: 2.3 uV over the first frames of the
            # 240 mV step, 0.5 uV of the 25 mV one)
            assert np.ptp(v[:lag.PRE]) < 1e-3 * step
            for key, first, last, a, b in case["steps"]:
                if f["frames_to"][key][99] is not None:   # a step that settled within its segment is flat
                    assert abs(v[last] - v[last - 1]) < 1e-3 * abs(f["dv_v"][key])


def test_lag_against_the_single_pole(kit, bench):
    """The single-pole estimate at the step's slower end (its lower current's bandwidth) within a factor of 3 of
    the measured lag, and the measured lag between the estimates at the two ends' poles (2 points of margin):
    the loop's pole follows its current. The rising steps start slow and sit within 20 % of the slow-end
    estimate; 12.3 -> 1.2 nA moves most of its way while the loop is fast (1.4 x below it on IHP, tt and ff)."""
    figs = bench["figs"]
    for c in bench["corners"]:
        f = figs[c]
        for key, got in f["lag_pct"].items():
            slow, fast = f["hand_pct"][key], f["hand_fast_pct"][key]
            print(f"{kit['name']} {c} {key}: lag {got:.2f} %, single pole {slow:.2f} % at {f['hand_pole_hz'][key]:.4g} Hz "
                  f"(x{slow / got:.2f}; {f['hand_start_pct'][key]:.2f} % at the window's start), fast end {fast:.2f} %")
            assert 1 / 3 < slow / got < 3
            assert fast - 2 <= got <= slow + 2
            if key.startswith("0") or key == lag.step_key(lag.LO, lag.HI):
                assert slow / got == pytest.approx(1, abs=0.2)


def test_bandwidth_rises_with_current(kit, bench):
    """0 < 1.2 < 12.3 < 55 nA; from 1.2 to 12.3 nA the bandwidth goes with the current to a power of 1.65-1.8
    (reports/<kit>/noise.md; the loop's gm and its gain gm Rdet both follow the current in weak inversion); its DC
    transfer near 1 when lit."""
    for c in bench["corners"]:
        f = bench["figs"][c]
        bw = [f["bandwidth_hz"][lag.label(i)] for i in lag.LEVELS]
        assert all(x < y for x, y in zip(bw, bw[1:])), bw
        k = np.log(bw[2] / bw[1]) / np.log(lag.LEVELS[2] / lag.LEVELS[1])
        print(f"{kit['name']} {c}: bandwidth {dict(zip(map(lag.label, lag.LEVELS), bw))} Hz, exponent {k:.2f}")
        assert 1.3 < k < 2.3
        assert all(abs(f["dc_gain"][lag.label(i)] - 1) < 0.02 for i in lag.LEVELS[1:])


def test_values_take_the_worst_step_and_corner(kit, bench):
    figs = bench["figs"]
    row, v, detail = lag.values(figs)
    assert row == "lag" and any(r["id"] == "lag" for r in spec.rows())
    worst = max(x for f in figs.values() for x in f["lag_pct"].values())
    least = min(x for f in figs.values() for x in f["lag_pct"].values())
    assert v == worst and v > least
    assert figs[detail["worst"]["corner"]]["lag_pct"][detail["worst"]["step"]] == v


def test_bad_corner_is_one_line(sky130, tmp_path):
    params = flow.load_params(sky130, "cell")
    with pytest.raises(VamatchError, match="unknown corner 'xx'"):
        lag.run(sky130, params, ["tt", "xx"], tmp_path)
    with pytest.raises(VamatchError):
        kits.load("nokit")
