"""The readout channel's xschem view against its SPICE view (channel.sp.j2), by netgen, on each kit.

The view is hierarchical: channel.sch places the signal and the replica tdi_az, chan_sub and chan_bias
by their symbols; tdi_az.sch and chan_sub.sch place cmi_cell and tdi_amp, whose schematics are the
blocks' own views. Batch xschem netlists the folder into every subckt; netgen compares it with the
channel's SPICE (blocks.channel.netlist of the committed cell and TDI views and the channel's sizing,
the very text the flow writes, so a change of channel.sp.j2 is met at once) cell by cell: every subckt must match uniquely with equal
W/L/m and MIM w/l/m, and every .subckt line must list its pins in the SPICE order (benches
instantiate by position). One switch at half width in the schematic is a property error of its cell.

netgen reports a subcell's property errors in that cell's section and in a closing list only: its
final line and the top cell's section (all lvs.parse reads) still say `Circuits match uniquely.`,
so every cell's section is read here."""
import re
from pathlib import Path

import pytest
import yaml

from vamatch.blocks import channel as chan_block
from vamatch.signoff import lvs
from vamatch.sizing import channel as chan_sizing
from vamatch.templates import xschem

ROOT = Path(__file__).resolve().parent.parent
KITS = ["sky130", "ihp"]        # fixtures of conftest.py: a failure when the kit is absent
SUBCKTS = ("cmi_cell", "tdi_amp", "tdi_az", "chan_sub", "chan_bias", "channel")
FILES = {f"{c}.sch" for c in SUBCKTS} | {f"{c}.sym" for c in SUBCKTS if c != "channel"}


def views(kit):
    """The committed cell and TDI views of the kit and the channel sized around them (the channel's
    parameter view: its own keys, `cell` and `tdi`)."""
    v = ROOT / "views" / kit["name"]
    cell = yaml.safe_load((v / "cell_params.yaml").read_text())
    tdi = yaml.safe_load((v / "tdi_params.yaml").read_text())
    p = chan_sizing.size(kit, cell, tdi)
    p["cell"], p["tdi"] = cell, tdi
    return cell, tdi, p


def reference(kit, p):
    """The channel's whole SPICE view (cmi_cell, tdi_amp and the channel's subckts; no planted fault)."""
    return chan_block.netlist(kit, p)


def subckt_heads(text):
    """{subckt: [pins]} of every .subckt line, `+` continuations joined."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    heads = [ln.split()[1:] for ln in lines if ln.lower().startswith(".subckt")]
    return {h[0]: h[1:] for h in heads}


def cell_verdicts(report):
    """{cell: netgen's verdict line} of every `Subcircuit summary:` section of a report."""
    out = {}
    for part in re.split(r"^Subcircuit summary:\n", report, flags=re.M)[1:]:
        cell = re.match(r"Circuit 1:\s*(\S+)", part)[1]
        verdict = re.search(r"^(Netlists (?:match|do not match).*)$", part, re.M)
        out[cell] = verdict[1] if verdict else "(no verdict)"
    return out


def compare(kit, files, ref_text, run_dir):
    """Write the view's files into run_dir/view, netlist it there with batch xschem (run folder apart:
    the symbols are found beside the schematics, not in xschem's cwd), netgen it against ref_text."""
    view = run_dir / "view"
    view.mkdir(parents=True)
    for name, text in files.items():
        (view / name).write_text(text)
    sp = xschem.netlist(view / "channel.sch", run_dir / "xschem", kit)
    ref = run_dir / "channel_ref.spice"
    ref.write_text(ref_text)
    v = lvs.netgen(sp, ref, "channel", kit, run_dir / "netgen")
    report = Path(v["report"]).read_text()
    return v, report, subckt_heads(sp.read_text()), subckt_heads(ref_text)


def with_width(sch_text, name, factor):
    """sch_text with the instance `name`'s width (W= or w=...u) times factor."""
    m = re.search(r"\{name=%s\n(.*?)\}" % re.escape(name), sch_text, re.S)
    assert m, name
    body, n = re.subn(r"(?im)^(w=)([0-9.eE+-]+)", lambda g: f"{g[1]}{float(g[2]) * factor:.4g}", m[1], count=1)
    assert n == 1, m[1]
    return sch_text[:m.start(1)] + body + sch_text[m.end(1):]


@pytest.mark.parametrize("kitname", KITS)
def test_channel_schematic_matches_spice(kitname, request, tmp_path):
    kit = request.getfixturevalue(kitname)
    cell, tdi, p = views(kit)
    files = xschem.channel_schematic(kit, cell, tdi, p)
    assert set(files) == FILES, sorted(files)
    v, report, heads, ref_heads = compare(kit, files, reference(kit, p), tmp_path)
    assert v["match"] and not v["property_errors"] and v["pins_ok"], v
    verdicts = cell_verdicts(report)
    assert {c: verdicts.get(c) for c in SUBCKTS} == {c: "Netlists match uniquely." for c in SUBCKTS}, \
        (verdicts, v["report"])
    assert "had property errors" not in report, v["report"]
    # netgen pairs pins by name; benches instantiate by position: every .subckt line in the SPICE order
    assert set(heads) == set(ref_heads) == set(SUBCKTS), (sorted(heads), sorted(ref_heads))
    for c in SUBCKTS:
        assert heads[c] == ref_heads[c], (c, heads[c], ref_heads[c])


# (schematic cell, device): S2 of cell 1 (MS2A_1, the transfer switch onto the island) in tdi_az; the
# PMOS half of chan_sub's feedback transmission gate (MFOP): the PMOS switches are compared too
PLANTED = [("tdi_az", "MS2A_1"), ("chan_sub", "MFOP")]


@pytest.mark.parametrize("kitname", KITS)
@pytest.mark.parametrize("where,device", PLANTED)
def test_channel_planted_switch_width_is_caught(kitname, where, device, request, tmp_path):
    """One switch at half width in one schematic only: a property error (or mismatch) of that cell."""
    kit = request.getfixturevalue(kitname)
    cell, tdi, p = views(kit)
    files = xschem.channel_schematic(kit, cell, tdi, p)
    files[f"{where}.sch"] = with_width(files[f"{where}.sch"], device, 0.5)
    v, report, _, _ = compare(kit, files, reference(kit, p), tmp_path)
    verdicts = cell_verdicts(report)
    assert "property errors" in verdicts[where] or "do not match" in verdicts[where], (verdicts, v["report"])
    assert re.search(r"%s vs\. \S*%s" % (device, device), report), v["report"]
    # the other subckts (the channel itself only instantiates) are untouched
    others = [c for c in SUBCKTS if c not in (where, "channel")]
    assert all(verdicts[c] == "Netlists match uniquely." for c in others), (verdicts, v["report"])
