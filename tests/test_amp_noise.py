"""The channel's amplifiers' sampled noise (.noise in the loops they close, benches/amp_noise.py) and every
switch's kT/C (sizing/channel_noise.py), on each kit at tt: one ngspice process for the bench, one for the
devices' noise of the prediction.

Measured here (pytest tests/test_amp_noise.py; schematic views as committed, tt, e- of the common currency;
prediction beside; the same figures as the tt rows of reports/<kit>/noise.md):
  sky130  TDI signal 1012 (909)  replica 948 (859)  subtraction 774 (688); kT/C: reset 183, S1 61, S2 164,
          az 245, az3 226 -> these terms together 1642 e- (prediction 1488)
  IHP     TDI signal 919 (825)   replica 863 (771)  subtraction 710 (640); kT/C: reset 182, S1 62, S2 162,
          az 221, az3 212 -> 1500 e- (1358)
The amplifiers' terms are mostly broadband (the sample taken at az carries the loop's noise up to ~30 MHz,
an earlier run's figure, not re-measured; weighted NG + 4 c (1 + a) = 3.0 (SKY130; 2.8 IHP) through the read
and the four transfers); the offset storage's correlated double sampling takes out the flicker (below
10 kHz: under 0.1 % of the term's power from 1 Hz). The bench's ideal switches leave the az sample high: in a
one-off run on an earlier view (not re-measured), a noiseless 3.3 kOhm (MAZ's on-resistance, SKY130 tt) in
series took it from 182 to 170 uV (7 %)."""
import math
from pathlib import Path

import numpy as np
import pytest

from vamatch import VamatchError, flow, spec
from vamatch.benches import amp_noise as an
from vamatch.benches import ngspice
from vamatch.models import noise
from vamatch.sizing import channel_noise as cn

KT = spec.K * 300.15
Q = spec.Q
AMPS = ("amp_tdi_signal", "amp_tdi_replica", "amp_sub")


@pytest.fixture(scope="module")
def chan(kit):
    return flow.load_params(kit, "channel")


@pytest.fixture(scope="module")
def measured(kit, chan, tmp_path_factory):
    with ngspice.counting() as runs:
        m = an.run(kit, chan, "tt", run_dir=tmp_path_factory.mktemp(f"amp-noise-{kit['name']}"))
    return m, runs


@pytest.fixture(scope="module")
def predicted(kit, chan, tmp_path_factory):
    with ngspice.counting() as runs:
        p = cn.predict(kit, chan, "tt", run_dir=tmp_path_factory.mktemp(f"amp-pred-{kit['name']}"))
    return p, runs


def term(terms, name):
    return next(t for t in terms if t["name"] == name)


def noise_runs(runs):
    """The runs of the step itself: a fresh gm/ID cache (CI's) adds its table sweeps (gmid_<kit>_...)."""
    return [r for r in runs if not Path(str(r)).name.startswith("gmid_")]


def test_one_process_each(measured, predicted):
    assert len(noise_runs(measured[1])) == 1 and len(noise_runs(predicted[1])) == 1


def test_loop_gains_from_capacitors(chan, measured):
    """The loops' low-frequency gains (ac) against the capacitors: the az loops follow (1), the subtraction
    passes V_replica at -C_S / C_F = -1; with a = C_in / C_OS read from the transfer loop (1 + a), the hold's
    NG = (1 + a)(1 + C_p / C_TDI) + a C_OS / C_TDI and the read's NG3 = 2 + a C_OS / C_F."""
    c, g = cn.caps(chan), measured[0]["loop_gains"]
    assert g["a"] == pytest.approx(1, abs=1e-3) and g["z"] == pytest.approx(1, abs=1e-3)
    assert g["g"] == pytest.approx(-c["cs"] / c["cs"], rel=2e-3)
    a = g["t"] - 1
    assert 0.01 < a < c["cin"] / c["cos"]          # the pair's gate, less than its whole cgg
    assert g["h"] == pytest.approx((1 + a) * (1 + c["cp"] / c["ctdi"]) + a * c["cos"] / c["ctdi"], rel=0.01)
    assert g["r"] == pytest.approx(2 + a * c["cos"] / c["cs"], rel=0.02)


def test_one_amplifier_in_every_loop(measured):
    """inoise = onoise / |gain| is the amplifier's own: the five loops agree (1 kHz: flicker; 1 MHz: white)."""
    m = measured[0]
    for at in (m["inoise_1k"], m["inoise_1m"]):
        v = np.array(list(at.values()))
        assert v.max() / v.min() < 1.15, at


def test_cds_white_against_hand(chan):
    """A white density through two samples dt apart (weights +1, -1) against 2 S (B - sin(2 pi B dt)/(2 pi dt));
    the same samples with the sign swapped (+1, +1) give 2 S (B + ...): that one fails the formula."""
    f = np.logspace(0, 8, 161)
    s, dt = 1e-15, cn.times(chan)["dt_tdi"]
    fmax = 0.25 / dt                 # a band where the two samples are still correlated
    mag, ph = np.full(len(f), math.sqrt(s)), np.zeros(len(f))
    v2, own = cn.compose(f, [(mag, ph, 1.0, 0.0), (mag, ph, -1.0, dt)], 1.0, fmax)
    assert v2 == pytest.approx(cn.cds_white(s, dt, fmax), rel=2e-3)
    assert own == pytest.approx(2 * s * (fmax - 1), rel=1e-6)
    bad, _ = cn.compose(f, [(mag, ph, 1.0, 0.0), (mag, ph, 1.0, dt)], 1.0, fmax)
    assert bad / cn.cds_white(s, dt, fmax) > 2


def _pairwise(raw_case, chan, stage, fmin, fmax):
    """sigma^2 of a term recomputed from the raws another way: sum over sample pairs of
    w_i w_j integral |n_i||n_j| cos(phi_i - phi_j - 2 pi f (t_i - t_j)) df on a 2000-a-decade log grid
    (linear interpolation of the raws' magnitudes and unwrapped phases in log f)."""
    lp = an.loops(raw_case)
    f = raw_case["h"]["f"]
    ss = cn.samples(lp if stage != "replica" else lp, chan, cn.times(chan), stage)
    g = np.logspace(math.log10(fmin), math.log10(fmax), int(2000 * math.log10(fmax / fmin)) + 1)
    lg, lf = np.log(g), np.log(f)
    amp = [(w * np.interp(lg, lf, m), np.interp(lg, lf, np.unwrap(p)), t) for m, p, w, t in ss]
    tot = np.zeros(len(g))
    for ai, pi, ti in amp:
        for aj, pj, tj in amp:
            tot += ai * aj * np.cos(pi - pj - 2 * np.pi * g * (ti - tj))
    return float(np.trapezoid(tot, g)), float(sum(noise.integral(f, (w * m) ** 2, fmin, fmax) for m, _, w, _ in ss))


@pytest.mark.parametrize("name,stage", [("amp_tdi_signal", "signal"), ("amp_sub", "sub")])
def test_terms_recomputed_from_raw(chan, measured, name, stage):
    """Each amplifier term recomputed from the raws: the pairwise sum on another grid (within 3 %), and its
    no-CDS figure by models.noise.integral (log-trapezoid on the raw grid) sample by sample (1 %)."""
    m = measured[0]
    v2, own = _pairwise(m["raw"]["z"], chan, stage, an.FMIN, an.FMAX)
    t = term(m["terms"][0.0], name)
    assert math.sqrt(v2) == pytest.approx(t["vrms"], rel=0.03)
    assert math.sqrt(own) == pytest.approx(t["vrms_nocds"], rel=0.01)
    assert t["e"] == pytest.approx(t["vrms"] * chan["predicted"]["ctdi_f"] / (4 * Q), rel=1e-9)


def test_cds_takes_out_the_low_frequencies(chan, measured):
    """Up to 10 kHz (flicker) the offset storage's double sampling leaves < 5 % of the samples' power; with
    the az sample's sign swapped it would double it."""
    m = measured[0]
    lp = an.loops(m["raw"]["z"])
    f = m["raw"]["z"]["h"]["f"]
    ss = cn.samples(lp, chan, cn.times(chan), "signal")
    v2, own = cn.compose(f, ss, 1.0, 1e4)
    assert v2 < 0.05 * own
    flip = [(mg, p, abs(w), t) for mg, p, w, t in ss]
    v2f, _ = cn.compose(f, flip, 1.0, 1e4)
    assert v2f > own


def test_lit_case(chan, measured):
    """At 1.2 nA the outputs sit 4 I tint / C_TDI higher (the bench's op) and the terms move by < 5 %."""
    m = measured[0]
    dv = cn.shift(chan, cn.LIT)
    assert m["op"]["vout_hl"] - m["op"]["vout_hz"] == pytest.approx(dv, rel=0.01)
    assert m["op"]["vout_rl"] - m["op"]["vout_rz"] == pytest.approx(dv, rel=0.01)
    for n in AMPS:
        assert term(m["terms"][cn.LIT], n)["e"] == pytest.approx(term(m["terms"][0.0], n)["e"], rel=0.05)


def test_ktc_by_hand(chan):
    """Every kT/C against sqrt(kT/C) written out here (a factor of 2 fails each): the reset and S2 on C_int
    (within 5 % / 40 %: C_o and the island's series capacitance), S1 on the bottom plate, az as the quadratic
    form of the frozen charges (numpy), az3 on C_F; MCO, the subtraction's other switches and the static
    ones 0; the currency e = sigma_V C_TDI / (4 q)."""
    c = cn.caps(chan)
    t = {x["name"]: x for x in cn.ktc_terms(chan)}
    e = lambda v: v * c["ctdi"] / (4 * Q)
    assert t["ktc_reset"]["e"] == pytest.approx(math.sqrt(8) * math.sqrt(KT * c["cint"]) / (4 * Q), rel=0.05)
    assert t["ktc_s2"]["e"] == pytest.approx(math.sqrt(8) * math.sqrt(KT * c["cint"]) / (4 * Q), rel=0.4)
    assert t["ktc_s1"]["e"] == pytest.approx(math.sqrt(8 * KT * (c["cp"] + c["co"])) / (4 * Q), rel=0.05)
    cm = np.array([[c["ctdi"] + c["cos"] + c["cp"], -c["cos"]], [-c["cos"], c["cos"] + c["cin"]]])
    g = np.array([1.0, 1 + (c["ctdi"] + c["cp"]) / c["cos"]]) / c["ctdi"]
    assert t["ktc_az"]["vrms"] == pytest.approx(math.sqrt(2 * KT * g @ cm @ g), rel=1e-6)
    assert t["ktc_az3"]["e"] == pytest.approx(e(math.sqrt(KT * (2 * c["cs"] + c["cin"])) / c["cs"]), rel=1e-6)
    assert 0.8 < t["ktc_az3"]["vrms"] / math.sqrt(2 * KT / c["cs"]) < 1.25
    for n in ("ktc_mco", "ktc_sub_other", "ktc_g2_static"):
        assert t[n]["e"] == 0 and not t[n]["kept"]
    for x in t.values():
        assert x["e"] == pytest.approx(e(x["vrms"]), rel=1e-9)


def test_agreement_with_prediction(kit, measured, predicted):
    """.noise against the prediction at tt within 20 % (noise_agreement) for each amplifier term, and a
    prediction just past it fails the same check."""
    m, p = measured[0]["terms"][0.0], predicted[0][0.0]["terms"]
    for n in AMPS:
        err = an.agreement(m, p, n)
        assert spec.check("noise_agreement", err, kit["name"]), (n, err)
        assert term(p, n)["band"] == term(m, n)["band"] == [cn.FMIN, cn.FMAX]
    assert spec.check("noise_agreement", 19.9, kit["name"])
    assert not spec.check("noise_agreement", 20.1, kit["name"])
    assert not spec.check("noise_agreement", -20.1, kit["name"])
    mm = term(m, "amp_tdi_signal")["e"]
    assert not spec.check("noise_agreement", an.agreement(m, [dict(name="amp_tdi_signal", e=1.201 * mm)]),
                          kit["name"])


def test_prediction_terms(predicted, chan):
    p = predicted[0]
    names = [t["name"] for t in p[0.0]["terms"]]
    assert names[:3] == list(AMPS) and len(names) == len(set(names))
    assert p[0.0]["total_e"] == pytest.approx(math.sqrt(sum(t["e"] ** 2 for t in p[0.0]["terms"])), rel=1e-12)
    tm = p["times"]
    assert tm["dt_tdi"] == pytest.approx(tm["az3"] - tm["az"]) and 0 < tm["dt_sub"] < tm["dt_tdi"] < tm["dt_rep"]


def test_bad_input(kit, chan, tmp_path):
    with pytest.raises(VamatchError):
        cn.shift(chan, -1e-9)
    with pytest.raises(VamatchError):
        cn.fine_grid(10.0, 1.0, 1e-6)
    with pytest.raises(VamatchError):
        an.run(kit, chan, "nocorner", run_dir=tmp_path)
    with pytest.raises(VamatchError):
        cn.caps(dict(chan, predicted={}))
