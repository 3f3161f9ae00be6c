"""The committed reports of the laid-out blocks (reports/<kit>/unit_cell.md, tdi_amp.md) are what today's code
writes: the chain of this run (conftest's cell_flow / tdi_flow, the steps of `vamatch layout cell|tdi`) renders
its report into its run folder and every line but the header's command equals the committed one; the header
names the whole command (tests/conftest.py REPORT_CMDS). The channel's reports are held in tests/test_channel.py
and tests/test_channel_noise.py by the same comparison (tests/committed.py). The comparison's own gates: a
figure changed, a line gone or added, another command in the header, or the report missing, each fails."""
from pathlib import Path

import pytest

from committed import ROOT, report, stale_lines
from conftest import REPORT_CMDS
from vamatch import blocks


def _same(kit, block, res):
    name = blocks.get(block).REPORT
    fresh = (Path(res["run"]) / name).read_text()
    d = stale_lines(report(kit, name), fresh, REPORT_CMDS[block].format(kit=kit["name"]))
    assert not d, (f"reports/{kit['name']}/{name} is stale (re-run `{REPORT_CMDS[block].format(kit=kit['name'])}`): "
                   + "; ".join(f"line {n}: {a!r} -> {b!r}" for n, a, b in d[:6]))


def test_unit_cell_report_is_reproduced(kit, cell_flow):
    _same(kit, "cell", cell_flow)


def test_tdi_amp_report_is_reproduced(kit, tdi_flow):
    _same(kit, "tdi", tdi_flow)


# ---- the comparison's gates, on the committed texts themselves (no simulation) ------------------------------

NAMES = sorted(p.relative_to(ROOT / "reports").as_posix() for p in (ROOT / "reports").glob("*/*.md"))


def _cmd(rel):
    k, name = rel.split("/")
    block = {"unit_cell.md": "cell", "tdi_amp.md": "tdi", "channel.md": "channel", "noise.md": "noise"}[name]
    return REPORT_CMDS[block].format(kit=k)


def _fresh(text):
    """The same text as CI would write it: its header names CI's steps."""
    lines = text.splitlines()
    lines[2] = "Written by `pytest tests/ (the steps of ...)`."
    return "\n".join(lines) + "\n"


def test_every_committed_report_has_a_command():
    assert len(NAMES) == 8, NAMES            # four reports a kit, two kits
    for rel in NAMES:
        text = (ROOT / "reports" / rel).read_text()
        assert not stale_lines(text, _fresh(text), _cmd(rel)), rel


@pytest.mark.parametrize("rel", NAMES)
def test_a_stale_report_fails(rel):
    text = (ROOT / "reports" / rel).read_text()
    lines = text.splitlines()
    k = next(n for n, x in enumerate(lines) if n > 3 and any(c.isdigit() for c in x))
    digit = next(j for j, c in enumerate(lines[k]) if c.isdigit())
    changed = lines[k][:digit] + str((int(lines[k][digit]) + 1) % 10) + lines[k][digit + 1:]
    one_figure = "\n".join(lines[:k] + [changed] + lines[k + 1:]) + "\n"
    assert stale_lines(one_figure, _fresh(text), _cmd(rel)), "a changed figure passed"
    assert stale_lines(text, _fresh(one_figure), _cmd(rel)), "a changed fresh figure passed"
    gone = "\n".join(lines[:k] + lines[k + 1:]) + "\n"
    assert stale_lines(gone, _fresh(text), _cmd(rel)), "a line gone passed"
    assert stale_lines(text, _fresh(gone), _cmd(rel)), "a line the run adds passed"
    assert stale_lines(text, _fresh(text), _cmd(rel) + " --corners tt"), "another command in the header passed"
    assert stale_lines(text, text.replace("Written by `", "Written: `", 1), _cmd(rel)), "a fresh text without header passed"
    with pytest.raises(FileNotFoundError):
        stale_lines(ROOT / "reports" / "nokit" / "unit_cell.md", text, _cmd(rel))
