"""The specification table holds every row of the brief, and the unmet list works."""
import re

import pytest

from vamatch import spec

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
    # stretch and compared rows never enter the unmet list
    assert not {s["kind"] for s in spec.unmet(tmp_path)} - set(spec.GATING)
