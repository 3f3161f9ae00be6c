"""Shared fixtures. A test that needs a kit or tool that is absent FAILS with one line naming what is
missing; no test is ever skipped: a run that reports a skip (or an xfail) ends non-zero.

Measured figures go to runs/pytest/measured (cleared at the start of a session), which
`vamatch spec --runs runs/pytest` prints after the tests."""
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path(os.environ.setdefault("VAMATCH_RUNS", str(ROOT / "runs" / "pytest")))


def pytest_sessionstart(session):
    shutil.rmtree(RUNS / "measured", ignore_errors=True)


SKIPPED = []          # node ids reported skipped (or xfailed): each one fails the run
SECONDS = {}          # test file -> seconds of its tests' setup, call and teardown (fixtures count where first used)


def pytest_runtest_logreport(report):
    f = report.nodeid.split("::")[0]
    SECONDS[f] = SECONDS.get(f, 0.0) + report.duration
    if report.skipped:
        SKIPPED.append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    """A check that cannot run fails: a skip anywhere turns a green run red."""
    if SKIPPED and exitstatus == 0:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter):
    """CI's time per test file."""
    terminalreporter.write_line("")
    terminalreporter.write_line("TIME PER TEST FILE (s)")
    for f, t in sorted(SECONDS.items(), key=lambda x: -x[1]):
        terminalreporter.write_line(f"  {t:8.1f}  {f}")
    if SKIPPED:
        terminalreporter.write_line(f"FAILED RUN: {len(SKIPPED)} test(s) skipped or xfailed, never a pass: "
                                    + ", ".join(SKIPPED[:5]) + (" ..." if len(SKIPPED) > 5 else ""))


def need_kit(name):
    """The kit's data, or a one-line FAILURE naming the kit or tool that is missing (never a skip)."""
    from vamatch import kits
    kit = kits.load(name)
    if not kits.installed(kit):
        pytest.fail(f"missing kit: {kit['name']} ({kit['pdk']}) not found under $PDK_ROOT "
                    f"('{os.environ.get('PDK_ROOT', '')}')", pytrace=False)
    for tool in ("ngspice", "magic", "netgen", "klayout"):
        if not shutil.which(tool):
            pytest.fail(f"missing tool: '{tool}' not on PATH (kit {kit['name']})", pytrace=False)
    return kit


@pytest.fixture(scope="session")
def sky130():
    return need_kit("sky130")


@pytest.fixture(scope="session")
def ihp():
    return need_kit("ihp-sg13g2")


@pytest.fixture(scope="session", params=["sky130", "ihp-sg13g2"])
def kit(request):
    """Each kit in turn (a failure where it is absent): the unit cell goes through one chain on both."""
    return need_kit(request.param)


# A session fixture of the parametrized `kit` is set up again each time pytest's order moves from one kit to
# the other and back (measured: the amplifier's whole chain three times on SKY130 in one run); these keep each
# kit's result for the session, so a flow runs once a kit.
_ONCE = {}


def once(name, kit, make):
    key = (name, kit["name"])
    if key not in _ONCE:
        _ONCE[key] = make()
    return _ONCE[key]


@pytest.fixture(scope="session")
def cell_params(kit, tmp_path_factory):
    """The cell sized by the tool from its defaults (the committed view must equal it)."""
    from vamatch import flow
    return once("cell_params", kit, lambda: flow.size(kit, out=tmp_path_factory.mktemp(f"views-{kit['name']}")))


# The command that writes each committed report (its header names it, whole), and the header of the copy CI
# writes in its run folder by the same steps; tests/test_reports.py holds the two equal line for line.
REPORT_CMDS = {"cell": "vamatch layout cell --kit {kit}", "tdi": "vamatch layout tdi --kit {kit}",
               "channel": "vamatch bench channel --kit {kit} --mc 200 --report",
               "noise": "vamatch bench channel --kit {kit} --noise --report"}   # its transient: the committed long form
CI_CMD = "pytest tests/ (the steps of {cmd})"
CELL_CMD = CI_CMD.format(cmd=REPORT_CMDS["cell"])
TDI_CMD = CI_CMD.format(cmd=REPORT_CMDS["tdi"])


@pytest.fixture(scope="session")
def cell_flow(kit, cell_params):
    """The whole spine once a kit: layout, checks, DRC, LVS, extraction, benches at the kit's corners."""
    from vamatch import flow

    def make():
        cs = flow.corners(kit)
        res = flow.layout(kit, cs, "cell", params=cell_params)
        flow.write_report(kit, cell_params, res["summary"], cs, CELL_CMD.format(kit=kit["name"]),
                          folder=res["run"])     # CI writes in run folders
        return res
    return once("cell_flow", kit, make)


@pytest.fixture(scope="session")
def tdi_params(kit, tmp_path_factory):
    """The TDI stage sized by the tool from the committed cell view (the committed view must equal it)."""
    from vamatch import flow
    return once("tdi_params", kit, lambda: flow.size(kit, "tdi", out=tmp_path_factory.mktemp(f"tdi-views-{kit['name']}")))


@pytest.fixture(scope="session")
def tdi_flow(kit, tdi_params):
    """The amplifier through the one chain once a kit: layout, checks, DRC, LVS, extraction, benches."""
    from vamatch import flow

    def make():
        cs = flow.corners(kit)
        res = flow.layout(kit, cs, "tdi", params=tdi_params)
        flow.write_report(kit, tdi_params, res["summary"], cs, TDI_CMD.format(kit=kit["name"]), "tdi", folder=res["run"])
        return res
    return once("tdi_flow", kit, make)


@pytest.fixture(scope="session")
def lag_bench(kit):
    """The input loop's lag at the table's corners on the committed cell view, one ngspice process a corner
    (tests/test_lag.py reads it again; tests/test_channel_noise.py renders the noise report's lag table)."""
    import time
    from vamatch import flow, spec
    from vamatch.benches import lag, ngspice
    params = flow.load_params(kit, "cell")
    corners = spec.bench()["corners"][kit["name"]]
    d = RUNS / "lag" / kit["name"]

    def make():
        t = time.perf_counter()
        with ngspice.counting() as runs:
            figs = lag.run(kit, params, corners, d)
        print(f"\n{kit['name']} lag bench: {time.perf_counter() - t:.1f} s for {', '.join(corners)}")
        assert len(runs) == len(corners)
        spec.record(kit["name"], *lag.values(figs))
        return dict(params=params, figs=figs, dir=d, corners=corners)
    return once("lag_bench", kit, make)
