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
KITS = ["sky130", "ihp"]        # fixtures of conftest.py: a failure when the kit is absent


def kit_params(kit, tmp_path):
    """The committed sizes of the kit, or (no committed view yet) the tool's sizing of it."""
    committed = ROOT / "views" / kit["name"] / "cell_params.yaml"
    if committed.is_file():
        return yaml.safe_load(committed.read_text())
    return flow.size(kit, out=tmp_path / "views")


def compare(kit, sch_text, ref_text, name, run_dir):
    """A schematic (.sch text) netlisted by xschem against a template's SPICE text, by netgen: its
    parsed verdict, and the two .subckt lines (benches instantiate by position: the order matters)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    # the file stem names xschem's subckt, so it must be the cell name
    sch = run_dir / f"{name}.sch"
    sch.write_text(sch_text)
    sch_sp = xschem.netlist(sch, run_dir / "xschem", kit)
    ref = run_dir / f"{name}_ref.spice"
    ref.write_text(ref_text)
    heads = [next(l for l in f.read_text().splitlines() if l.lower().startswith(".subckt")).split()
             for f in (sch_sp, ref)]
    return lvs.netgen(sch_sp, ref, name, kit, run_dir / "netgen"), heads


def compare_cell(kit, sch_params, ref_params, run_dir):
    return compare(kit, xschem.cell_schematic(kit, sch_params), templates.cell_netlist(kit, ref_params),
                   "cmi_cell", run_dir)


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
    v, heads = compare_cell(kit, params, params, tmp_path / "cmp")
    assert v["match"] and not v["property_errors"] and v["pins_ok"], v
    # netgen pairs pins by name; benches instantiate by position, so the order must match too
    assert heads[0] == heads[1], heads


@pytest.mark.parametrize("kitname", KITS)
def test_planted_width_fault_is_caught(kitname, request, tmp_path):
    kit = request.getfixturevalue(kitname)
    params = kit_params(kit, tmp_path)
    bad = copy.deepcopy(params)
    # MP3 at half width: the output copy of the mirror, a gain error the netlists alone would hide
    bad["devices"]["MP3"]["w"] = round(params["devices"]["MP3"]["w"] / 2, 3)
    v, _ = compare_cell(kit, bad, params, tmp_path / "cmp")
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

    ref = tdi.netlist(kit, params)
    v, heads = compare(kit, xschem.amp_schematic(kit, params), ref, "tdi_amp", tmp_path / "ok")
    assert v["match"] and not v["property_errors"] and v["pins_ok"] and heads[0] == heads[1], (v, heads)
    bad = copy.deepcopy(params)
    bad["devices"]["MP1"]["w"] = round(params["devices"]["MP1"]["w"] / 2, 3)
    v, _ = compare(kit, xschem.amp_schematic(kit, bad), ref, "tdi_amp", tmp_path / "bad")
    assert v["match"] and v["property_errors"], v
