"""The unit cell through layout, DRC, LVS, extraction and post-layout re-simulation (SKY130),
and the planted faults, each caught by the check it names."""
import shutil

import pytest

from vamatch import flow, spec
from vamatch.layout import faults
from vamatch.signoff import drc, lvs, pex


def test_layout_check_finds_ring_and_dummies(cell_flow):
    s = cell_flow["summary"]
    assert s["guard_rings"] >= 1 and s["dummies"] >= 2, s
    assert cell_flow["verdict"]["cell_layout_check"]


def test_drc_both_decks_clean(cell_flow):
    s = cell_flow["summary"]
    assert s["drc_magic"] == 0, s["drc_rules"]["magic"]
    assert s["drc_klayout"] == 0, s["drc_rules"]["klayout"]


def test_lvs_match_pins_sizes(cell_flow):
    assert cell_flow["summary"]["lvs"] == {"match": True, "property_errors": False, "pins_ok": True}


@pytest.mark.parametrize("kind", ["schematic", "extracted"])
def test_bench_limits_every_corner(cell_flow, kind):
    figs = cell_flow["summary"][kind]
    assert set(figs) == set(flow.CORNERS)
    for c, f in figs.items():
        assert spec.check("cell_gain_error", abs(f["gain_error_12n3"]) * 100), (kind, c, f["gain_error"])
        assert spec.check("cell_nonlinearity", f["nonlinearity_v"] * 1e3), (kind, c, f["nonlinearity_v"])


@pytest.mark.parametrize("mode,kind", [("pex", "extracted"), ("pex_rc", "extracted_rc")])
def test_extracted_netlist_has_parasitics(cell_flow, mode, kind):
    lines = cell_flow["signoff"][mode].read_text().splitlines()
    assert ".subckt cmi_cell vdd vss det out vbp vbn rst rstb" in lines      # the schematic's port order
    assert sum(1 for l in lines if l[:1] == "C") > 5, "extraction wrote no parasitic capacitors"
    if mode == "pex_rc":
        assert sum(1 for l in lines if l[:1] == "R") > 5, "R+C extraction wrote no resistors"
    # the bench ran on it, and the extraction changed the result
    pre, post = (cell_flow["summary"][k]["tt"]["vint_v"] for k in ("schematic", kind))
    assert pre != post and all(0.9 < b / a < 1.1 for a, b in zip(pre[1:], post[1:])), (pre, post)


def test_fault_half_width_mirror(sky130, cell_params):
    """MP3 (the output copy) at half width in layout: LVS property error AND gain error fails."""
    w = cell_params["devices"]["MP3"]["w"]
    res = flow.layout_cell(sky130, ["tt"], params=cell_params, overrides={"MP3": w / 2}, record=False)
    s = res["summary"]
    assert s["drc_magic"] == 0 and s["drc_klayout"] == 0      # the fault is the size alone
    assert s["lvs"]["match"] and s["lvs"]["property_errors"], s["lvs"]
    assert res["verdict"]["cell_lvs"] is False
    assert res["verdict"]["cell_gain_error_pex"] is False, s["extracted"]["tt"]["gain_error"]
    spec.record("sky130", "cell_fault_missized", 1, {"lvs": s["lvs"], "gain_error": s["extracted"]["tt"]["gain_error"]})


def test_fault_spacing_cut(sky130, cell_flow, tmp_path):
    bad = tmp_path / "spacing.gds"
    what = faults.spacing_cut(cell_flow["gds"], bad, "cmi_cell")
    m = drc.magic(bad, "cmi_cell", sky130, tmp_path / "m")
    k = drc.klayout(bad, "cmi_cell", sky130, tmp_path / "k")
    assert m["count"] > 0 and k["count"] > 0, (what, m["rules"], k["rules"])
    spec.record("sky130", "cell_fault_spacing", 1, {"fault": what, "magic": m["rules"], "klayout": k["rules"]})


@pytest.mark.parametrize("fault", ["open", "short"])
def test_fault_net(sky130, cell_flow, tmp_path, fault):
    kit = sky130
    bad = tmp_path / f"{fault}.gds"
    shutil.copy(cell_flow["gds"].with_suffix(".ports"), bad.with_suffix(".ports"))
    before = cell_flow["gds"].read_bytes()
    if fault == "open":
        what = faults.open_net(cell_flow["gds"], bad, "cmi_cell", "out")
    else:
        what = faults.short_nets(cell_flow["gds"], bad, "cmi_cell", "vm", "g")
    assert cell_flow["gds"].read_bytes() == before, "the fault was planted on the original"
    lay = pex.extract(bad, "cmi_cell", kit, tmp_path, "lvs")
    r = lvs.netgen(lay, cell_flow["run"] / "cmi_cell.sp", "cmi_cell", kit, tmp_path / "lvs")
    assert not r["match"], (what, r)
    spec.record("sky130", f"cell_fault_{fault}", 1, {"fault": what})

