"""The specification table holds every row of the brief, and the unmet list works; every
limit, corner list and bench input the code uses is the table's, and the table's are the brief's."""
import re

import pytest
import yaml

from vamatch import cli, flow, kits, spec, units
from vamatch.benches import cell as bench_cell
from vamatch.benches import ngspice
from vamatch.sizing import cell as sizing

BRIEF_ROWS = {  # row id -> the brief's figure as written
    "offset_3sigma": 10, "tdi_gain_error": 1, "nonlinearity": 10, "noise_e": 1000, "supply_current": 250,
    "tdi_amp_gain": 60, "tdi_amp_pm": 60, "channel_area": 0.06,
    "mc_offset_agreement": 25, "noise_agreement": 20,
}
FAULTS = {"fault_half_width_mirror", "fault_cap_dropped", "fault_replica_dummy_removed", "fault_avt_x3",
          "fault_missized", "fault_net", "fault_spacing"}
COMPARED = {"thesis_286uv_electrons", "thesis_ktc_460f", "thesis_residual_offset", "thesis_total_noise"}


def test_every_brief_row_per_kit():
    rows = spec.rows()
    for kit in ("sky130", "ihp-sg13g2"):
        ids = {r["id"] for r in rows if r["kit"] == kit}
        assert set(BRIEF_ROWS) | FAULTS <= ids, f"{kit}: missing {set(BRIEF_ROWS) | FAULTS - ids}"
    assert COMPARED <= {r["id"] for r in rows}


def test_brief_figure_beside_limit_and_revisions_bounded():
    for r in spec.rows():
        assert r["brief"], r["id"]
        if r["id"] in BRIEF_ROWS:
            num = float(re.findall(r"[\d.]+", r["brief"])[0])
            assert num == BRIEF_ROWS[r["id"]], r["id"]
            # a revision changes a limit once, by at most 2x (6 dB, 10 degrees)
            lim = r["limit"]
            if r["unit"] in ("dB", "deg"):
                assert abs(lim - num) <= (6 if r["unit"] == "dB" else 10)
            else:
                assert num / 2 <= lim <= num * 2
            assert lim == num or r.get("revised", {}).get("reason"), f"{r['id']}: limit changed without reason"


def test_recomputed_thesis_figures():
    rec = spec.recomputed()
    assert rec["thesis_286uv_electrons"] == pytest.approx(821, abs=1)
    assert rec["thesis_ktc_460f"] == pytest.approx(272, abs=1)


def test_unmet_list_tracks_measurements(tmp_path):
    before = {(s["kit"], s["id"]) for s in spec.unmet(tmp_path)}
    assert ("sky130", "supply_current") in before
    spec.record("sky130", "supply_current", 300.0, runs=tmp_path)      # a miss stays unmet
    assert ("sky130", "supply_current") in {(s["kit"], s["id"]) for s in spec.unmet(tmp_path)}
    spec.record("sky130", "supply_current", 0.2, runs=tmp_path)        # a met row leaves the list
    assert ("sky130", "supply_current") not in {(s["kit"], s["id"]) for s in spec.unmet(tmp_path)}
    text = spec.report(tmp_path)
    assert "UNMET LIST" in text and "<= 250 uA" in text
    # stretch and compared rows never enter the unmet list (a spine row only as a measured miss)
    assert not {s["kind"] for s in spec.unmet(tmp_path)} - set(spec.GATING)


# The brief's bench, as the brief writes it: "Bench inputs are 1.2, 12.3, 25 and 55 nA for 10 us",
# "integration capacitors of 460 fF and 920 fF", "one 3.3 V channel on both kits", "at typical and
# at least two extreme corners". The 1 MOhm detector is the thesis's (README), not the brief's.
BRIEF_BENCH = {"inputs": [1.2e-9, 12.3e-9, 25e-9, 55e-9], "tint": 10e-6, "cint": [460e-15, 920e-15], "vdd": 3.3}
THESIS_RDET = 1e6
# spine limits stand for the brief's channel rows on the unit cell
SPINE_OF = {"cell_gain_error": "tdi_gain_error", "cell_gain_error_pex": "tdi_gain_error",
            "cell_gain_error_rc": "tdi_gain_error", "cell_nonlinearity_rc": "nonlinearity",
            "cell_nonlinearity": "nonlinearity", "cell_nonlinearity_pex": "nonlinearity",
            "cell_supply": "supply_current", "cell_drc_magic": "channel_drc", "cell_drc_klayout": "channel_drc",
            "cell_lvs": "channel_lvs", "cell_mc_agreement": "mc_offset_agreement",
            # the TDI stage's schematic figures and the amplifier's sign-off (issue 7)
            "stage_gain_error_sch": "tdi_gain_error", "stage_nonlinearity_sch": "nonlinearity",
            # the channel at schematic level (issue 12): the binding rows' schematic twins
            "offset_3sigma_sch": "offset_3sigma",
            "tdi_gain_error_sch": "tdi_gain_error", "nonlinearity_sch": "nonlinearity",
            "supply_current_sch": "supply_current", "tdi_gain_error_mc": "tdi_gain_error",
            "nonlinearity_mc": "nonlinearity",
            # the channel's noise at schematic level (issue 13)
            "noise_e_sch": "noise_e",
            "tdi_amp_drc_magic": "channel_drc", "tdi_amp_drc_klayout": "channel_drc", "tdi_amp_lvs": "channel_lvs",
            "tdi_amp_noise_agreement": "noise_agreement",
            "tdi_amp_gain_pex": "tdi_amp_gain", "tdi_amp_pm_pex": "tdi_amp_pm"}
# the cell's own limits, from issue 6 (not a figure of the brief): the detector-node bias
OWN_LIMITS = {"cell_layout_check", "cell_out_cap", "cell_det_bias", "cell_det_bias_pex",
              # issue 7: the amplifier's share of the channel's 250 uA, the chosen transfer window,
              # the sizing's offset target, the layout check
              "tdi_amp_supply", "tdi_settling", "tdi_settling_pex", "tdi_amp_offset", "tdi_amp_offset_pex",
              "tdi_amp_layout_check", "tdi_cp_term",
              # issue 12: the systematic offset (signed) a corner, held to the offset row's 10 mV
              "channel_offset_sch"}


def test_bench_section_is_the_brief():
    b, text = spec.bench(), spec.bench(brief=True)
    for k, v in BRIEF_BENCH.items():
        assert b[k] == pytest.approx(v, rel=1e-12), k
    assert b["rdet"] == THESIS_RDET
    # the brief's text stands beside each entry, with the figure in it
    assert "1.2, 12.3, 25 and 55 nA" in text["inputs"] and "10 us" in text["tint"]
    assert "460 fF and 920 fF" in text["cint"] and "3.3 V" in text["vdd"] and "not in the brief" in text["rdet"]
    assert "typical" in text["corners"] and "two extreme" in text["corners"]
    report = spec.report("/nonexistent-runs")
    assert "BENCH" in report and "1.2n, 12.3n, 25n, 55n A" in report


def test_code_reads_the_bench_section():
    b = spec.bench()
    assert bench_cell.RDET == b["rdet"]
    # a view sized for the table's range is benched at the table's inputs (tests/test_resize.py: another range)
    assert spec.bench_inputs([min(b["inputs"]), max(b["inputs"])]) == b["inputs"]
    d = sizing.DEFAULTS
    assert list(d["iin"]) == [min(b["inputs"]), max(b["inputs"])] and d["tint"] == b["tint"]
    assert list(d["cint"]) == b["cint"]
    # the CLI's defaults are the table's
    a = cli.parser().parse_args(["size", "cell"])
    assert units.values(a.iin) == [min(b["inputs"]), max(b["inputs"])]
    assert units.value(a.tint) == b["tint"] and units.values(a.cint) == b["cint"]
    for name in kits.names():
        kit = kits.load(name)
        assert kit["vdd"] == b["vdd"], name
        assert cli.corners(kit, None) == b["corners"][name]
        # the flow benches and signs off at the table's corners
        assert flow.corners(kit) == b["corners"][name]


def test_kit_corner_pairing():
    b = spec.bench()
    assert set(b["corners"]) == set(kits.names())
    for name, cs in b["corners"].items():
        kit = yaml.safe_load((kits.HERE / f"{name}.yaml").read_text())
        assert set(cs) <= set(kit["corners"]), (name, cs, kit["corners"])
        assert "tt" in cs and len(set(cs) - {"tt"}) >= 2, f"{name}: typical and two extreme corners"


def test_bench_deck_carries_the_table(monkeypatch):
    """The rendered deck drives the table's currents into the table's detector at the kit's vdd."""
    monkeypatch.setattr(ngspice, "models", lambda kit, corner: f"* models {corner}")
    b = spec.bench()
    params = {"inputs": {"iin": [min(b["inputs"]), max(b["inputs"])], "tint": b["tint"], "cint": b["cint"][0]},
              "bias": {"vbp": 2.0, "vbn": 1.0},
              "predicted": {"cout_parasitic_f": 0.0}}
    for name in kits.names():
        deck = bench_cell.deck(kits.load(name), params, "cell.sp", "tt")
        assert f"Vdd vdd 0 {b['vdd']}" in deck and re.search(r"^Rdet det 0 (\S+)$", deck, re.M)
        assert units.value(re.search(r"^Rdet det 0 (\S+)$", deck, re.M).group(1)) == b["rdet"]
        idet = [float(x) for x in re.findall(r"^alterparam idet=(\S+)$", deck, re.M)]
        assert idet == [0.0] + b["inputs"]
        # each input's waveform is written for an independent read
        assert re.findall(r"^write (\S+) v\(out\) v\(det\) i\(vdd\)$", deck, re.M) == \
            [bench_cell.RAW.format(k=k) for k in range(len(idet))]


def test_spine_limits_are_the_brief_rows():
    rows = {(r["id"], r["kit"]): r for r in spec.rows()}
    assert {r["id"] for r in spec.rows() if (r["id"].startswith(("cell_", "tdi_", "stage_", "channel_"))
                                             or r["id"].endswith(("_sch", "_mc"))) and r.get("op") is not None
            and r["kind"] != "binding" and r["unit"] not in ("caught", "cells")
            and (r["kind"] != "stretch" or r["id"].endswith(("_pex", "_mc")))
            and r["id"] not in BRIEF_ROWS} - OWN_LIMITS == set(SPINE_OF)
    for name in kits.names():
        for cell_row, brief_row in SPINE_OF.items():
            if (cell_row, name) not in rows:      # a deck or extraction the kit does not run
                continue
            c, b = rows[(cell_row, name)], rows[(brief_row, name)]
            assert (c["op"], c["limit"], bool(c.get("abs"))) == (b["op"], b["limit"], bool(b.get("abs"))), cell_row


def test_tdi_sizing_reads_the_table():
    """The stage's window, offset target and supply budget are the table's rows, not copies."""
    from vamatch.sizing import tdi
    lim = {r["id"]: r["limit"] for r in spec.rows() if "limit" in r}
    assert tdi.DEFAULTS["window"] == pytest.approx(lim["tdi_settling"] * 1e-9, rel=1e-12)
    assert lim["tdi_settling"] == lim["tdi_settling_pex"] and lim["tdi_settling"] * 1e-9 <= 1e-6
    assert tdi.DEFAULTS["offset_sigma"] == pytest.approx(lim["tdi_amp_offset"] * 1e-3, rel=1e-12)
    assert tdi.DEFAULTS["supply_max"] == pytest.approx(lim["tdi_amp_supply"] * 1e-6, rel=1e-12)
    assert lim["tdi_amp_offset"] == lim["tdi_amp_offset_pex"]
    # the supply budget: two stages (signal and replica) and the subtraction in the brief's 250 uA
    assert 2 * lim["tdi_amp_supply"] < lim["supply_current"]
    assert tdi.DEFAULTS["n_tdi"] == 4
