"""SKY130 unit-cell layout: built from the rendered schematic, signed off with both DRC decks,
Magic extraction and the layout checks. Sign-off figures and planted faults are in test_cell_signoff.py.

The cell is the committed view (views/sky130/cell_params.yaml). Kit missing -> `nokit` skip
(conftest's `sky130` fixture); a missing tool is a failure."""
from pathlib import Path

import pytest
import yaml

from vamatch import VamatchError
from vamatch.layout import check, faults, sky130_cell, tool
from vamatch.signoff import drc, lvs, pex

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


def lvs_of(kit, gds_path, sch, run):
    lay = pex.extract(gds_path, TOP, kit, run, "lvs")
    return lvs.netgen(lay, sch, TOP, kit, run / "lvs")


def area(g):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(g))
    return ly.cell(TOP).dbbox().area()


def test_build_is_deterministic(sky130, sch, gds, tmp_path):
    again = sky130_cell.build(sch, tmp_path)
    assert again.read_bytes() == gds.read_bytes()
    assert 100 < area(gds) < 10000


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


@pytest.mark.parametrize("mode", ["c", "rc"])
def test_extracted_netlist_simulates(sky130, gds, sch, params, tmp_path, mode):
    net = pex.extract(gds, TOP, sky130, tmp_path, mode)
    text = net.read_text()
    assert f".subckt {TOP} vdd vss det out vbp vbn rst rstb" in text
    assert sum(1 for s in text.splitlines() if s[:1] == "C") > 5
    if mode == "rc":
        assert sum(1 for s in text.splitlines() if s[:1] == "R") > 5
    dv = {k: bench(sky130, p, params, tmp_path / k) for k, p in (("sch", sch), ("pex", net))}
    assert dv["sch"] > 0.05 and abs(dv["pex"] / dv["sch"] - 1) < 0.3, dv


def bench(kit, netlist, params, run):
    """Integrate 12.3 nA for 10 us (tb.sp style); returns v(out) at 11 us."""
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(kit["spiceinit"])
    b = params.get("bias", {"vbp": 1.8, "vbn": 1.1})
    (run / "tb.sp").write_text(f"""* tb
{kit['models'].format(pdk_root=kit['pdk_root'], corner='tt')}
.include {Path(netlist).resolve()}
X1 vdd 0 det out vbp vbn rst rstb cmi_cell
Vdd vdd 0 {kit['vdd']}
Vbp vbp 0 {b['vbp']}
Vbn vbn 0 {b['vbn']}
Vr rst 0 pulse({kit['vdd']} 0 1u 10n 10n 10u 20u)
Vrb rstb 0 pulse(0 {kit['vdd']} 1u 10n 10n 10u 20u)
Idet det 0 12.3n
Rdet det 0 1meg
.control
tran 10n 11.1u
meas tran v1 find v(out) at=11.0u
echo "RESULT $&v1"
.endc
.end
""")
    log = tool.run("ngspice", ["-b", "tb.sp"], run, "tb.log")
    vals = [s.split()[1] for s in log.read_text().splitlines() if s.startswith("RESULT ")]
    assert vals, f"no result in {log}"
    return float(vals[0])


def test_missing_tool_names_run_folder(sky130, gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(VamatchError) as e:
        drc.magic(gds, TOP, sky130, tmp_path / "m")
    msg = str(e.value)
    assert "\n" not in msg and "magic" in msg and str(tmp_path / "m") in msg


def test_faults_refuse_the_original(gds):
    with pytest.raises(VamatchError):
        faults.spacing_cut(gds, gds, TOP)
