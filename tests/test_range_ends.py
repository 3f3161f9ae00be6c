"""Every end of every range the sizing options document (vamatch/cli.py RANGES, README "Commands"): an input the
options accept either sizes the block (exit 0, a view, nothing on stderr) or is refused in one line on stderr
(exit 2, no view); a traceback is neither. `size cell` on each kit through the command line, in this process;
`size channel` at the ends the cell sizes (SKY130) and at both ends of --offset (each kit), with its offset
probes (one ngspice transient a switch) taken from the committed view, so the sizing around them is what runs. Where a refusal says a run folder is kept, the folder is there."""
import copy
import re

import pytest

from vamatch import cli, flow, units
from vamatch.sizing import channel_offset as co


def ends():
    """(option, value text) for both ends of each range, each alone and, for the pairs, with its neighbour."""
    e = lambda x: cli.eng([x])
    out = []
    for opt in ("iin", "tint", "cint"):
        _, _, lo, hi = cli.RANGES[opt]
        if opt == "tint":
            out += [(opt, e(lo)), (opt, e(hi))]
        else:
            out += [(opt, f"{e(lo)},{e(hi)}"), (opt, f"{e(lo)},{e(2 * lo)}"), (opt, f"{e(hi / 2)},{e(hi)}")]
    return out


CASES = ends()


def test_cases_are_the_ranges_ends():
    """The cases follow RANGES: both ends of each of --iin, --tint, --cint (a change of a range moves them)."""
    got = {(o, tuple(units.values(v, "F"))) for o, v in CASES}
    for o in ("iin", "tint", "cint"):
        lo, hi = cli.RANGES[o][2:]
        vals = sorted(x for oo, v in got if oo == o for x in v)
        assert vals[0] == pytest.approx(lo) and vals[-1] == pytest.approx(hi), (o, vals)
    assert ("iin", (1e-13, 1e-6)) in {(o, tuple(float(f"{x:.6g}") for x in v)) for o, v in got}


def judge(rc, err, out_dir, view):
    """Sized or refused in one line; never a traceback; a kept run folder exists."""
    lines = [x for x in err.splitlines() if x.strip()]
    assert "Traceback" not in err, err[-400:]
    if rc == 0:
        assert (out_dir / view).is_file() and not lines, (rc, lines)
        return "sized"
    assert rc == 2 and len(lines) == 1, (rc, lines)
    assert not (out_dir / view).exists(), lines
    for kept in re.findall(r"kept(?: in|:) (\S+?)\)?$", lines[0]):
        assert __import__("pathlib").Path(kept).is_dir(), lines[0]
    return "refused"


@pytest.mark.parametrize("opt,value", CASES, ids=[f"{o}={v}" for o, v in CASES])
def test_size_cell_at_the_ends(kit, opt, value, tmp_path, capsys):
    out = tmp_path / "views"
    rc = cli.main(["size", "cell", "--kit", kit["name"], f"--{opt}", value, "--out", str(out),
                   "--runs", str(tmp_path / "runs")])
    print(kit["name"], opt, value, judge(rc, capsys.readouterr().err, out, "cell_params.yaml"))


@pytest.fixture
def probe_from_view(kit, monkeypatch):
    pr = flow.load_params(kit, "channel")["predicted"]["offset"]
    monkeypatch.setattr(co, "probe", lambda *a, **k: copy.deepcopy({k: pr[k] for k in ("mean_v", "sensitivity")}))
    return pr


OFFSET = [("offset", cli.eng([cli.RANGES["offset"][2]])), ("offset", cli.eng([cli.RANGES["offset"][3]]))]
# the channel's sizing begins with the cell's (blocks/channel.py): the ends the cell refuses are refused there
# the same way (measured once on both kits, not re-run here); these are the ends the cell sizes, run on SKY130
# (on IHP once, through flow.size by a script not kept: --iin and --tint sized, --cint 50p,100p refused in one
# line; not in CI, for its time), and --offset, on each kit
UPPER = [c for c in CASES if c[0] == "tint" and c[1] == cli.eng([cli.RANGES["tint"][3]])
         or c[0] in ("iin", "cint") and c[1].startswith(cli.eng([cli.RANGES[c[0]][3] / 2]) + ",")]


def test_channel_cases():
    assert len(UPPER) == 3 and {o for o, _ in UPPER} == {"iin", "tint", "cint"}


@pytest.mark.parametrize("opt,value", UPPER, ids=[f"{o}={v}" for o, v in UPPER])
def test_size_channel_at_the_upper_ends(sky130, opt, value, monkeypatch, tmp_path, capsys):
    pr = flow.load_params(sky130, "channel")["predicted"]["offset"]
    monkeypatch.setattr(co, "probe", lambda *a, **k: copy.deepcopy({k: pr[k] for k in ("mean_v", "sensitivity")}))
    out = tmp_path / "views"
    rc = cli.main(["size", "channel", "--kit", "sky130", f"--{opt}", value, "--out", str(out),
                   "--runs", str(tmp_path / "runs")])
    judge(rc, capsys.readouterr().err, out, "channel_params.yaml")


@pytest.mark.parametrize("opt,value", OFFSET, ids=[f"{o}={v}" for o, v in OFFSET])
def test_size_channel_at_the_offset_ends(kit, opt, value, probe_from_view, tmp_path, capsys):
    out = tmp_path / "views"
    rc = cli.main(["size", "channel", "--kit", kit["name"], f"--{opt}", value, "--out", str(out),
                   "--runs", str(tmp_path / "runs")])
    cap = capsys.readouterr()
    verdict = judge(rc, cap.err, out, "channel_params.yaml")
    # 1 uV is under any floor; 1 V is met as sized
    assert verdict == ("refused" if units.value(value) < 1e-3 else "sized"), cap.err
