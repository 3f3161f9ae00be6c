"""The committed reports (reports/<kit>/*.md) held against what today's code writes.

Each committed report's third line names the whole command that wrote it (tests/conftest.py REPORT_CMDS);
the tests render the same report from the figures this run measured by the same steps (CI writes only in
its run folders) and every other line must be equal, character for character. A line the run cannot make
(a figure of a longer run than CI's) is named by the test and recomputed there from the committed case."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = 2          # index of the "Written by `...`." line


def header(cmd):
    return f"Written by `{cmd}`."


def stale_lines(committed, fresh, cmd, skip=lambda line: False):
    """[(line number, committed line, fresh line)] where the committed text (a path or its text) is not what
    this run wrote (`fresh`), plus its header when it does not name `cmd`. `skip(line)`: committed lines this
    run cannot make (left out of the comparison; the caller checks them otherwise). A missing report raises."""
    text = Path(committed).read_text() if isinstance(committed, Path) else committed
    old, new = text.splitlines(), fresh.splitlines()
    out = []
    if len(old) <= HEADER or old[HEADER] != header(cmd):
        out.append((HEADER + 1, old[HEADER] if len(old) > HEADER else None, header(cmd)))
    if len(new) <= HEADER or not new[HEADER].startswith("Written by `"):
        out.append((HEADER + 1, None, new[HEADER] if len(new) > HEADER else None))
    keep = [(n, x) for n, x in enumerate(old) if n != HEADER and not skip(x)]
    made = [x for n, x in enumerate(new) if n != HEADER]
    for k in range(max(len(keep), len(made))):
        a = keep[k] if k < len(keep) else (None, None)
        b = made[k] if k < len(made) else None
        if a[1] != b:
            out.append(((a[0] + 1) if a[0] is not None else None, a[1], b))
    return out


def report(kit, name):
    return ROOT / "reports" / kit["name"] / name
