"""The layout check read back from the GDS (layout/check.py, flow.layout_verdict), on every laid-out block and
kit: each device region inside a closed tap ring of its kind, every matched group the placer claims (pairs and
mirrors) in common centroid within the kit's grid step, with a tied-off dummy at each end of its row. Damaged
copies (tests/faults/layout.py) fail the verdict while the rest of the layout passes: one region's ring opened,
one group's end dummies taken out, the matched rows laid out sorted. The verdict's terms are also held on
planted readings each side of their limits."""
import pytest

from vamatch import flow, spec
from vamatch.layout import check, placer

from faults import layout as faults

BLOCKS = {"cell": "cmi_cell", "tdi": "tdi_amp"}


@pytest.fixture(scope="module", params=list(BLOCKS))
def laid(request, kit, cell_flow, tdi_flow):
    res = {"cell": cell_flow, "tdi": tdi_flow}[request.param]
    return dict(block=request.param, top=BLOCKS[request.param], run=res["run"], gds=res["gds"],
                summary=res["summary"], sch=res["run"] / f"{BLOCKS[request.param]}.sp")


def look(kit, gds, top, run_dir):
    return flow.layout_look(kit, gds, top, run_dir)


def claimed(kit, sch):
    """The matched groups the placer claims for the schematic: {(kind, device count)} a region."""
    fp = placer.floorplan(placer.parse(sch, kit))
    return sorted([("pair", 2) for r in fp.values() for _ in r["pairs"]] +
                  [("mirror", len(g)) for r in fp.values() for g in r["mirrors"]])


def test_every_claimed_group_is_read_back_in_common_centroid(kit, laid):
    lk = laid["summary"]["layout_check"]
    grid = kit["layout"]["rules"]["grid"]
    assert sorted((g["kind"], len(g["devices"])) for g in lk["groups"]) == claimed(kit, laid["sch"])
    for g in lk["groups"]:
        assert g["spread_um"] <= grid and g["centred"], g
        assert g["dummies"][0] >= 1 and g["dummies"][1] >= 1 and g["ok"], g
    assert set(lk["regions"]) == {"n", "p"} and all(r["ok"] for r in lk["regions"].values()), lk["regions"]
    assert flow.layout_verdict(lk) == 1
    prefix = {"cell": "cell", "tdi": "tdi_amp"}[laid["block"]]
    assert spec.check(f"{prefix}_layout_check", flow.layout_verdict(lk), kit["name"])


def test_sorted_rows_are_not_common_centroid(kit, laid, tmp_path):
    """The issue's copy: every matched row laid out sorted (A A B B C C). Each group of more than one unit a
    device reads back off centre; the rings still pass."""
    with faults.sorted_rows():
        bad = placer.build(kit, laid["sch"], tmp_path / "layout")
    lk = look(kit, bad, laid["top"], tmp_path / "check")
    grid = kit["layout"]["rules"]["grid"]
    off = [g for g in lk["groups"] if g["spread_um"] > grid]
    assert off and all(not g["ok"] for g in off), lk["groups"]
    assert all(r["ok"] for r in lk["regions"].values())
    assert flow.layout_verdict(lk) == 0


@pytest.mark.parametrize("region", ["n", "p"])
def test_one_open_ring_fails_its_region(kit, laid, tmp_path, region):
    bad = tmp_path / "gap.gds"
    faults.ring_gap(laid["gds"], bad, laid["top"], kit, region)
    rings = check.guard_rings(bad, laid["top"], kit)
    assert sorted(r["closed"] for r in rings) == [False, True], rings
    regs = check.regions(bad, laid["top"], kit)
    assert regs[region]["ok"] is False and regs[region]["enclosed"] == 0
    other = "p" if region == "n" else "n"
    assert regs[other]["ok"] is True
    lk = dict(laid["summary"]["layout_check"], regions=regs)
    assert flow.layout_verdict(lk) == 0


def test_one_row_without_dummies_fails_its_group(kit, laid, tmp_path):
    """Each group in turn: its end dummies taken out (left end, right end, both) fails that group alone."""
    groups = laid["summary"]["layout_check"]["groups"]
    for i, g in enumerate(groups):
        ends = sorted(g["ends"], key=lambda b: b[0])
        for side, boxes in (("left", ends[:1]), ("right", ends[-1:])):
            bad = tmp_path / f"g{i}_{side}.gds"
            faults.without_dummies(laid["gds"], bad, laid["top"], kit, boxes)
            lk = look(kit, bad, laid["top"], tmp_path / f"g{i}_{side}")
            got = {(x["kind"], str(x["gate"])): x for x in lk["groups"]}
            mine = got[(g["kind"], str(g["gate"]))]
            assert mine["ok"] is False and mine["dummies"][0 if side == "left" else 1] == 0, (side, mine)
            rest = [x for k, x in got.items() if k != (g["kind"], str(g["gate"]))]
            assert all(x["ok"] for x in rest), rest
            assert flow.layout_verdict(lk) == 0


# ---- the verdict's terms on planted readings (no tools) ------------------------------------------

def unit(gate, diff, cx, cy=5.0, w=1.0, model="m", l=1.0):
    return dict(model=model, gate=gate, diff=tuple(sorted(diff)), bulk="b", l=l, w=w, x=cx, y=cy, cx=cx, cy=cy,
                box=[cx - 0.25, cy - w / 2, cx + 0.25, cy + w / 2], area=w * l)


def mirror(dx, dummies=(True, True), order=1):
    """Two mirror devices on an internal gate g, their centroids dx apart, a tied-off unit beside each end."""
    us = [unit("g", ("a", "s"), 1.0), unit("g", ("g", "s"), 2.0), unit("g", ("g", "s"), 3.0),
          unit("g", ("a", "s"), 4.0 + dx)]
    if dummies[0]:
        us.append(unit("s", ("s", "s"), 0.0))
    if dummies[1]:
        us.append(unit("s", ("s", "s"), 5.0 + dx))
    return us[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_spread_each_side_of_the_grid_step(order):
    grid = 0.005
    for spread, ok in ((0.0, True), (grid * (1 - 1e-3), True), (grid * (1 + 1e-3), False), (0.5, False)):
        (g,) = check.matched(mirror(2 * spread, order=order), ["s"], grid)      # one unit moved 2 x spread
        assert g["kind"] == "mirror" and g["ok"] is ok and g["centred"] is ok, (spread, g)
        assert g["spread_um"] == pytest.approx(spread, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_is_the_largest_distance(order):
    """Three devices, centroids 0, 0.004 and 0.010 apart: the spread is the largest (0.010), so it fails 0.005."""
    us = [unit("g", ("g", "s"), 1.0), unit("g", ("g", "s"), 3.0), unit("g", ("b", "s"), 1.004),
          unit("g", ("b", "s"), 3.004), unit("g", ("c", "s"), 1.01), unit("g", ("c", "s"), 3.01),
          unit("s", ("s", "s"), 0.0), unit("s", ("s", "s"), 4.0)][::order]
    (g,) = check.matched(us, ["s"], 0.005)
    assert g["spread_um"] == pytest.approx(0.01, abs=1e-6) and g["ok"] is False


@pytest.mark.parametrize("order", [1, -1])
def test_dummies_each_end(order):
    for d, ok in (((True, True), True), ((False, True), False), ((True, False), False), ((False, False), False)):
        (g,) = check.matched(mirror(0.0, d, order), ["s"], 0.005)
        assert g["dummies"] == (int(d[0]), int(d[1])) and g["ok"] is ok, (d, g)
    # a dummy of another model beside the end is not the row's dummy
    us = mirror(0.0, (True, False)) + [unit("s", ("s", "s"), 5.0, model="other")]
    (g,) = check.matched(us[::order], ["s"], 0.005)
    assert g["dummies"] == (1, 0) and not g["ok"]


def test_cascodes_on_a_bias_port_are_no_group():
    us = [unit("vb", ("a", "x"), 1.0), unit("vb", ("b", "y"), 2.0)]
    assert check.matched(us, ["vb"], 0.005) == []
    assert len(check.matched(us, [], 0.005)) == 1           # the same gate, internal: a mirror


def test_verdict_needs_every_term():
    good = {"regions": {"n": {"ok": True}, "p": {"ok": True}}, "groups": [{"ok": True}, {"ok": True}]}
    assert flow.layout_verdict(good) == 1
    for bad in ({**good, "regions": {"n": {"ok": True}, "p": {"ok": False}}},
                {**good, "regions": {"n": {"ok": False}, "p": {"ok": True}}},
                {**good, "groups": [{"ok": True}, {"ok": False}]},
                {**good, "groups": [{"ok": None}, {"ok": True}]},
                {**good, "regions": {}}, {"groups": good["groups"]}, None, {}):
        assert flow.layout_verdict(bad) == 0, bad
