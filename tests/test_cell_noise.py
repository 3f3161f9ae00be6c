"""The input loop's noise (issue 13): the CMI cell's .noise bench (benches/cell_noise.py) and its hand
prediction (sizing/cell_noise.py), on the committed cell view, tt, both kits.

Measured here (pytest tests/test_cell_noise.py; committed views, tt; Q_cell from 1 Hz in e- rms at
0 / 1.2 / 12.3 / 25 / 55 nA):
  sky130   71 /  901 / 2314 / 2705 / 2861   prediction -2.2 / +0.9 / +1.7 / +1.5 / +0.7 %
  IHP     123 / 1168 / 2554 / 2815 / 2995   prediction +12.7 / +3.1 / +0.5 / -0.3 / -0.6 %
The bench takes one ngspice process a kit, the prediction one more."""
import math

import numpy as np
import pytest
from scipy.special import sici
from spicelib import RawRead

from vamatch import VamatchError, flow, spec
from vamatch.benches import cell_noise as bench
from vamatch.benches import ngspice
from vamatch.models import noise
from vamatch.sizing import cell_noise

Q, KT = spec.Q, noise.K_B * noise.temp_k()
# white drain-current noise / 2qI of each kit's devices in weak inversion (tests/test_noise.py measures it:
# SKY130's BSIM4 tnoimod=1 cards give less than shot noise, IHP's PSP gives it)
SHOT = {"sky130": (0.60, 0.34), "ihp-sg13g2": (1.0, 1.0)}
AGREE = 20.0                    # the spec's noise_agreement limit, %


@pytest.fixture(scope="module")
def measured(kit):
    """The committed cell view through the bench at tt (one ngspice process) and the prediction."""
    params = flow.load_params(kit)
    with ngspice.counting() as runs:
        res = bench.run(kit, params, "tt")
    pred = cell_noise.predict(kit, params, res, "tt")
    return params, res, pred, runs


def test_one_process(measured):
    _, res, _, runs = measured
    assert len(runs) == 1
    assert res["currents"] == [0.0] + list(spec.bench()["inputs"])
    for r in res["raw"]:
        assert r["f"][0] == pytest.approx(1.0) and r["f"][-1] == pytest.approx(1e8)
        assert len(r["f"]) == 8 * bench.PPD + 1


def test_operating_point(measured):
    """The loop carries the photocurrent (out's copy within 3 %) and, at zero input, V(det) / R."""
    _, res, _, _ = measured
    for i, r in zip(res["currents"], res["raw"]):
        want = i + r["v_det"] / bench.RDET
        assert r["i_out"] == pytest.approx(want, rel=0.03, abs=0), (i, r["i_out"], r["v_det"])
        assert r["op"]["MN1"]["id"] == pytest.approx(want, rel=0.01, abs=0)


def _raw(path, name):
    w = RawRead(str(path), verbose=False)
    return np.abs(np.real(w.get_wave("frequency"))), np.abs(w.get_wave(name))


def _box_int(x):
    """Integral of sinc^2 from 0 to x (exact: Si(2 pi x) / pi - sin^2(pi x) / (pi^2 x))."""
    x = np.asarray(x, float)
    return sici(2 * np.pi * x)[0] / np.pi - np.sin(np.pi * x) ** 2 / (np.pi ** 2 * x)


def test_q_recomputed(measured):
    """Q_cell from 1 Hz recomputed from the raw on its own grid: the density piecewise constant (the
    geometric mean of each interval's ends) against the window's exact weight over that interval, tint times
    the difference of the integral of sinc^2; within 3 % of the bench's figure (another quadrature of
    the same raw)."""
    _, res, _, _ = measured
    tint = res["tint"]
    for i, k in zip(res["currents"], range(len(res["currents"]))):
        f, a = _raw(f"{res['run_dir']}/noise_{k}.raw", "onoise_spectrum")
        s = a ** 2
        w = tint * np.diff(_box_int(f * tint))
        q = math.sqrt(np.sum(np.sqrt(s[:-1] * s[1:]) * w)) / Q
        assert q == pytest.approx(res["figs"][bench.label(i)]["q_e"]["1"], rel=0.03), i


def test_white_by_hand(kit, measured):
    """At 12.3 nA and 20 kHz (above the devices' flicker, below the loop's pole) the density is the
    devices' shot noise 2qI (SHOT of it) through the loop: the pair and the mirror over (gms R)^2, MP3
    and MP1 directly, gms = gm + gmb of MN1 from the op. Within [0.6, 1.3] (measured 1.09 SKY130, 0.77 IHP:
    PSP's moderate inversion at gm/ID 25 gives less than shot noise): half or twice the density fails."""
    _, res, _, _ = measured
    k = res["currents"].index(12.3e-9)
    r, i = res["raw"][k], res["currents"][k]
    gms_r = (r["op"]["MN1"]["gm"] + r["op"]["MN1"]["gmb"]) * bench.RDET
    kn, kp = SHOT[kit["name"]]
    # the loop passes its devices' noise as it passes the detector's current: |i_out / i_det|^2 of the ac run
    # at 20 kHz (the noise-sized loop's pole lies near there at 12.3 nA)
    h2 = np.interp(math.log(2e4), np.log(r["fa"]), np.abs(r["h"]) ** 2)
    hand = 2 * Q * i * ((2 * kn + 2 * kp) / gms_r ** 2 + kp * (1 + (1 + 1 / gms_r) ** 2)) * h2
    s = math.exp(np.interp(math.log(2e4), np.log(r["f"]), np.log(r["s_out"])))
    assert 0.6 <= s / hand <= 1.3, s / hand


def test_window():
    """A white density S through the window gives S tint / 2 (Parseval over tint), and box is tint^2 at DC."""
    tint, s = 10e-6, 1e-26
    f = np.geomspace(1e-3, 1e10, 14 * 10 + 1)
    q2 = bench.window_q2(f, np.full_like(f, s), tint, 1e-3)
    assert q2 / (s * tint / 2) == pytest.approx(1.0, rel=0.01)
    assert not q2 / (2 * s * tint / 2) == pytest.approx(1.0, rel=0.01)
    assert noise.box(np.array([1e-3]), tint)[0] / tint ** 2 == pytest.approx(1.0, rel=1e-9)


def test_detector_own_noise(measured):
    """The detector's own noise (2qI + 4kT/R) over the window: at 55 nA, where the loop passes the
    window, the .noise figure (the noisy shunt's share plus 2qI through the same transfer) within 5 % of the
    hand formula sqrt((2qI + 4kT/R) tint / 2), and the hand formula's density doubled or halved fails;
    at zero input the loop (under a Hz at tt) passes little of it. The noisy run's share at the sweep's start is
    4kT/R |i_out / i_det|^2 of the ac run."""
    _, res, _, _ = measured
    tint = res["tint"]
    for i in res["currents"]:
        fg = res["figs"][bench.label(i)]
        assert fg["det_shunt_ratio"] == pytest.approx(1.0, abs=1e-3), i
        assert fg["det_hand_e"] == pytest.approx(math.sqrt((2 * Q * i + 4 * KT / bench.RDET) * tint / 2) / Q, rel=1e-9)
    # at 55 nA the hand density through the loop's transfer as ac measures it (the noise-sized loop's pole,
    # near the window's band there, takes ~10 %): within 5 %, the density doubled or halved fails
    k = res["currents"].index(55e-9)
    r, fg = res["raw"][k], res["figs"]["55n"]
    dens = (2 * Q * 55e-9 + 4 * KT / bench.RDET) * np.abs(r["h"]) ** 2
    hand = bench.electrons(bench.window_q2(r["fa"], dens, tint, 1.0))
    assert fg["det_e"] == pytest.approx(hand, rel=0.05)
    for x in (2, 0.5):
        assert not fg["det_e"] == pytest.approx(hand * math.sqrt(x), rel=0.05)
    assert fg["det_e"] <= fg["det_hand_e"] * 1.01          # a loop passes no more than all of it
    assert res["figs"]["0"]["det_e"] < 0.05 * res["figs"]["0"]["det_hand_e"]


def test_fmin(measured):
    """Q_cell from 1 Hz, 10 Hz and 1/T (T = 40 x 15 us) falls in that order, and the part between 1 Hz and
    1/T is the density times tint^2 there (sinc(f tint) >= 0.9995): a log-trapezoid of the raw's own
    points, within 3 %."""
    _, res, _, _ = measured
    tint, hi = res["tint"], 1 / bench.SPAN
    for i, r in zip(res["currents"], res["raw"]):
        q = res["figs"][bench.label(i)]["q_e"]
        assert q["1"] > q["10"] > q[f"{hi:g}"], (i, q)
        sel = r["f"] <= hi
        f, s = r["f"][sel], r["s_out"][sel]
        part = np.trapezoid(s * f, np.log(f)) * tint ** 2      # up to the last point below 1/T
        part += s[-1] * (hi - f[-1]) * tint ** 2
        assert (q["1"] ** 2 - q[f"{hi:g}"] ** 2) * Q ** 2 / part == pytest.approx(1.0, rel=0.03), i


def test_bandwidth(measured):
    """The loop's -3 dB rises with the current; at 1.2 nA (gms R = 0.03-0.05) the hand pole gms R / (2 pi tau)
    is within 25 % of the ac (measured +5.9 % SKY130, +15.5 % IHP), and the nodal model's DC transfer matches
    the ac's within 3 % at every bench input (IHP 1.2 nA: 0.983 against 0.997)."""
    _, res, pred, _ = measured
    bw = [res["figs"][bench.label(i)]["bw_hz"] for i in res["currents"]]
    assert all(b is not None for b in bw) and all(a < b for a, b in zip(bw, bw[1:])), bw
    assert pred["1.2n"]["bw_formula_hz"] == pytest.approx(res["figs"]["1.2n"]["bw_hz"], rel=0.25)
    for i in res["currents"][1:]:
        assert pred[bench.label(i)]["h0"] == pytest.approx(res["figs"][bench.label(i)]["h0"], rel=0.03), i


def test_prediction_agreement(kit, measured):
    """The hand prediction of Q_cell (from 1 Hz) within the spec's 20 % (noise_agreement) at zero input and
    every bench input, tt; a value just past the limit, either sign, fails the same check."""
    _, res, pred, _ = measured
    err = cell_noise.errors(pred, res)
    for k, e in err.items():
        assert spec.check("noise_agreement", 100 * e, kit["name"]), (k, e)
    assert spec.check("noise_agreement", AGREE, kit["name"])
    assert not spec.check("noise_agreement", AGREE + 0.01, kit["name"])
    assert not spec.check("noise_agreement", -(AGREE + 0.01), kit["name"])
    assert set(pred["1.2n"]["share"]) == set(cell_noise.GROUPS)
    assert sum(pred["1.2n"]["share"].values()) == pytest.approx(1.0, rel=1e-4)   # log-log interpolation of each part


def test_bad_input(ihp):
    params = flow.load_params(ihp)
    with pytest.raises(VamatchError, match="currents"):
        bench.run(ihp, params, "tt", currents=[-1e-9])
    with pytest.raises(VamatchError):
        bench.run(ihp, params, "xx")
    with pytest.raises(VamatchError, match="outside the sweep"):
        bench.window_q2(np.geomspace(1, 1e8, 9), np.ones(9), 1e-5, 0.1)
    with pytest.raises(VamatchError, match="from a bench run at ff"):
        cell_noise.predict(ihp, params, {"corner": "ff"}, "tt")
