"""DRC sign-off on sky130A: Magic's drc(full) deck and KLayout's sky130A_mr.drc (feol, beol, offgrid)."""
from pathlib import Path

import klayout.rdb as rdb

from vamatch import VamatchError, kits
from vamatch.layout import tool


def magic(gds, top, kit, run_dir):
    """Magic drc(full), euclidean; returns dict(count, rules={why: n}).

    The count is taken from `drc listall why` (one entry a box), written to drc_magic.txt by the script
    itself, so log noise can not be mistaken for a result.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    res = run_dir / "drc_magic.txt"
    res.unlink(missing_ok=True)
    tcl = f"""
gds read {Path(gds).resolve()}
load {top}
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set f [open {res.name} w]
puts $f "total [drc list count total]"
foreach {{why boxes}} [drc listall why] {{ puts $f "rule [llength $boxes]\\t$why" }}
close $f
"""
    tool.magic(kit, tcl, run_dir, "drc_magic")
    tool.need(res, "magic drc", run_dir, "drc_magic.log")
    rules = {}
    for line in res.read_text().splitlines():
        if line.startswith("rule "):
            n, why = line[5:].split("\t", 1)
            rules[why.strip()] = rules.get(why.strip(), 0) + int(n)
    return dict(count=sum(rules.values()), rules=rules, report=str(res))


def klayout(gds, top, kit, run_dir):
    """KLayout sky130A_mr.drc with feol=1 beol=1 offgrid=1; items counted with klayout.rdb."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    rep = run_dir / "drc_klayout.lyrdb"
    rep.unlink(missing_ok=True)
    deck = kits.path(kit, kit["klayout_drc"]["deck"])
    tool.run("klayout", ["-b", "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={top}",
                         "-rd", f"report={rep.resolve()}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
                         "-rd", "thr=1", "-r", deck], run_dir, "drc_klayout.log")
    tool.need(rep, "klayout drc", run_dir, "drc_klayout.log")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(rep))
    except Exception as e:  # noqa: BLE001 - a broken report is a tool failure
        raise VamatchError(f"klayout drc: unreadable report {rep.name} in {run_dir}: {str(e).splitlines()[0]}")
    names = {c.rdb_id(): c.name() for c in _cats(db)}
    rules = {}
    for it in db.each_item():
        n = names.get(it.category_id(), "?")
        rules[n] = rules.get(n, 0) + 1
    return dict(count=sum(rules.values()), rules=rules, report=str(rep))


def _cats(db):
    stack = list(db.each_category())
    while stack:
        c = stack.pop()
        yield c
        stack.extend(c.each_sub_category())
