"""The xschem view of the unit cell against the SPICE template, compared by netgen, on each kit.

The .sch is rendered from the kit's sizes (the committed views/<kit>/cell_params.yaml, else
sized here), netlisted by batch xschem with the kit's symbols and xschemrc, and must match
cmi_cell.sp.j2 uniquely with equal W/L/m; a planted size fault proves the comparison can fail."""
import copy
from pathlib import Path

import pytest
import yaml

from vamatch import flow, kits, templates
from vamatch.signoff import lvs
from vamatch.templates import xschem

ROOT = Path(__file__).resolve().parent.parent
KITS = ["sky130", "ihp"]        # fixtures of conftest.py: `nokit` when the kit is absent


def kit_params(kit, tmp_path):
    """The committed sizes of the kit, or (no committed view yet) the tool's sizing of it."""
    committed = ROOT / "views" / kit["name"] / "cell_params.yaml"
    if committed.is_file():
        return yaml.safe_load(committed.read_text())
    return flow.size(kit, out=tmp_path / "views")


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


def test_committed_sky130_schematic_is_the_render():
    """The shared template renders the committed SKY130 view byte for byte (no kit needed)."""
    kit = kits.load("sky130")
    views = ROOT / "views" / "sky130"
    params = yaml.safe_load((views / "cell_params.yaml").read_text())
    assert (views / "cmi_cell.sch").read_text() == xschem.cell_schematic(kit, params)


@pytest.mark.parametrize("kitname", KITS)
def test_schematic_matches_template(kitname, request, tmp_path):
    kit = request.getfixturevalue(kitname)
    params = kit_params(kit, tmp_path)
    v = compare(kit, params, params, tmp_path / "cmp")
    assert v["match"] and not v["property_errors"] and v["pins_ok"], v
    # netgen pairs pins by name; benches instantiate by position, so the order must match too
    heads = [next(l for l in f.read_text().splitlines() if l.lower().startswith(".subckt"))
             for f in (tmp_path / "cmp" / "xschem" / "cmi_cell.spice", tmp_path / "cmp" / "cmi_cell_ref.spice")]
    assert heads[0].split() == heads[1].split(), heads


@pytest.mark.parametrize("kitname", KITS)
def test_planted_width_fault_is_caught(kitname, request, tmp_path):
    kit = request.getfixturevalue(kitname)
    params = kit_params(kit, tmp_path)
    bad = copy.deepcopy(params)
    # MP3 at half width: the output copy of the mirror, a gain error the netlists alone would hide
    bad["devices"]["MP3"]["w"] = round(params["devices"]["MP3"]["w"] / 2, 3)
    v = compare(kit, bad, params, tmp_path / "cmp")
    assert v["match"] and v["property_errors"], v


@pytest.mark.parametrize("kitname", KITS)
def test_amp_schematic_matches_template(kitname, request, tmp_path):
    """The TDI amplifier's xschem view (committed views/<kit>/tdi_amp.sch) against tdi_amp.sp.j2,
    by netgen, pins in order; MP1 at half width in the schematic is a property error."""
    from vamatch.blocks import tdi
    kit = request.getfixturevalue(kitname)
    views = ROOT / "views" / kit["name"]
    params = yaml.safe_load((views / tdi.PARAMS).read_text())
    assert (views / "tdi_amp.sch").read_text() == xschem.amp_schematic(kit, params)

    def cmp(sch_params, d):
        d.mkdir(parents=True, exist_ok=True)
        sch = d / "tdi_amp.sch"
        sch.write_text(xschem.amp_schematic(kit, sch_params))
        sch_sp = xschem.netlist(sch, d / "xschem", kit)
        ref = d / "tdi_amp_ref.spice"
        ref.write_text(tdi.netlist(kit, params))
        heads = [next(l for l in f.read_text().splitlines() if l.lower().startswith(".subckt")) for f in (sch_sp, ref)]
        assert heads[0].split() == heads[1].split(), heads
        return lvs.netgen(sch_sp, ref, "tdi_amp", kit, d / "netgen")

    v = cmp(params, tmp_path / "ok")
    assert v["match"] and not v["property_errors"] and v["pins_ok"], v
    bad = copy.deepcopy(params)
    bad["devices"]["MP1"]["w"] = round(params["devices"]["MP1"]["w"] / 2, 3)
    v = cmp(bad, tmp_path / "bad")
    assert v["match"] and v["property_errors"], v
