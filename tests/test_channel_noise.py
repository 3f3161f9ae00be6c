"""The channel's input-referred noise (issue 13), on each kit, at the table's corners: the .noise part (the
input loops with the detectors' noiseless shunts, the amplifiers in the loops they close, every switch's
kT/C), the transient with trnoise sources sized from .noise (the brief's short form: a frame count whose band
is stated), the hand prediction, and the rows noise_e_sch and noise_agreement recorded as measured.

The composition is recomputed here from the parts (a term counted twice, a factor of 2 in the four-cell
referral, or the flicker below the transient's span left out fails), the recorded row from the per-corner
figures (min taken for max fails), and the agreement from the prediction and the measurement."""
import math

import pytest

import corners as held
from vamatch import cli, flow, spec
from vamatch.benches import cell_noise


@pytest.fixture(scope="module")
def chan(kit):
    return flow.load_params(kit, "channel")


@pytest.fixture(scope="module")
def noise(kit, chan):
    return flow.noise_channel(kit, params=chan, corners=flow.corners(kit), transient=flow.transient_noise(corners=("tt",)))


def test_every_corner_and_case(kit, noise):
    assert list(noise["corners"]) == flow.corners(kit)
    for c, fig in noise["corners"].items():
        assert set(fig) == {"0", cell_noise.label(flow.NOISE_LIT)}, c


def test_noise_benches_prove_their_corners(kit, noise, tmp_path):
    """The .noise benches at each table corner and the transient at tt: the readings each recorded move
    ff > tt > ss, every deck of the run reads as a table corner and each corner is read, and a copy of each
    that loads another corner's models is refused (tests/corners.py)."""
    cs = flow.corners(kit)
    for part in ("cell", "amplifiers"):
        held.recorded(kit, {c: {"corner_probe": noise["corner_probe"][c][part]} for c in cs}, cs, part)
    held.decks(kit, noise["run"], cs, tmp_path)
    for c, tr in noise.get("transient", {}).items():
        for key, t in tr.items():
            assert held.nearest_corner(kit, t["corner_probe"], tmp_path) == c, (c, key)


def test_noise_part_is_the_sum_of_its_terms(noise):
    """Four independent signal cells give Q_cell / 2 (sqrt 4 over 4 detectors' gain); the amplifier and kT/C
    terms add in power; the per-cell figure is the same sigma through one cell's gain (4 x)."""
    for c, fig in noise["corners"].items():
        for key, f in fig.items():
            assert f["cells_e"] == pytest.approx(f["q_cell_e"]["1"] / 2, rel=1e-12)
            total = math.sqrt(f["cells_e"] ** 2 + sum(e * e for e in f["terms_e"].values()))
            assert f["noise_e"] == pytest.approx(total, rel=1e-9), (c, key)
            assert f["noise_e"] > max([f["cells_e"]] + list(f["terms_e"].values()))
            assert f["per_cell_e"] == pytest.approx(4 * f["noise_e"], rel=1e-12)
            # every term the channel has is there: three amplifiers and the switches' kT/C
            assert {"amp_tdi_signal", "amp_tdi_replica", "amp_sub", "ktc_reset", "ktc_az", "ktc_az3"} <= set(f["terms_e"])


def test_the_lit_loop_is_louder_than_the_dark_one(noise):
    """With light the loop carries current and its noise through the shunt rises (zero input: a few-Hz loop)."""
    for c, fig in noise["corners"].items():
        lit = fig[cell_noise.label(flow.NOISE_LIT)]
        assert lit["cells_e"] > 2 * fig["0"]["cells_e"], c
        # the detector's own noise beside it (not counted): its shot noise rises with the light
        assert lit["detector_own_e"] > fig["0"]["detector_own_e"]


def test_transient_and_the_flicker_below_its_span(noise):
    for c, fig in noise["corners"].items():
        for key, f in fig.items():
            if "transient_e" not in f:
                continue
            row = math.sqrt(f["transient_e"] ** 2 + f["cells_below_span_e"] ** 2)
            assert f["transient_row_e"] == pytest.approx(row, rel=1e-9)
            assert f["row_e"] == pytest.approx(max(row, f["noise_e"]), rel=1e-12)
            assert f["frames"] >= 2


def test_transient_reference_is_this_circuit(kit, noise):
    """The committed long form's frames were reproduced here bit for bit (benches/trnoise.reproduce) before
    its sigma was taken; the sigma and e recomputed from the committed frames by hand."""
    import numpy as np
    from vamatch.benches import trnoise as tn
    ref = flow.noise_reference(kit)
    tr = noise["transient"]["tt"]
    c_tdi = noise["ctdi_f"]
    for key, t in tr.items():
        assert t["reference"] and t["verified_frames"] >= 1
        # every stream's frames after its settling frame, pooled about one mean
        v = np.concatenate([np.asarray(s[1:]) for s in t["streams_v"]])
        e = v.std(ddof=1) * c_tdi / (4 * spec.Q)
        assert t["e"] == pytest.approx(e, rel=1e-9)
        assert t["frames"] == len(v) >= 20 and t["band"] == list(tn.band(len(v)))
        assert t["streams_v"] in ref.values() and t["v_out_v"] == t["streams_v"][0]


def test_rows_recorded_as_measured(kit, noise):
    m = spec.measured()
    got = m[(kit["name"], "noise_e_sch")]
    every = [f["row_e"] for fg in noise["corners"].values() for f in fg.values()]
    assert got["value"] == pytest.approx(max(every), rel=1e-12)          # the worst, not the best
    assert got["value"] > min(every) or len(set(every)) == 1
    assert got["detail"]["worst"] == " ".join(noise["worst"])
    ag = m[(kit["name"], "noise_agreement")]
    assert ag["value"] == pytest.approx(noise["agreement_pct"], rel=1e-12)
    assert abs(ag["value"]) == pytest.approx(max(abs(v) for v in noise["agreement"].values()), rel=1e-12)
    # the verdicts as the table gives them
    assert spec.check("noise_e_sch", got["value"], kit["name"]) == (got["value"] <= 1000)


def test_agreement_against_the_prediction(kit, noise):
    """The .noise part (and the transient, over its own band) against the hand prediction: within the brief's
    20 %, recomputed here from the two figures."""
    c0 = "tt"
    pr = noise["predicted"]
    for key, f in noise["corners"][c0].items():
        err = (pr["1"][key]["noise_e"] / f["noise_e"] - 1) * 100
        assert noise["agreement"][f"noise {key}"] == pytest.approx(err, rel=1e-9)
        assert spec.check("noise_agreement", err, kit["name"]), (key, err)
        assert not spec.check("noise_agreement", 20.01 * (1 if err >= 0 else -1), kit["name"])


def test_report(kit, chan, noise):
    lag = {"figs": {"tt": {"lag_pct": {"a": 1.0}, "bandwidth_hz": {"0": 1.0}}}}
    text = __import__("vamatch.blocks.channel", fromlist=["x"]).noise_report(kit, chan, noise, lag, flow.corners(kit), "CI")
    for c in flow.corners(kit):
        assert f"| {c} | 0A |" in text
    assert "noise_agreement" in text and "detector's own" in text


def test_committed_report_is_reproduced(kit, chan, noise, lag_bench):
    """reports/<kit>/noise.md is what today's code writes: rendered here from this run's .noise part, its
    transient (the committed 21-frame long form, whose first frame this circuit reproduces bit for bit) and the
    input loop's lag (conftest's lag_bench), every line equals the committed one but the header's command."""
    from committed import report, stale_lines
    from conftest import REPORT_CMDS
    cmd = REPORT_CMDS["noise"].format(kit=kit["name"])
    lag = {"figs": lag_bench["figs"]}
    fresh = __import__("vamatch.blocks.channel", fromlist=["x"]).noise_report(kit, chan, noise, lag,
                                                                              flow.corners(kit), "CI")
    d = stale_lines(report(kit, "noise.md"), fresh, cmd)
    assert not d, f"reports/{kit['name']}/noise.md is stale (re-run `{cmd}`): " + "; ".join(map(str, d[:6]))


def test_frames_below_two_is_one_line(capsys):
    rc = cli.main(["bench", "channel", "--kit", "sky130", "--noise", "--frames", "1"])
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 2 and len(err) == 1 and "--frames" in err[0]


def test_streams_below_one_is_one_line(capsys):
    rc = cli.main(["bench", "channel", "--kit", "sky130", "--noise", "--frames", "21", "--streams", "0"])
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 2 and len(err) == 1 and "--streams" in err[0]


def test_verified_frames(kit, chan, noise):
    """The live frame of each case again from its raw (spicelib RawRead + numpy at the read instant) against
    the meas path, and the frame's level by hand: V_ro plus four cells' I tint on C_TDI (44 mV at 1.2 nA on
    SKY130: 4 I tint / 1080 fF of views/sky130/channel_params.yaml; a factor of 2 is 22 mV off) with the noise's
    few mV around it."""
    import numpy as np
    from vamatch.benches import trnoise as tn
    c_tdi = noise["ctdi_f"]
    for key, t in noise["transient"]["tt"].items():
        live = t["live"]
        raw = tn.raw_frames(live["raw"], live["reads_s"])
        assert raw == pytest.approx(live["v_out_v"], abs=2e-6)           # meas prints 7 digits
        i = flow.NOISE_LIT if key != "0" else 0.0
        level = chan["inputs"]["vro"] + 4 * i * chan["inputs"]["tint"] / c_tdi
        assert np.mean(t["v_out_v"]) == pytest.approx(level, abs=3e-3), key
        assert live["span_s"] == pytest.approx(live["frames"] * live["tf_s"]) and live["sources"] > 100
