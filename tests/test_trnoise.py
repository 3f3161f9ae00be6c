"""The channel's transient noise (benches/trnoise.py, spec noise_e): the flattened netlist and its sources,
the frame schedule, ngspice's trnoise conventions measured from a waveform's PSD, kT/C through a kit switch,
bit-for-bit draws in a fresh PID namespace (both kits). The frames bench itself runs in
tests/test_channel_noise.py: the committed long form (tests/cases/trnoise_<kit>.csv, 21 frames) reproduced in
its first frame, bit for bit, before its sigma is taken; that frame again from the raw and its level by hand."""
import math
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from vamatch import VamatchError, flow
from vamatch.benches import trnoise as tn
from vamatch.sizing.cell import cap_value

KTC_CYCLES = 200


@pytest.fixture(scope="module")
def chan(kit):
    return flow.load_params(kit, "channel")


@pytest.fixture(scope="module")
def flat(kit, chan):
    return tn.flatten(kit, flow.blocks.get("channel").netlist(kit, chan))


def run_dir(kit, name):
    d = flow.new_run(None, f"{kit['name']}-trnoise-{name}")
    return d


def test_flatten(kit, chan, flat):
    """Every kit device of the hierarchy once per instance, nets named by path, the classes of the brief."""
    ports, els = flat
    net = flow.blocks.get("channel").netlist(kit, chan)
    subs = tn.parse(net)
    cell = len(subs["cmi_cell"][1])
    amp = len(subs["tdi_amp"][1])
    az = len(subs["tdi_az"][1]) - 4 - 1          # its four cells and its amplifier are calls
    sub = len(subs["chan_sub"][1]) - 1
    bias = len(subs["chan_bias"][1])
    assert len(els) == 2 * (4 * cell + az + amp) + sub + amp + bias
    by = {e["path"]: e for e in els}
    assert len(by) == len(els)
    mr = by["xs.x1.xmr"]
    assert mr["nets"][:3] == ["xs.out1", "rst1", "vss"]          # a port: the stage's net
    assert by["xr.x4.xmn1"]["nets"][2] == "rdet4"              # the replica's open input
    cls = {p: tn.classify(kit, ports, e) for p, e in by.items()}
    assert cls["xs.x1.xmr"] == "switch" and cls["xs.xmco"] == "switch" and cls["xd.xmi1p"] == "switch"
    assert cls["xs.xa.xmnz"] == "switch"                       # the triode nulling device: gate on vdda
    assert cls["xs.x1.xmn1"] == "active" and cls["xb.xmbp0"] == "active" and cls["xd.xa.xmp1"] == "active"
    assert cls["xs.x1.xmrd"] is None and cls["xs.x1.xmdn"] is None and cls["xs.xa.xmdp"] is None
    assert cls["xs.x1.xc1"] is None                            # a MIM
    with pytest.raises(VamatchError):
        tn.flatten(kit, net.replace(f" {kit['cap']['model']} ", " nosuchcap ", 1))
    with pytest.raises(VamatchError):
        tn.flatten(kit, net, top="nosuch")


def test_schedule(kit, chan, flat):
    """Each frame is the first shifted by TF; where a gate ends a frame at another level than it starts, the
    opening edges come first, the closing ones TEDGE + TGAP later."""
    _, els = flat
    pwl, reads, tf = tn.schedule(kit, chan, els, 3)
    assert tf == tn.frame_period(chan) and tf > reads[0]
    assert reads == pytest.approx([reads[0] + j * tf for j in range(3)], abs=1e-15)
    one = dict(tn.frame_sources(chan))

    def pts(net):
        v = [float(x) for x in pwl[net][4:-1].split()]
        return list(zip(v[::2], v[1::2]))
    for net, p0 in one.items():
        p = pts(net)
        f2 = [(t - 2 * tf, v) for t, v in p if t > 2 * tf + 2 * (5e-9 + 5e-9) - 1e-15]
        assert np.allclose(f2, p0[1:], rtol=0, atol=1e-12), net
    # az (NMOS, closes) after azb (NMOS, opens) and azp (PMOS, opens) at the boundary
    t_az = [t for t, v in pts("az") if tf <= t < tf + 1e-7]
    t_azb = [t for t, v in pts("azb") if tf <= t < tf + 1e-7]
    assert min(t_az) > max(t_azb)


def test_bad_input(kit, chan, tmp_path, monkeypatch):
    with pytest.raises(VamatchError, match="frame count"):
        tn.run(kit, chan, "tt", "zero", tn.MIN_FRAMES - 1, tmp_path)
    with pytest.raises(VamatchError, match="frame count"):
        tn.run(kit, chan, "tt", "zero", 3.5, tmp_path)
    with pytest.raises(VamatchError, match="noise case"):
        tn.run(kit, chan, "tt", "four_55n", tn.MIN_FRAMES, tmp_path)
    with pytest.raises(VamatchError, match="corner"):
        tn.run(kit, chan, "xx", "zero", tn.MIN_FRAMES, tmp_path)
    with pytest.raises(VamatchError, match="cycles"):
        tn.ktc(kit, flow.load_params(kit, "cell"), "tt", tn.NT_SWITCH, 2, tmp_path)
    monkeypatch.setattr(tn.shutil, "which", lambda name: None)
    with pytest.raises(VamatchError, match="unshare"):
        tn.isolated(kit, "* nothing\n.end\n", tmp_path)


def test_pooled_stats(kit, chan):
    """Streams pooled by hand: each stream's settling frames dropped, one mean, ddof 1; one stream is stats();
    a stream's settling frames do not count (a huge first frame changes nothing)."""
    rng = np.random.default_rng(13)
    s = [list(rng.normal(0.6, 1e-3, 21)) for _ in range(3)]
    s[1][0] = 5.0
    got = tn.pooled_stats(s, chan)
    x = np.concatenate([np.asarray(v[tn.SETTLE:]) for v in s])
    assert got["n_stats"] == len(x) == 3 * (21 - tn.SETTLE) and got["streams"] == 3
    assert got["sigma_v"] == pytest.approx(x.std(ddof=1), rel=1e-12)
    assert got["e"] == pytest.approx(got["sigma_v"] * tn.ctdi(chan) / (4 * tn.Q), rel=1e-12)
    assert got["band"] == tn.band(len(x))
    one = tn.pooled_stats(s[:1], chan)
    assert one["sigma_v"] == pytest.approx(tn.stats(s[0], chan)["sigma_v"], rel=1e-12)
    with pytest.raises(VamatchError):
        tn.pooled_stats([s[0][:tn.SETTLE + 1]], chan)


def test_band():
    lo, hi = tn.band(21)
    assert lo == pytest.approx(1 - 1.96 / math.sqrt(40)) and hi == pytest.approx(1 + 1.96 / math.sqrt(40))
    assert tn.within(1.0, (lo, hi)) and tn.within(lo + 1e-9, (lo, hi)) and not tn.within(lo - 1e-9, (lo, hi))
    assert not tn.within(hi + 1e-9, (lo, hi))


def test_calibration(sky130):
    """ngspice's conventions from one run's waveforms (Welch PSD): white 2 NA^2 NT one-sided, 1/f
    2 NAMP^2 NT (2 pi f NT)^-alpha with the asked slope. Measured 1.97 and 1.88 (alpha 1), slope -1.017.
    A convention off by 2 (NA^2 NT, or 4 NA^2 NT) fails."""
    c = tn.calibrate(sky130, run_dir(sky130, "cal"))
    assert c["white"] == pytest.approx(tn.CAL_WHITE, rel=0.10)
    assert c["flicker"] == pytest.approx(tn.CAL_FLICKER, rel=0.15)
    assert c["slope"] == pytest.approx(-c["alpha"], abs=0.05)
    for wrong in (tn.CAL_WHITE / 2, tn.CAL_WHITE * 2):
        assert c["white"] != pytest.approx(wrong, rel=0.10)


@pytest.fixture(scope="module")
def ktc(kit):
    """The cell's MR on its MIM: at 4 k T Ron (stream 0, twice: bit for bit), the gain from it, and the
    gained source on other draws (stream 1)."""
    cell = flow.load_params(kit, "cell")
    a = tn.ktc(kit, cell, "tt", tn.NT_SWITCH, KTC_CYCLES, run_dir(kit, "ktc-a"))
    b = tn.ktc(kit, cell, "tt", tn.NT_SWITCH, KTC_CYCLES, run_dir(kit, "ktc-b"))
    g = 1 / a["ratio"]
    c = tn.ktc(kit, cell, "tt", tn.NT_SWITCH, KTC_CYCLES, run_dir(kit, "ktc-c"), stream=1, gain=g)
    return a, b, c


def test_ktc(kit, ktc):
    """sqrt(kT/C) by hand (C of the kit's MIM model), the held voltage's sigma against it: at 4 k T Ron the
    series source leaves 0.64 .. 0.71 (both kits, NT 0.25 .. 2 ns: the opening edge, see KTC in the module),
    outside the band; gained by 1 / that ratio (from stream 0), other draws (stream 1) land inside it."""
    a, _, c = ktc
    cell = flow.load_params(kit, "cell")
    cap = cell["cap"]["m"] * cap_value(kit["cap"], cell["cap"]["w"], cell["cap"]["l"])
    assert a["ktc_v"] == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / cap), rel=1e-6)
    h = np.array(a["held_v"])
    assert a["sigma_v"] == pytest.approx(h.std(ddof=1), rel=1e-9)
    assert 2e3 < a["ron_ohm"] < 5e3 and 0.5e-9 < a["rc_s"] < 2e-9
    assert not tn.within(a["ratio"], a["band"]) and 0.55 < a["ratio"] < 0.8
    assert tn.within(c["ratio"], c["band"]), c["ratio"]


def test_reproducible(kit, ktc):
    """The same deck in a fresh PID namespace draws the same to the last bit (held values and raw bytes);
    stream 1 (another PID) draws others."""
    a, b, c = ktc
    assert a["held_v"] == b["held_v"]
    wa, wb = (RawRead(str(Path(x["run_dir"]) / "ktc.raw"), verbose=False) for x in (a, b))
    for n in ("time", "v(top)"):        # the raws differ in their Date line only
        x, y = (np.asarray(w.get_wave(n)) for w in (wa, wb))
        assert x.shape == y.shape and np.array_equal(x, y), n
    assert a["held_v"] != c["held_v"]


# The frames themselves (meas against the raw, the level by hand) are checked on the runs that reproduce the
# committed long form: tests/test_channel_noise.py, test_verified_frames.
