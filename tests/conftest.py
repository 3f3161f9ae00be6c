"""Shared fixtures. Kit tests report `nokit` when the kit is absent, never a silent pass.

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


SECONDS = {}          # test file -> seconds of its tests' setup, call and teardown (fixtures count where first used)


def pytest_runtest_logreport(report):
    f = report.nodeid.split("::")[0]
    SECONDS[f] = SECONDS.get(f, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    """CI's time per test file."""
    terminalreporter.write_line("")
    terminalreporter.write_line("TIME PER TEST FILE (s)")
    for f, t in sorted(SECONDS.items(), key=lambda x: -x[1]):
        terminalreporter.write_line(f"  {t:8.1f}  {f}")


def kit_or_nokit(name):
    from vamatch import kits
    kit = kits.load(name)
    if not kits.installed(kit):
        pytest.skip(f"nokit: {kit['pdk']} not found under $PDK_ROOT ('{os.environ.get('PDK_ROOT', '')}')")
    for tool in ("ngspice", "magic", "netgen", "klayout"):
        if not shutil.which(tool):
            pytest.fail(f"kit {name} installed but tool '{tool}' missing from PATH")
    return kit


@pytest.fixture(scope="session")
def sky130():
    return kit_or_nokit("sky130")


@pytest.fixture(scope="session")
def ihp():
    return kit_or_nokit("ihp-sg13g2")


@pytest.fixture(scope="session", params=["sky130", "ihp-sg13g2"])
def kit(request):
    """Each kit in turn (`nokit` where it is absent): the unit cell goes through one chain on both."""
    return kit_or_nokit(request.param)


@pytest.fixture(scope="session")
def cell_params(kit, tmp_path_factory):
    """The cell sized by the tool from its defaults (the committed view must equal it)."""
    from vamatch import flow
    return flow.size(kit, out=tmp_path_factory.mktemp(f"views-{kit['name']}"))


@pytest.fixture(scope="session")
def cell_flow(kit, cell_params):
    """The whole spine once a kit: layout, checks, DRC, LVS, extraction, benches at the kit's corners."""
    from vamatch import flow
    cs = flow.corners(kit)
    res = flow.layout(kit, cs, "cell", params=cell_params)
    flow.write_report(kit, cell_params, res["summary"], cs, folder=res["run"])     # CI writes in run folders
    return res


@pytest.fixture(scope="session")
def tdi_params(kit, tmp_path_factory):
    """The TDI stage sized by the tool from the committed cell view (the committed view must equal it)."""
    from vamatch import flow
    return flow.size(kit, "tdi", out=tmp_path_factory.mktemp(f"tdi-views-{kit['name']}"))


@pytest.fixture(scope="session")
def tdi_flow(kit, tdi_params):
    """The amplifier through the one chain once a kit: layout, checks, DRC, LVS, extraction, benches."""
    from vamatch import flow
    cs = flow.corners(kit)
    res = flow.layout(kit, cs, "tdi", params=tdi_params)
    flow.write_report(kit, tdi_params, res["summary"], cs, "tdi", folder=res["run"])
    return res
