"""The unit cell through layout, DRC, LVS, extraction and post-layout re-simulation on each kit,
and the planted faults, each caught by the check it names (the fault rows record what it returned)."""
import re
import shutil
from pathlib import Path

import pytest

from vamatch import flow, spec
from vamatch.blocks import cell as cell_block
from vamatch.signoff import lvs, pex

from faults import layout as faults
from faults import netlist as fnet

TOP = "cmi_cell"


def test_layout_check_finds_ring_and_dummies(cell_flow):
    s = cell_flow["summary"]
    assert s["guard_rings"] >= 2 and s["dummies"] >= 4, s
    assert cell_flow["verdict"]["cell_layout_check"]


def deck_says(r):
    """The rules a kit runner's own log names as violated (run_drc.py prints them): an independent
    read of the verdict beside the count taken from its report database."""
    log = (Path(r["run_dir"]) / "run_drc.log").read_text()
    named = re.findall(r"Violated rules are : \{(.*)\}", log)
    assert (not named) == ("No DRC violations detected" in log)
    return set(re.findall(r"'([^']+)'", named[-1])) if named else set()


def test_drc_every_deck_clean(kit, cell_flow):
    s = cell_flow["summary"]
    assert set(s["drc"]) == set(kit["signoff"]["drc"])
    for deck, r in s["drc"].items():
        assert r["count"] == 0, (deck, r["rules"])
    for r in cell_flow["signoff"]["drc"].values():
        if "run_dir" in r:                 # a kit runner with a log of its own
            assert deck_says(r) == set() and "--no_density" in r["options"]


def test_rc_node_caps_match_c(kit, cell_flow):
    """The R+C netlist carries each net's capacitance once: per-net totals within 5 % of C-only
    (Magic's extresist re-adds every coupling cap to ground; pex hides them from it)."""
    so = cell_flow["signoff"]
    if not kit["signoff"].get("rc"):
        assert "pex_rc" not in so
        return
    c, rc = pex.node_caps(so["pex"]), pex.node_caps(so["pex_rc"])
    assert {"vdd", "vss", "det", "out", "vbp", "vbn", "rst", "rstb"} <= set(c) and set(rc) == set(c)
    for n, v in c.items():
        assert rc[n] == pytest.approx(v, rel=0.05), (n, v, rc[n])


def test_lvs_every_tool_matches(kit, cell_flow):
    s = cell_flow["summary"]
    assert set(s["lvs"]) == set(kit["signoff"]["lvs"])
    for tool, r in s["lvs"].items():
        assert r["match"] and not r.get("property_errors") and r.get("pins_ok", True), (tool, r)
    assert cell_flow["verdict"]["cell_lvs"]


def test_lvs_from_a_relative_run_folder(kit, cell_flow, tmp_path, monkeypatch):
    """`vamatch ... --runs runs` gives relative folders; the tools run inside them."""
    monkeypatch.chdir(tmp_path)
    lay = pex.extract(cell_flow["gds"], TOP, kit, Path("rel"), "lvs")
    r = lvs.netgen(lay, cell_flow["run"] / "cmi_cell.sp", TOP, kit, Path("rel") / "lvs")
    assert r["match"] and not r["property_errors"] and r["pins_ok"], r
    assert flow.new_run("runs", "x").is_absolute()


@pytest.mark.parametrize("kind", ["schematic", "extracted", "extracted_rc"])
def test_bench_limits_every_corner(kit, cell_flow, kind):
    figs = cell_flow["summary"][kind]
    if kind == "extracted_rc" and not kit["signoff"].get("rc"):
        assert figs == {}        # the kit's extresist does not run: nothing claimed
        return
    assert set(figs) == ({"tt"} if kind == "extracted_rc" else set(flow.corners(kit)))
    for c, f in figs.items():
        assert spec.check("cell_gain_error", f["gain_error_mid"] * 100, kit["name"]), (kind, c, f["gain_error"])
        assert spec.check("cell_nonlinearity", f["nonlinearity_v"] * 1e3, kit["name"]), (kind, c, f["nonlinearity_v"])
        # the detector-node bias at zero light and at every input (issue 6)
        assert set(f["det_bias_v"]) == {"0", "1.2n", "12.3n", "25n", "55n"}
        assert all(spec.check("cell_det_bias", v * 1e6, kit["name"]) for v in f["det_bias_v"].values()), (kind, c, f["det_bias_v"])


@pytest.mark.parametrize("mode,kind", [("pex", "extracted"), ("pex_rc", "extracted_rc")])
def test_extracted_netlist_has_parasitics(kit, cell_flow, mode, kind):
    if mode not in cell_flow["signoff"]:
        assert mode == "pex_rc" and not kit["signoff"].get("rc")
        return
    lines = cell_flow["signoff"][mode].read_text().splitlines()
    assert f".subckt {TOP} vdd vss det out vbp vbn rst rstb cb" in lines      # the schematic's port order
    assert sum(1 for l in lines if l[:1] == "C") > 5, "extraction wrote no parasitic capacitors"
    if mode == "pex_rc":
        assert sum(1 for l in lines if l[:1] == "R") > 5, "R+C extraction wrote no resistors"
    # the bench ran on it, and the extraction changed the result
    pre, post = (cell_flow["summary"][k]["tt"]["vint_v"] for k in ("schematic", kind))
    assert pre != post and all(0.9 < b / a < 1.1 for a, b in zip(pre[1:], post[1:])), (pre, post)


def test_out_cap_is_the_mim_plus_wiring(kit, cell_flow):
    """The extracted `out` holds the MIM once (IHP-Open-PDK issues 802/803: counted twice, or plate
    parasitics put on the wrong net): MIM devices by the kit's model plus parasitic C within 10 % of
    what the cell was sized to integrate on; and the simulated charge agrees with it."""
    s = cell_flow["summary"]
    oc = s["out_cap"]
    assert oc["mim_devices"] == cell_flow["summary"]["schematic_mim_units"], oc
    assert spec.check("cell_out_cap", cell_block.out_cap_error(s), kit["name"]), (oc, s["out_cap_sized_f"])
    # independent read: the extracted bench integrates 55 nA on the same capacitance
    f = s["extracted"]["tt"]
    c_sim = 55e-9 * (cell_flow["summary"]["window_s"]) / f["vint_v"][-1]
    assert c_sim == pytest.approx(oc["total_f"], rel=0.10), (c_sim, oc)
    # the check bites: the MIM written twice reads far past the limit
    doubled = dict(s, out_cap=dict(oc, total_f=oc["total_f"] + oc["mim_f"]))
    assert spec.check("cell_out_cap", cell_block.out_cap_error(doubled), kit["name"]) is False


def test_fault_half_width_mirror(kit, cell_params, tmp_path):
    """MP3 (the output copy) at half width in layout (a damaged copy of the schematic laid out,
    tests/faults/netlist.py): LVS against the intact schematic reports a property error (every LVS tool
    of the kit) AND the extracted gain-error check fails."""
    res = fnet.missized(kit, "cell", cell_params, "MP3", tmp_path / "missized")
    row = "cell_gain_error_pex"
    caught, got = fnet.missized_caught(kit, res, row, res["summary"]["extracted"]["tt"]["gain_error_mid"] * 100)
    assert all(n == 0 for n in got["drc"].values()), got          # the fault is the size alone
    spec.record_fault(kit["name"], "cell_fault_missized", caught, got)
    assert caught, got


def test_fault_spacing_cut(kit, cell_flow, tmp_path):
    bad = tmp_path / "spacing.gds"
    what = faults.spacing_cut(cell_flow["gds"], bad, TOP, kit)
    counts = {}
    for deck, fn in flow.drc_decks(kit).items():
        r = fn(bad, TOP, kit, tmp_path / deck)
        counts[deck] = r["count"]
        if "run_dir" in r:
            assert deck_says(r) == set(r["rules"]), r["rules"]
    caught = all(n > 0 for n in counts.values())
    spec.record_fault(kit["name"], "cell_fault_spacing", caught, {"fault": what, "drc": counts})
    assert caught, (what, counts)


@pytest.mark.parametrize("fault", ["open", "short"])
def test_fault_net(kit, cell_flow, tmp_path, fault):
    bad = tmp_path / f"{fault}.gds"
    shutil.copy(cell_flow["gds"].with_suffix(".ports"), bad.with_suffix(".ports"))
    before = cell_flow["gds"].read_bytes()
    if fault == "open":
        what = faults.open_net(cell_flow["gds"], bad, TOP, kit, "out")
    else:
        what = faults.short_nets(cell_flow["gds"], bad, TOP, kit, "vm", "g")
    assert cell_flow["gds"].read_bytes() == before, "the fault was planted on the original"
    sch = cell_flow["run"] / "cmi_cell.sp"
    res = {}
    if "netgen" in kit["signoff"]["lvs"]:
        lay = pex.extract(bad, TOP, kit, tmp_path, "lvs")
        res["netgen"] = lvs.netgen(lay, sch, TOP, kit, tmp_path / "lvs")
    if "klayout" in kit["signoff"]["lvs"]:
        res["klayout"] = lvs.klayout_lvs(bad, sch, TOP, kit, tmp_path / "lvs_klayout")
    caught = bool(res) and all(not r["match"] for r in res.values())
    spec.record_fault(kit["name"], f"cell_fault_{fault}", caught,
                      {"fault": what, "lvs": {t: r["match"] for t, r in res.items()}})
    assert caught, (what, res)


def test_report_written(kit, cell_flow):
    text = (cell_flow["run"] / "unit_cell.md").read_text()          # the run's own report (conftest)
    s = cell_flow["summary"]
    assert f"{s['area_um2']:.1f} um2" in text
    assert len(re.findall(r"^\| (tt|ff|ss) \|", text, re.M)) >= 2 * len(flow.corners(kit))
