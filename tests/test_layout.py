"""The unit-cell layout on each kit: built by the one placer from the rendered schematic, checked
for guard rings and dummies, and the checks shown to fail on damaged copies without them (tests/faults/).
Sign-off figures and planted faults are in test_cell_signoff.py.

A missing kit or tool fails (conftest's `kit` fixture)."""
import pytest

from vamatch import VamatchError
from vamatch.flow import area_um2, drc_decks
from vamatch.layout import check, placer

from faults import layout as faults
from faults import netlist as fnet

TOP = "cmi_cell"


@pytest.fixture(scope="module")
def sch(cell_flow):
    return cell_flow["run"] / "cmi_cell.sp"


@pytest.fixture(scope="module")
def gds(cell_flow):
    """The layout the flow signed off (DRC, LVS: tests/test_cell_signoff.py)."""
    return cell_flow["gds"]


def test_build_is_deterministic(kit, sch, gds, tmp_path):
    again = placer.build(kit, sch, tmp_path)
    assert again.read_bytes() == gds.read_bytes()
    assert 100 < area_um2(gds, TOP) < 10000


def _units(params, typ, kit):
    return sum(d["m"] for d in params["devices"].values() if kit["devices"][d["dev"]]["type"] == typ)


def test_guard_rings_found_and_absent(kit, sch, gds, cell_params, tmp_path):
    rings = check.guard_rings(gds, TOP, kit)
    assert [(r["kind"], r["closed"]) for r in rings] == [("p+ tap", True), ("n+ tap", True)], rings
    nn, np_ = _units(cell_params, "n", kit), _units(cell_params, "p", kit)
    assert rings[0]["encloses"] == {"nfet": nn, "pfet": 0} and not rings[0]["in_nwell"]
    assert rings[1]["encloses"] == {"nfet": 0, "pfet": np_} and rings[1]["in_nwell"]
    bare = tmp_path / "bare.gds"
    faults.without_rings(gds, bare, TOP, kit)
    assert check.guard_rings(bare, TOP, kit) == []


def test_dummies_found_and_absent(kit, sch, gds, cell_params, tmp_path):
    found = check.dummies(gds, TOP, kit, tmp_path / "with")
    want = cell_params["devices"]["MDN"]["m"] + cell_params["devices"]["MDP"]["m"]
    assert len(found) == want and {d["net"] for d in found} == {"vss", "vdd"}, found
    dums = [d["name"] for d in placer.parse(sch, kit)["devs"] if d["d"] == d["g"] == d["s"]]
    assert sorted(dums) == ["MDN", "MDP"], dums
    nodum = tmp_path / "nodum" / f"{TOP}.sp"
    nodum.parent.mkdir()
    nodum.write_text(fnet.without(sch.read_text(), dums))
    bare = placer.build(kit, nodum, tmp_path / "nodum")
    assert check.dummies(bare, TOP, kit, tmp_path / "without") == []


def test_no_layout_recipe_refused(kit, sch, tmp_path):
    bare = {k: v for k, v in kit.items() if k != "layout"}
    with pytest.raises(VamatchError, match="no layout recipe"):
        placer.build(bare, sch, tmp_path)


def test_missing_tool_names_run_folder(kit, gds, tmp_path, monkeypatch):
    fn = next(iter(drc_decks(kit).values()))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "empty" / "python3"))
    with pytest.raises(VamatchError) as e:
        fn(gds, TOP, kit, tmp_path / "m")
    msg = str(e.value)
    assert "\n" not in msg and str(tmp_path / "m") in msg


def test_faults_refuse_the_original(kit, gds):
    with pytest.raises(VamatchError):
        faults.spacing_cut(gds, gds, TOP, kit)


def _far_diffusion(kit, gds_path):
    """Device diffusion farther than the kit's latch-up distance from every tap ring (um2 of it),
    read from the GDS by klayout.db: the rings are the tap polygons with a hole."""
    import klayout.db as db
    tech = placer.Tech(kit)
    ly = db.Layout()
    ly.read(str(gds_path))
    top = ly.top_cell()
    diff = db.Region(top.begin_shapes_rec(ly.layer(*tech.L("diff")))).merged()
    tap = db.Region(top.begin_shapes_rec(ly.layer(*tech.L("tap")))).merged()
    rings = db.Region([p for p in tap.each() if p.holes() > 0])
    reach = rings.sized(tech.r["latchup"])
    far = (diff - rings) - reach
    return far.area() * ly.dbu ** 2


def test_diffusion_within_latchup_reach(kit, sch, gds, tmp_path):
    """Every diffusion of the signed-off cell lies within the kit's latch-up distance of a ring; the
    same cell built without folding its long-L rows (latchup rule removed) does not."""
    assert _far_diffusion(kit, gds) == 0
    lay = dict(kit["layout"], rules={k: v for k, v in kit["layout"]["rules"].items() if k != "latchup"})
    unfolded = placer.build(dict(kit, layout=lay), sch, tmp_path)
    assert _far_diffusion(kit, unfolded) > 1.0
