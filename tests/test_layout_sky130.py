"""SKY130 unit-cell layout: built from the rendered schematic, signed off with both DRC decks,
Magic extraction and the layout checks. Sign-off figures and planted faults are in test_cell_signoff.py.

The cell is the committed view (views/sky130/cell_params.yaml). Kit missing -> `nokit` skip
(conftest's `sky130` fixture); a missing tool is a failure."""
from pathlib import Path

import pytest
import yaml

from vamatch import VamatchError
from vamatch.flow import area_um2
from vamatch.layout import check, faults, sky130_cell
from vamatch.signoff import drc

ROOT = Path(__file__).resolve().parent.parent
TOP = "cmi_cell"


@pytest.fixture(scope="module")
def params():
    return yaml.safe_load((ROOT / "views" / "sky130" / "cell_params.yaml").read_text())


@pytest.fixture(scope="module")
def sch(cell_flow):
    return cell_flow["run"] / "cmi_cell.sp"


@pytest.fixture(scope="module")
def gds(cell_flow):
    """The layout the flow signed off (DRC, LVS: tests/test_cell_signoff.py)."""
    return cell_flow["gds"]


def test_build_is_deterministic(sky130, sch, gds, tmp_path):
    again = sky130_cell.build(sch, tmp_path)
    assert again.read_bytes() == gds.read_bytes()
    assert 100 < area_um2(gds, TOP) < 10000


def test_guard_rings_found_and_absent(sky130, sch, gds, params, tmp_path):
    rings = check.guard_rings(gds, TOP)
    assert [(r["kind"], r["closed"]) for r in rings] == [("p+ tap", True), ("n+ tap", True)]
    nn = sum(d["m"] for d in params["devices"].values() if d["dev"].startswith("nfet"))
    np_ = sum(d["m"] for d in params["devices"].values() if d["dev"].startswith("pfet"))
    assert rings[0]["encloses"] == {"nfet": nn, "pfet": 0} and not rings[0]["in_nwell"]
    assert rings[1]["encloses"] == {"nfet": 0, "pfet": np_} and rings[1]["in_nwell"]
    bare = sky130_cell.build(sch, tmp_path, no_guard=True)
    assert check.guard_rings(bare, TOP) == []


def test_dummies_found_and_absent(sky130, sch, gds, params, tmp_path):
    found = check.dummies(gds, TOP, sky130, tmp_path / "with")
    want = params["devices"]["MDN"]["m"] + params["devices"]["MDP"]["m"]
    assert len(found) == want and {d["net"] for d in found} == {"vss", "vdd"}, found
    bare = sky130_cell.build(sch, tmp_path / "nodum", no_dummies=True)
    assert check.dummies(bare, TOP, sky130, tmp_path / "without") == []


def test_missing_tool_names_run_folder(sky130, gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(VamatchError) as e:
        drc.magic(gds, TOP, sky130, tmp_path / "m")
    msg = str(e.value)
    assert "\n" not in msg and "magic" in msg and str(tmp_path / "m") in msg


def test_faults_refuse_the_original(gds):
    with pytest.raises(VamatchError):
        faults.spacing_cut(gds, gds, TOP)
