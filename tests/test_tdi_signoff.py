"""The TDI amplifier through the one chain (issue 7): laid out alone by the kit-neutral placer,
signed off (DRC on every deck of the kit, LVS with sizes on every tool, guard rings and dummies
found), extracted and re-benched at the table's corners; and the planted fault (one input-pair
device at half width) caught by LVS and by the extracted offset check. A missing kit fails (conftest)."""
import pytest

from vamatch import flow, spec
from vamatch.benches import tdi_amp

from faults import netlist as fnet


def test_signoff_rows_met(kit, tdi_flow):
    v, s = tdi_flow["verdict"], tdi_flow["summary"]
    decks = set(kit["signoff"]["drc"])
    assert {f"tdi_amp_drc_{d}" for d in decks} <= set(v)
    for row in [f"tdi_amp_drc_{d}" for d in decks] + ["tdi_amp_lvs", "tdi_amp_layout_check"]:
        assert v[row] is True, (row, s["drc"], s["lvs"])
    # every LVS tool of the kit compared sizes and matched
    assert set(s["lvs"]) == set(kit["signoff"]["lvs"])
    assert all(r["match"] and not r.get("property_errors") for r in s["lvs"].values()), s["lvs"]
    assert s["guard_rings"] >= 2 and s["dummies"] >= 2, s
    assert s["area_um2"] > 0


def test_extracted_holds_the_figures(kit, tdi_flow, tdi_params):
    """The extracted amplifier at every corner: same rows as the schematic, and it really is the
    extracted netlist (parasitics moved the figures, by less than the margins)."""
    s, v = tdi_flow["summary"], tdi_flow["verdict"]
    assert set(s["extracted"]) == set(flow.corners(kit))
    for c in flow.corners(kit):
        pre, post = s["schematic"][c], s["extracted"][c]
        assert post["ugb_hz"] != pre["ugb_hz"], c
        assert abs(post["gain_db"] - pre["gain_db"]) < 3, (c, pre["gain_db"], post["gain_db"])
        assert abs(post["pm_deg"] - pre["pm_deg"]) < 10, (c, pre["pm_deg"], post["pm_deg"])
    assert v["tdi_amp_offset_pex"] is True, s["extracted"]
    # the extracted figures read twice too: the ac raw by spicelib, the transfer's raw by numpy
    for c, f in s["extracted"].items():
        r = tdi_amp.loop_from_raw(f["raw_ac"])
        assert r["a0_db"] == pytest.approx(f["gain_db"], abs=0.05), c
        assert r["pm_t_deg"] == pytest.approx(f["pm_transfer_deg"], abs=0.5), c
        assert r["pm_r_deg"] == pytest.approx(f["pm_reset_deg"], abs=0.5), c
        assert f["stage"]["transfer"]["agree"] is True, (c, f["stage"]["transfer"])
    for row in ("tdi_amp_gain_pex", "tdi_amp_pm_pex"):     # stretch rows: measured and printed
        print(kit["name"], row, v[row])


def test_fault_half_width_input_device(kit, tdi_params, tmp_path):
    """MP1 (one device of the input pair) at half width in the layout (a damaged copy of the schematic laid
    out, tests/faults/netlist.py): LVS property error on every tool of the kit AND the extracted offset
    check fails."""
    res = fnet.missized(kit, "tdi", tdi_params, "MP1", tmp_path / "missized")
    caught, got = fnet.missized_caught(kit, res, "tdi_amp_offset_pex", res["summary"]["extracted"]["tt"]["offset_v"] * 1e3)
    assert all(n == 0 for n in got["drc"].values()), got          # the fault is the size alone
    spec.record_fault(kit["name"], "tdi_amp_fault_missized", caught, got)
    assert caught, got
