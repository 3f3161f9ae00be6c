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
    """Verdict of the top cell's section of a netgen report (subcells come first in the file)."""
    # the top cell is compared last; its section starts at the last "Circuit 1 contains" header
    sec = text
    heads = [m.start() for m in re.finditer(r"^Subcircuit summary:", text, re.M)]
    if heads:
        sec = text[heads[-1]:]
    match = "Circuits match uniquely." in sec
    prop = "Property errors were found." in sec
    pins_bad = re.search(r"(?i)pin mismatch|Cells have no pins|do not match pins|mismatched pins", sec) is not None
    # the pin table is printed only when pins are compared; "Circuits match" requires nets incl. pins
    pins_ok = match and not pins_bad and re.search(r"^Subcircuit pins:", sec, re.M) is not None
    return dict(match=match, property_errors=prop, pins_ok=pins_ok)
