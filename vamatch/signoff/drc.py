"""DRC sign-off: Magic's drc(full) deck and KLayout's sky130A_mr.drc (feol, beol, offgrid) on sky130A;
the kit's own KLayout runner run_drc.py on IHP SG13G2."""
import os
import re
import subprocess
import tempfile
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
    rules = rdb_rules(rep, "klayout drc", run_dir)
    return dict(count=sum(rules.values()), rules=rules, report=str(rep))


# run_drc.py options beyond the layout, top cell and run folder. Every rule group it runs by default stays
# on (main table: FEOL, BEOL, offgrid, angle, pin, forbidden, recommended; plus the extra rules deck
# sg13g2_maximal); antenna is off by default and stays off. Measured on a 14x10 um block (an earlier run).
RUN_DRC_OPTIONS = (
    "--no_density",     # density rules only mean something on a finished (filled) tile
    "--mp=1",           # one KLayout at a time: for a small block as fast as any split
    # run_drc.py hands --density_thr (default: every CPU) to the main and extra decks as their `threads`,
    # not to density alone: 1 keeps the run on one core, and was as fast as 2 (10.5 s vs 10.1 s in an earlier run)
    "--density_thr=1",
)


def kit_python(run_dir, what):
    """$PYTHON_EXE, the Python the kit's KLayout runners are made for, or a one-line error."""
    exe = os.environ.get("PYTHON_EXE", "").strip()
    if not exe:
        raise VamatchError(f"{what}: $PYTHON_EXE is not set (the kit runner's Python; run folder {run_dir})")
    if not (Path(exe).is_file() and os.access(exe, os.X_OK)):
        raise VamatchError(f"{what}: $PYTHON_EXE={exe} is not an executable file (run folder {run_dir})")
    return exe


def kit_runner(kit, rel, what, run_dir):
    """A script under the kit's KLayout folder (kit['klayout_path']), or a one-line error."""
    if not kit.get("klayout_path"):
        raise VamatchError(f"{what}: kit {kit['name']} has no klayout_path (run folder {run_dir})")
    p = kits.path(kit, kit["klayout_path"]) / rel
    if not p.is_file():
        raise VamatchError(f"{what}: {p} not found (run folder {run_dir})")
    return p


def fresh_dir(run_dir, prefix):
    """A new, empty folder under run_dir (the kit runners pick up the logs of earlier runs)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=prefix, dir=run_dir))


def run_drc_py(gds, top, kit, run_dir):
    """The kit's own DRC runner (IHP: libs.tech/klayout/tech/drc/run_drc.py) on `top` in gds.

    Runs `$PYTHON_EXE run_drc.py --path=GDS --topcell=TOP --run_dir=DIR` plus RUN_DRC_OPTIONS in a fresh
    folder DIR under run_dir. Returns dict(count, rules={rule: n}, report=<lyrdb>, options=[every option
    passed], decks=[rule decks it ran], switches={group: on} as the decks logged them, run_dir=DIR).
    Exit code 1 means violations (the count must say so too); anything else, or no report, is a one-line
    error naming the run folder.
    """
    what = "run_drc.py"
    py = kit_python(run_dir, what)
    deck = kit_runner(kit, "tech/drc/run_drc.py", what, run_dir)
    rd = fresh_dir(run_dir, "run_drc_").resolve()
    gds = Path(gds).resolve()
    opts = [f"--path={gds}", f"--topcell={top}", f"--run_dir={rd}", *RUN_DRC_OPTIONS]
    log = rd / "run_drc.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as f:
            r = subprocess.run([py, str(deck), *opts], cwd=rd, stdout=f, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, timeout=1800, env=env)
    except subprocess.TimeoutExpired:
        raise VamatchError(f"{what} timed out in {rd} (log {log.name})") from None
    # the merged report of the decks run (main + sg13g2_maximal); a single deck's report keeps its own name
    reps = sorted(rd.glob("*_full.lyrdb")) or sorted(rd.glob("*.lyrdb"))
    if r.returncode not in (0, 1) or len(reps) != 1:
        raise VamatchError(f"{what} failed (rc={r.returncode}, {len(reps)} report(s)) in {rd} (log {log.name})")
    rules = rdb_rules(reps[0], what, rd)
    count = sum(rules.values())
    if (r.returncode == 1) != (count > 0):
        raise VamatchError(f"{what}: rc={r.returncode} but {count} item(s) in {reps[0].name} in {rd}"
                           f" (log {log.name})")
    switches, decks = {}, []
    for lg in sorted(rd.glob(f"{gds.stem}_{top}_*.log")):      # one log a deck run: main, sg13g2_maximal
        decks.append(lg.stem[len(f"{gds.stem}_{top}_"):])
        for m in re.finditer(r":\s*([A-Za-z_ ]+?) enabled:\s*(true|false)", lg.read_text(errors="replace")):
            switches[m.group(1).strip()] = m.group(2) == "true"
    return dict(count=count, rules=rules, report=str(reps[0]), options=opts, decks=decks,
                switches=switches, run_dir=str(rd))


def rdb_rules(rep, what, run_dir):
    """Items of a KLayout report database by category name: {rule: n} (shared by the KLayout decks)."""
    db = rdb.ReportDatabase("")
    try:
        db.load(str(rep))
    except Exception as e:  # noqa: BLE001 - a broken report is a tool failure
        raise VamatchError(f"{what}: unreadable report {Path(rep).name} in {run_dir}: {str(e).splitlines()[0]}")
    names = {c.rdb_id(): c.name() for c in _cats(db)}
    rules = {}
    for it in db.each_item():
        n = names.get(it.category_id(), "?")
        rules[n] = rules.get(n, 0) + 1
    return rules


def _cats(db):
    stack = list(db.each_category())
    while stack:
        c = stack.pop()
        yield c
        stack.extend(c.each_sub_category())
