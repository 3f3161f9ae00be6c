"""LVS with Netgen against the rendered schematic; the verdict is read from the report text."""
import re
from pathlib import Path

from vamatch import kits
from vamatch.layout import tool


def netgen(layout_spice, schematic_spice, top, kit, run_dir):
    """Netgen LVS; returns dict(match, property_errors, pins_ok, report).

    match: the top cell printed `Circuits match uniquely.` (netgen's exit code does not tell);
    property_errors: `Property errors were found.` (W/L/m off by more than netgen's tolerance);
    pins_ok: the top cell's pins were matched (no pin mismatch, and the pin table reached).
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    rep = run_dir / "lvs.out"
    rep.unlink(missing_ok=True)
    setup = kits.path(kit, kit["netgen"]["setup"])
    tool.run("netgen", ["-batch", "lvs", f"{Path(layout_spice).resolve()} {top}",
                        f"{Path(schematic_spice).resolve()} {top}", setup, rep.name], run_dir, "lvs.log")
    tool.need(rep, "netgen lvs", run_dir, "lvs.log")
    return parse(rep.read_text(), top) | dict(report=str(rep))


def parse(text, top):
    """Verdict of the top cell's section of a netgen report (subcells are compared first)."""
    heads = [m.start() for m in re.finditer(r"^Subcircuit summary:", text, re.M)]
    sec = text[heads[-1]:] if heads else text
    final = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    match = "Circuits match uniquely." in sec and (not final or "Circuits match uniquely." in final[-1])
    prop = "Property errors were found." in sec
    # the top cell's pin table: every row must pair the same pin, no "**Mismatch**"
    pins = re.findall(r"^Subcircuit pins:\n(.*?)^-{20,}\s*$", sec, re.M | re.S)
    table = pins[-1] if pins else ""
    pins_ok = bool(table) and "Mismatch" not in table and "(no pin" not in table and \
        "failed pin matching" not in sec and "Cell pin lists are equivalent." in sec
    return dict(match=match, property_errors=prop, pins_ok=pins_ok)
