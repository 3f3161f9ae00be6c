"""gm/ID tables, the cell sizing, and the schematic bench at tt, ff, ss."""
import math

import pytest
import yaml

from vamatch import flow, spec, templates
from vamatch.templates import xschem
from vamatch.models import gmid


@pytest.mark.parametrize("kitname", ["sky130", "ihp"])
def test_gmid_table_physical(kitname, request):
    kit = request.getfixturevalue(kitname)     # fails when that kit is absent
    for dev in (kit["mirror_n"], kit["mirror_p"]):
        t = gmid.table(kit, dev, "tt")
        # weak inversion bounds gm/ID by 1/(n kT/q) with n >= 1: below 38.7 /V at 300 K
        assert 15 < t.gmid.max() < 38.7
        for l, g in t.groupby("l"):
            assert (g.sort_values("vgs").id.diff().dropna() >= -1e-15).all(), f"{dev} L={l}: ID not monotonic"


def test_sizing_meets_its_own_rules(kit, cell_params):
    p = cell_params
    pr, tint, nt0 = p["predicted"], p["inputs"]["tint"], p["inputs"]["ntau"]
    for t in ("n", "p"):
        nt = pr[f"ntau_{t}"]
        # noise: the gate area as large as tau = tint / ntau allows (within a width step), ntau relaxed
        # from the requested one by whole steps of 1.25 only
        assert tint / nt * 0.9 <= pr[f"tau_{t}_s"] <= tint / nt * 1.02, (t, nt, pr[f"tau_{t}_s"])
        k = math.log(nt / nt0, 1.25)
        assert k > -1e-6 and abs(k - round(k)) < 1e-3, (t, nt, nt0)
    # the cascode trim reached the detector-bias target it was sized to
    assert pr["det_bias_op_v"] <= pr["det_bias_target_v"] == pytest.approx(0.9e-4)
    # MIM plus the back-annotated out-node parasitic make the integration capacitor
    assert p["predicted"]["cint_total_f"] == pytest.approx(460e-15, rel=0.005)
    assert p["predicted"]["cint_drawn_f"] < 460e-15 or p["predicted"]["cout_parasitic_f"] == 0
    assert p["predicted"]["vbn_margin_v"] >= 0 and p["predicted"]["vbp_margin_v"] >= 0
    d = p["devices"]
    assert d["MRD"]["w"] == pytest.approx(d["MR"]["w"] / 2, abs=0.011)       # dummy switch is half of MR
    for m in ("MN1", "MN2", "MP1", "MP2", "MP3"):
        assert d[m]["m"] >= 2                                               # units for common centroid


def test_det_bias_target_relaxes_the_area(kit, cell_params):
    """The detector-bias gate of the sizing: a target just above the trimmed worst keeps the area, one
    just below it fails there and relaxes both mirrors by one more step (smaller gates)."""
    from vamatch.sizing import cell as sizing
    pr = cell_params["predicted"]
    cpar, lim = pr["cout_parasitic_f"], sizing.det_bias_limit()
    keep = sizing.size(kit, cpar=cpar, det_target=pr["det_bias_op_v"] / lim * 1.01)
    assert (keep["devices"], keep["bias"]) == (cell_params["devices"], cell_params["bias"])
    # one step past the steps the committed sizing took, so the tight case sizes one more cell only
    steps = round(math.log(max(pr["ntau_n"], pr["ntau_p"]) / cell_params["inputs"]["ntau"], 1.25)) + 1
    tight = sizing.size(kit, cpar=cpar, det_target=pr["det_bias_op_v"] / lim * 0.99, relax_steps=steps)
    tp = tight["predicted"]
    assert tp["ntau_n"] >= pr["ntau_n"] * 1.249 and tp["ntau_p"] >= pr["ntau_p"] * 1.249
    area = {c: p["devices"]["MN1"]["w"] * p["devices"]["MN1"]["l"] for c, p in (("now", cell_params), ("tight", tight))}
    assert area["tight"] < area["now"], area


def test_cap_model_is_the_kits(kit, cell_params):
    """The drawn MIM value is the kit's own model: a one-unit deck measured by ngspice's .op charge."""
    import numpy as np
    from vamatch.benches import ngspice
    from vamatch.sizing import cell as sizing
    cap = cell_params["cap"]
    inst = kit["cap"]["inst"].format(name="C1", p="p", n="0", w=cap["w"], l=cap["l"], m=1)
    deck = (f"* one MIM unit, charged by a 1 uA step for 1 us: C = I t / V\n{ngspice.models(kit, 'tt')}\n"
            f"{inst}\nI1 0 p pwl(0 0 1n 1u)\n.control\ntran 1n 1.1u uic\nmeas tran v find v(p) at=1u\n"
            "echo \"RES v $&v\"\n.endc\n.end\n")
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        v = ngspice.results(ngspice.run(kit, deck, d, "cap", corner="tt"))["v"]
    c_meas = 1e-6 * (1e-6 - 0.5e-9) / v
    assert c_meas == pytest.approx(sizing.cap_value(kit["cap"], cap["w"], cap["l"]), rel=0.01), c_meas


def test_committed_view_is_the_sizing(kit, cell_params):
    views = flow.ROOT / "views" / kit["name"]
    committed = yaml.safe_load((views / "cell_params.yaml").read_text())
    assert committed == yaml.safe_load(yaml.safe_dump(cell_params, sort_keys=False))
    # the SPICE and xschem views are rendered from those parameters
    assert (views / "cmi_cell.sp").read_text() == templates.cell_netlist(kit, cell_params)
    assert (views / "cmi_cell.sch").read_text() == xschem.cell_schematic(kit, cell_params)


def test_schematic_bench_corners(kit, cell_params):
    figs, run = flow.bench_block(kit, flow.corners(kit), "cell", params=cell_params)
    flow.record_bench(kit, figs, "", None, "cell", cell_params)
    for c, f in figs.items():
        ideal = [i * (cell_params["inputs"]["tint"] - 50e-9) / 460e-15 for i in (1.2e-9, 12.3e-9, 25e-9, 55e-9)]
        # the measured voltages are real integrations, not a copy of the ideal
        assert all(0.5 * a < v < 1.5 * a for v, a in zip(f["vint_v"], ideal)), (c, f["vint_v"])
        assert spec.check("cell_gain_error", f["gain_error_mid"] * 100, kit["name"]), (c, f["gain_error"])
        assert spec.check("cell_nonlinearity", f["nonlinearity_v"] * 1e3, kit["name"]), (c, f["nonlinearity_v"])
        assert spec.check("cell_supply", f["supply_a"] * 1e6, kit["name"])
        assert all(spec.check("cell_det_bias", v * 1e6, kit["name"]) for v in f["det_bias_v"].values()), (c, f["det_bias_v"])
        # the sizing's operating points (trim) and the transient's end-of-reset reading agree
        op = cell_params["predicted"]["det_bias_op_at"][c]
        tr = [abs(f["det_bias_v"][k]) for k in ("0", "1.2n", "12.3n", "25n", "55n")]
        assert all(abs(a - b) <= 0.05 * a + 2e-6 for a, b in zip(op, tr)), (c, op, tr)
        assert math.isfinite(f["v0_v"])
