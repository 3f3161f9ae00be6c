"""The xschem view of the unit cell against the SPICE template, compared by netgen (SKY130).

The .sch is rendered from the committed sizes, netlisted by batch xschem with the kit's
symbols, and must match cmi_cell.sp.j2 uniquely with equal W/L/m; a planted size fault
proves the comparison can fail."""
import copy
from pathlib import Path

import yaml

from vamatch import templates
from vamatch.signoff import lvs
from vamatch.templates import xschem

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "views" / "sky130" / "cell_params.yaml"


def compare(kit, sch_params, ref_params, run_dir):
    """Schematic rendered from sch_params, netlisted by xschem, against the template SPICE
    rendered from ref_params; netgen's parsed verdict."""
    run_dir.mkdir(parents=True, exist_ok=True)
    # the file stem names xschem's subckt, so it must be the cell name
    sch = run_dir / "cmi_cell.sch"
    sch.write_text(xschem.cell_schematic(kit, sch_params))
    sch_sp = xschem.netlist(sch, run_dir / "xschem", kit)
    ref = run_dir / "cmi_cell_ref.spice"
    ref.write_text(templates.cell_netlist(kit, ref_params))
    return lvs.netgen(sch_sp, ref, "cmi_cell", kit, run_dir / "netgen")


def test_schematic_matches_template(sky130, tmp_path):
    params = yaml.safe_load(PARAMS.read_text())
    v = compare(sky130, params, params, tmp_path)
    assert v["match"] and not v["property_errors"] and v["pins_ok"], v
    # netgen pairs pins by name; benches instantiate by position, so the order must match too
    heads = [next(l for l in f.read_text().splitlines() if l.lower().startswith(".subckt"))
             for f in (tmp_path / "xschem" / "cmi_cell.spice", tmp_path / "cmi_cell_ref.spice")]
    assert heads[0].split() == heads[1].split(), heads


def test_planted_width_fault_is_caught(sky130, tmp_path):
    params = yaml.safe_load(PARAMS.read_text())
    bad = copy.deepcopy(params)
    # MP3 at half width: the output copy of the mirror, a gain error the netlists alone would hide
    bad["devices"]["MP3"]["w"] = round(params["devices"]["MP3"]["w"] / 2, 3)
    v = compare(sky130, bad, params, tmp_path)
    assert v["match"] and v["property_errors"], v
