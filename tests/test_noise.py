"""Device noise (vamatch/models/noise.py): each kit's mirror NMOS and PMOS at one moderate-inversion
point, both in one ngspice process: the bias lands on the asked current, gm agrees with the gm/ID
table and with a finite difference, the white level is thermal (gamma), flicker falls at about
-10 dB/decade, and the gate-referred density is sid / gm^2.

Measured here (tt, W = 5 um, L = 1 um, 2 uA, |VDS| = 1.5 V; white A^2/Hz, corner Hz):
  sky130 nfet gm 32.09 uS gamma 1.22 white 6.47e-25 corner 6.6e5 slope -8.8 dB/dec
         pfet gm 26.50 uS gamma 0.59 white 2.59e-25 corner 9.5e4 slope -8.3 dB/dec
  IHP    nmos gm 32.35 uS gamma 0.77 white 4.13e-25 corner 2.0e5 slope -9.8 dB/dec
         pmos gm 20.83 uS gamma 0.93 white 3.22e-25 corner 4.3e4 slope -10.8 dB/dec
(SKY130's nfet_g5v0d10v5 carries tnoimod=1 with tnoia 7.5e6, tnoib 7.2e6 against the pfet's 1.5 / 3.5:
its higher gamma is the model's. Its flicker exponents ef are 0.89 / 0.88.)"""
import json

import numpy as np
import pytest

from vamatch import VamatchError, kits
from vamatch.benches import ngspice
from vamatch.models import gmid, noise

POINT = dict(w=5.0, l=1.0, m=1, id=2e-6, vds=1.5)
WEAK = dict(POINT, id=20e-9)     # gm/ID at 0.95 .. 1.0 of each device's weak-inversion plateau
Q = 1.602176634e-19
# white / 2qI in weak inversion: shot noise says 1 (at |VDS| >> kT/q). PSP (IHP) gives it; SKY130's
# BSIM4 tnoimod=1 cards give less: its nA-level thermal noise is the model's, not the physics'.
SHOT = {"sky130": {"nfet_g5v0d10v5": 0.60, "pfet_g5v0d10v5": 0.34},
        "ihp-sg13g2": {"sg13_hv_nmos": 1.0, "sg13_hv_pmos": 1.0}}


@pytest.fixture(scope="module")
def measured(kit):
    """Both mirror devices of the kit at POINT (then at WEAK, for test_shot_noise only), one ngspice
    process: (points, results, fits, ngspice runs taken), the POINT pair first."""
    devs = [kit["mirror_n"], kit["mirror_p"]]
    pts = [dict(dev=d, **POINT) for d in devs] + [dict(dev=d, **WEAK) for d in devs]
    with ngspice.counting() as runs:
        res = noise.device_noise(kit, pts)
    fits = noise.fit(res)
    summary = [dict(p, gm=r["gm"], gm_fd=r["gm_fd"], vgs=r["vgs"], id_meas=r["id"], **fit)
               for p, r, fit in zip(pts, res, fits)]
    (runs[0] / "summary.json").write_text(json.dumps(summary, indent=1))
    return pts[:2], res[:2], fits[:2], runs, (pts[2:], res[2:], fits[2:])


def test_one_process(measured):
    pts, res, _, runs, _ = measured
    assert len(runs) == 1 and len(res) == len(pts) == 2
    for r in res:
        assert len(r["f"]) == 6 * 20 + 1 and r["f"][0] == pytest.approx(1e3) and r["f"][-1] == pytest.approx(1e9)


def test_bias_current(measured):
    pts, res, _, _, _ = measured
    for p, r in zip(pts, res):
        assert r["id"] == pytest.approx(p["id"], rel=0.01), p["dev"]
        assert r["id_op"] == pytest.approx(p["id"], rel=0.01), p["dev"]   # the model's channel current too
        assert 0 < r["vgs"] < 3.3


def test_gm_matches_gmid_table(kit, measured):
    pts, res, _, _, _ = measured
    for p, r in zip(pts, res):
        want = gmid.at_current(gmid.table(kit, p["dev"], "tt"), p["l"], p["w"] * p["m"], p["id"])["gm"]
        assert r["gm"] == pytest.approx(want, rel=0.10), p["dev"]


def test_gm_finite_difference(measured):
    """gm recomputed from two op points at |VGS| +- 1 mV in the same deck, and the ac transfer at
    fmin (terminal gm, where Cgd feed-through is nil) equal to it."""
    pts, res, _, _, _ = measured
    for p, r in zip(pts, res):
        assert r["gm_fd"] == pytest.approx(r["gm"], rel=0.02), p["dev"]
        assert r["gain"][0] == pytest.approx(r["gm_fd"], rel=1e-3), p["dev"]


def test_gamma_thermal(measured):
    pts, res, fits, _, _ = measured
    for p, r, f in zip(pts, res, fits):
        assert f["white"] == pytest.approx(4 * noise.K_B * noise.temp_k() * r["gm"] * f["gamma"], rel=1e-12)
        assert 0.4 <= f["gamma"] <= 1.5, (p["dev"], f)


def test_flicker_slope(measured):
    """In the decade where the density falls fastest below the corner, about 1/f (-10 dB/decade)."""
    pts, res, fits, _, _ = measured
    for p, r, f in zip(pts, res, fits):
        if f["slope_db_dec"] is None:      # no full decade of flicker in the sweep: then none at fmin
            assert r["sid"][0] < 2.2 * f["white"], (p["dev"], f)
            continue
        assert r["f"][0] < f["kf_corner_hz"] < r["f"][-1]
        assert -13 <= f["slope_db_dec"] <= -7, (p["dev"], f)


def test_gate_referred(measured):
    """svg is sid / gm^2 at every frequency; ngspice's own inoise is sid over the ac transfer squared,
    the same below the Cgd feed-through (the op gm lies 0.06 % (nfet) / 0.15 % (pfet) above the terminal gm on
    SKY130 at this point)."""
    pts, res, _, _, _ = measured
    for p, r in zip(pts, res):
        np.testing.assert_allclose(r["svg"], r["sid"] / r["gm"] ** 2, rtol=1e-6)
        np.testing.assert_allclose(r["svg_in"], r["sid"] / r["gain"] ** 2, rtol=1e-6)
        assert r["svg_in"][0] == pytest.approx(r["svg"][0], rel=0.01), p["dev"]


def test_shot_noise(kit, measured):
    """Weak inversion: the white level against 2 q I, an anchor that needs no gm (SHOT says what each
    kit's model gives; 1 is the physics)."""
    pts, res, fits = measured[4]
    for p, r, f in zip(pts, res, fits):
        assert r["id"] == pytest.approx(p["id"], rel=0.01)
        assert f["white"] / (2 * Q * r["id"]) == pytest.approx(SHOT[kit["name"]][p["dev"]], rel=0.10), (p["dev"], f)


def test_psp_own_noise(ihp):
    """IHP's PSP states its white level (op `sid`) and its flicker density at 1 Hz (`sfl`): the
    spectrum from 1 Hz agrees. (PSP's `fknee` is sfl / sid, the corner of an exact 1/f: right for
    the nmos, whose flicker falls at -10.0 dB/decade, 5x the measured corner for the pmos, -11.5.)"""
    pts = [dict(dev=d, **POINT) for d in (ihp["mirror_n"], ihp["mirror_p"])]
    res = noise.device_noise(ihp, pts, fmin=1.0, ppd=10, ops=("sid", "sfl"))
    for p, r, f in zip(pts, res, noise.fit(res)):
        assert r["f"][0] == pytest.approx(1.0)
        assert f["white"] == pytest.approx(r["op"]["sid"], rel=0.05), p["dev"]
        assert r["sid"][0] - f["white"] == pytest.approx(r["op"]["sfl"], rel=0.02), p["dev"]


def test_bad_points(ihp):
    with pytest.raises(VamatchError, match="not reached"):
        noise.device_noise(ihp, [dict(dev=ihp["mirror_n"], w=1, l=8, m=1, id=1.0, vds=1.5)])
    for bad in (dict(id=-1e-6), dict(vds=0), dict(w=0), dict(dev="nope")):
        with pytest.raises(VamatchError):
            noise.device_noise(ihp, [dict(dict(dev=ihp["mirror_n"], **POINT), **bad)])
    with pytest.raises(VamatchError):
        noise.device_noise(ihp, [dict(dev=ihp["mirror_n"], **POINT)], corner="xx")
