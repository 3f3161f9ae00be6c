"""Bad input: a one-line error and a non-zero exit, nothing lost."""
import os
import subprocess
import sys

import pytest

from vamatch import VamatchError, units


def vamatch(*args, env=None):
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "vamatch.cli", *args], capture_output=True, text=True, env=e)


@pytest.mark.parametrize("args,msg", [
    (["size", "cell", "--kit", "nokit"], "unknown kit"),
    (["size", "cell", "--iin=-1n,55n"], "must be positive"),
    (["size", "cell", "--iin=0,55n"], "must be positive"),
    (["size", "cell", "--tint=ten"], "not a number"),
    (["bench", "cell", "--corners", "tt,zz"], "unknown corner"),
    (["pelgrom", "--dev", "nfet_bogus"], "unknown device"),
    (["bench", "cell", "--mc", "1"], "at least 2 runs"),
    (["bench", "cell", "--mc", "40", "--seed", "-3"], "must not be negative"),
    (["size", "tdi", "--iin=-1n,55n"], "must be positive"),
    (["size", "tdi", "--tint=0"], "must be positive"),
    (["bench", "tdi", "--mc", "40"], "built for the cell"),
    (["bench", "tdi", "--corners", "tt,zz"], "unknown corner"),
    (["size", "cell", "--offset", "1m"], "channel's target"),
    (["size", "tdi", "--offset", "1m"], "channel's target"),
    (["size", "cell", "--iin", "5n"], "two currents"),
    (["size", "channel", "--offset=-1m"], "must be positive"),
    (["size", "channel", "--offset", "0"], "must be positive"),
    (["bench", "cell", "--netlist", "no/such/extracted.spice"], "--netlist: no such file"),
    (["bench", "tdi", "--netlist", "no/such/extracted.spice"], "--netlist: no such file"),
])
def test_bad_input_one_line(args, msg):
    p = vamatch(*args)
    assert p.returncode != 0
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and msg in lines[0], p.stderr


def test_missing_tool_and_missing_kit(tmp_path):
    p = vamatch("bench", "cell", "--corners", "tt", "--runs", str(tmp_path),
                env={"PATH": os.path.dirname(sys.executable)})
    assert p.returncode != 0 and ("missing tool" in p.stderr or "not installed" in p.stderr), p.stderr
    p = vamatch("size", "cell", env={"PDK_ROOT": ""})
    assert p.returncode != 0 and "not installed" in p.stderr and len(p.stderr.strip().splitlines()) == 1


def test_units():
    assert units.values("1.2n,55n") == pytest.approx([1.2e-9, 55e-9])
    assert units.value("460f") == pytest.approx(460e-15)
    assert units.value("10u") == pytest.approx(1e-5)
    assert units.value("1meg") == pytest.approx(1e6)


def test_missing_kit_fails_not_skipped(tmp_path):
    """With $PDK_ROOT empty every kit test FAILS with one line naming the missing kit; none passes, none skips."""
    here = os.path.dirname(__file__)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rs", os.path.join(here, "test_cell_bench.py"),
                        "-p", "no:cacheprovider"], capture_output=True, text=True,
                       env=dict(os.environ, PDK_ROOT="", VAMATCH_RUNS=str(tmp_path)))
    last = p.stdout.strip().splitlines()[-1]
    assert p.returncode != 0 and "skipped" not in last and " passed" not in p.stdout, p.stdout[-2000:]
    assert "missing kit: sky130 (sky130A) not found under $PDK_ROOT" in p.stdout, p.stdout[-2000:]
    assert "missing kit: ihp-sg13g2 (ihp-sg13g2) not found under $PDK_ROOT" in p.stdout, p.stdout[-2000:]


@pytest.mark.parametrize("body", ["pytest.skip('absent')", "pytest.xfail('absent')",
                                  "pytest.importorskip('no_such_module_vamatch')"])
def test_a_skip_fails_the_run(tmp_path, body):
    """One skipped (or xfailed) test among passing ones turns the run red (tests/conftest.py's hook); the same
    folder without it is green, so the hook is what fails it."""
    import shutil
    here = os.path.dirname(__file__)
    shutil.copy(os.path.join(here, "conftest.py"), tmp_path / "conftest.py")
    (tmp_path / "test_ok.py").write_text("def test_a():\n    assert True\n")
    env = dict(os.environ, VAMATCH_RUNS=str(tmp_path / "runs"))
    args = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)]
    green = subprocess.run(args, capture_output=True, text=True, env=env)
    assert green.returncode == 0, green.stdout[-2000:]
    (tmp_path / "test_gone.py").write_text(f"import pytest\n\ndef test_b():\n    {body}\n")
    red = subprocess.run(args, capture_output=True, text=True, env=env)
    assert red.returncode == 1 and "FAILED RUN: 1 test(s) skipped" in red.stdout, red.stdout[-2000:]


@pytest.mark.parametrize("fail", [None, "ihp", "sky"])
def test_both_halves_run_and_either_fails_the_tests(tmp_path, fail):
    """.ci/tests (README's test command) runs both halves: a copy of it over a folder of three tests (one named
    for ihp, one for sky130, one for neither) runs each once, in the half its name puts it in, merges the
    halves' measured figures, and exits non-zero when a test of either half fails."""
    import shutil
    here = os.path.dirname(__file__)
    (tmp_path / ".ci").mkdir()
    shutil.copy(os.path.join(here, "..", ".ci", "tests"), tmp_path / ".ci" / "tests")
    t = tmp_path / "tests"
    t.mkdir()
    body = "import os, pathlib\n\ndef mark(name):\n    p = pathlib.Path(os.environ['VAMATCH_RUNS']) / 'measured' / name\n" \
           "    p.mkdir(parents=True, exist_ok=True)\n    (p / 'row.json').write_text('{}')\n"
    (t / "test_x.py").write_text(body + "".join(
        f"\n\ndef test_{n}():\n    mark('{n}')\n    assert {fail != n.split('_')[0]!r}\n"
        for n in ("ihp_a", "sky_b", "plain_c")))
    runs = tmp_path / "runs" / "pytest"
    p = subprocess.run(["bash", str(tmp_path / ".ci" / "tests"), "-p", "no:cacheprovider"], capture_output=True,
                       text=True, env=dict(os.environ, VAMATCH_RUNS=str(runs)), cwd=tmp_path)
    assert (p.returncode == 0) == (fail is None), p.stdout[-2000:]
    a, b = (runs.parent / "pytest.out.a").read_text(), (runs.parent / "pytest.out.b").read_text()
    want_a = "1 failed, 1 passed" if fail == "sky" else "2 passed"
    want_b = "1 failed" if fail == "ihp" else "1 passed"
    assert want_a in a.splitlines()[-1] and want_b in b.splitlines()[-1], (a[-300:], b[-300:])
    assert sorted(x.name for x in (runs / "measured").iterdir()) == ["ihp_a", "plain_c", "sky_b"]


@pytest.mark.parametrize("args", [["size", "cell", "--iin", "-1n,5n"], ["size", "cell", "--iin", "5n,-.1n"],
                                  ["size", "cell", "--kit", "sky130", "--iin", "-1n"]])
def test_negative_current_as_separate_argument(args):
    """argparse takes `-1n,5n` for an option; the CLI hands it to the check instead."""
    p = vamatch(*args)
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1, p.stderr
    assert "detector currents must be positive" in lines[0] and "usage" not in p.stderr, p.stderr


def test_join_negative_only_joins_value_options():
    from vamatch import cli
    opts = cli.value_options(cli.parser())
    assert {"--iin", "--tint", "--cint", "--kit", "--corners"} <= opts and "--strict" not in opts
    assert cli.join_negative(["size", "cell", "--iin", "-1n,5n", "--tint", "10u"], opts) == \
        ["size", "cell", "--iin=-1n,5n", "--tint", "10u"]
    assert cli.join_negative(["spec", "--strict", "-1"], opts) == ["spec", "--strict", "-1"]
    assert cli.join_negative(["size", "cell", "--out", "-x"], opts) == ["size", "cell", "--out", "-x"]


def test_workers_follow_the_affinity_mask(monkeypatch):
    from vamatch.benches import cell
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    assert cell.cores() == 2 and cell.workers(5) == 2 and cell.workers(1) == 1 and cell.workers(0) == 1
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(6)), raising=False)
    assert cell.workers(5) == 5 and cell.workers(9) == 6


def test_size_prints_where_it_wrote(sky130, tmp_path):
    out = tmp_path / "views"
    p = vamatch("size", "cell", "--kit", "sky130", "--out", str(out))
    assert p.returncode == 0, p.stderr
    last = p.stdout.strip().splitlines()[-1]
    assert last == f"views written: {out.resolve()}", last
    assert {"cell_params.yaml", "cmi_cell.sp", "cmi_cell.sch"} <= {f.name for f in out.iterdir()}


@pytest.mark.parametrize("cmd", ["layout", "run"])
def test_layout_refused_without_layout_section(cmd, monkeypatch, capsys, tmp_path):
    """A kit whose file has no `layout:` section is refused up front: one line, exit 2, nothing run."""
    import copy

    from vamatch import cli, flow, kits
    real = kits.load

    def load(name, layout):
        kit = copy.deepcopy(real(name))
        kit.pop("layout", None)
        if layout:
            kit["layout"] = {"devices": "stub"}
        return kit

    called = []
    stub = lambda *a, **k: called.append(a) or (_ for _ in ()).throw(cli.VamatchError("stub flow reached"))
    for f in ("size", "bench_block", "layout"):
        monkeypatch.setattr(flow, f, stub)
    argv = [cmd] + (["cell"] if cmd == "layout" else []) + ["--kit", "ihp-sg13g2", "--runs", str(tmp_path)]

    monkeypatch.setattr(kits, "load", lambda name: load(name, False))
    assert cli.main(argv) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "no `layout:` section" in err[0] and "ihp-sg13g2" in err[0], err
    assert called == [] and not any(tmp_path.iterdir())

    monkeypatch.setattr(kits, "load", lambda name: load(name, True))     # with the section it goes on
    assert cli.main(argv) == 2 and called
    assert "stub flow reached" in capsys.readouterr().err


@pytest.mark.parametrize("text, ok", [
    ("5 passed in 1.20s", True),
    ("=== 5 passed in 1.20s ===", True),
    ("5 passed, 1 skipped in 1.20s", False),
    ("1 skipped, 5 passed in 1.20s", False),
    ("5 passed, 1 xfailed in 1.20s", False),
    ("5 passed, 1 xpassed in 1.20s", False),
    ("5 passed in 1.20s\nTraceback: garbled", False),
    ("", False),
    (None, False)])
def test_ci_fails_on_a_skip(tmp_path, text, ok):
    """.ci/no-skips (run by .ci/run on pytest's output): a skip, an xfail, a garbled or missing output fails."""
    f = tmp_path / "pytest.out"
    if text is not None:
        f.write_text("...\n" + text + "\n")
    p = subprocess.run(["bash", os.path.join(os.path.dirname(__file__), "..", ".ci", "no-skips"), str(f)],
                       capture_output=True, text=True)
    assert (p.returncode == 0) == ok, p.stdout


@pytest.mark.parametrize("took, ok", [("0", True), ("3599", True), ("3600", True), ("3601", False), ("7670", False),
                                      ("", False), ("12m", False), ("-5", False), ("3600.5", False)])
def test_ci_fails_over_an_hour(took, ok):
    """.ci/in-time (run by .ci/run on its own time): 3600 s passes, a second more fails; a missing or garbled
    time fails."""
    p = subprocess.run(["bash", os.path.join(os.path.dirname(__file__), "..", ".ci", "in-time"), took],
                       capture_output=True, text=True)
    assert (p.returncode == 0) == ok, p.stdout


@pytest.mark.parametrize("change, ok", [(None, True), ("modify", False), ("new", False), ("delete", False),
                                        ("ignored", True), ("nogit", False)])
def test_ci_fails_on_a_dirty_tree(tmp_path, change, ok):
    """.ci/clean-tree (run by .ci/run after the tests): a committed file changed or deleted, or a new file
    left, fails; a file under an ignored folder (runs/) passes; a folder that is no checkout fails."""
    repo = tmp_path / "r"
    repo.mkdir()
    if change != "nogit":
        git = lambda *a: subprocess.run(["git", "-C", str(repo), *a], check=True, capture_output=True)
        git("init", "-q")
        (repo / ".gitignore").write_text("runs/\n")
        (repo / "report.md").write_text("figure 1.0\n")
        git("add", "-A")
        git("-c", "user.email=ci@vamatch", "-c", "user.name=ci", "commit", "-qm", "x")
    if change == "modify":
        (repo / "report.md").write_text("figure 1.1\n")
    elif change == "new":
        (repo / "left.csv").write_text("x\n")
    elif change == "delete":
        (repo / "report.md").unlink()
    elif change == "ignored":
        (repo / "runs").mkdir()
        (repo / "runs" / "out.md").write_text("x\n")
    p = subprocess.run(["bash", os.path.join(os.path.dirname(__file__), "..", ".ci", "clean-tree"), str(repo)],
                       capture_output=True, text=True, env=dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path)))
    assert (p.returncode == 0) == ok, p.stdout + p.stderr


# ---- every numeric option of every command: a mistyped or impossible number is refused before any work --------

TEXT_OPTIONS = {"--kit", "--out", "--netlist", "--corners", "--dev"}       # names, folders, lists of names
BAD = {  # option -> texts that must be refused: unknown letters, then values the option cannot mean here
    "--iin": ["1.2x,55n", "1.2n,55q", "1.2,55n", "1.2n,55nF"], "--tint": ["10q", "10", "10uA"],
    "--cint": ["460q,920f", "460,920f", "460f,920fA"], "--offset": ["10q", "5", "10mA"],
    "--mc": ["12q", "1e3", "999999999", "1"], "--seed": ["7x", "-1", "1e3", "99999999999"],
    "--frames": ["21q", "1", "999999999"], "--streams": ["2x", "0", "999"],
    "--runs": ["40x", "1", "999999999"]}
REQUIRED = {"size": ["cell"], "bench": ["cell"], "layout": ["cell"], "run": [], "pelgrom": ["--dev", "nfet_g5v0d10v5"],
            "spec": []}


def numeric_options():
    """(command, option) for every option of every sub-command that takes a number (the common --runs, a
    folder, is not one; pelgrom's --runs counts draws)."""
    import argparse
    from vamatch import cli
    out = []
    for a in cli.parser()._actions:
        if isinstance(a, argparse._SubParsersAction):
            for cmd, p in a.choices.items():
                for o in p._actions:
                    name = next((s for s in o.option_strings if s.startswith("--")), None)
                    if name is None or o.nargs == 0 or name in TEXT_OPTIONS or name == "--help":
                        continue
                    if name == "--runs" and cmd != "pelgrom":
                        continue
                    out.append((cmd, name))
    return out


def test_every_numeric_option_is_walked():
    got = numeric_options()
    assert {o for _, o in got} == set(BAD), got
    assert ("size", "--cint") in got and ("pelgrom", "--runs") in got and ("bench", "--mc") in got


@pytest.mark.parametrize("cmd, opt", numeric_options())
def test_mistyped_number_is_one_line(cmd, opt, tmp_path, capsys, monkeypatch):
    """Each bad text: exit 2, one line on stderr naming the text, nothing written (views, runs)."""
    from vamatch import cli
    monkeypatch.setenv("VAMATCH_RUNS", str(tmp_path / "runs"))
    out = tmp_path / "out"
    for bad in BAD[opt]:
        argv = [cmd] + REQUIRED[cmd] + [f"{opt}={bad}", "--runs" if cmd != "pelgrom" else "--out",
                                         str(tmp_path / "runs") if cmd != "pelgrom" else str(out)]
        if cmd == "size":
            argv += ["--out", str(out)]
        try:
            rc = cli.main(argv)
        except SystemExit as e:                      # argparse's refusals (the tool's Parser: one line, exit 2)
            rc = e.code
        err = capsys.readouterr().err.strip().splitlines()
        assert rc == 2 and len(err) == 1, (argv, rc, err)
        assert bad.split(",")[0] in err[0] or any(b in err[0] for b in bad.split(",")), (argv, err)
        assert not out.exists() or not any(out.iterdir()), (argv, list(out.iterdir()))
        assert not (tmp_path / "runs").exists() or not any((tmp_path / "runs").rglob("*.sp")), argv


@pytest.mark.parametrize("text, unit, want", [("460f", "F", 460e-15), ("460fF", "F", 460e-15), ("1.2nA", "A", 1.2e-9),
                                              ("10us", "s", 1e-5), ("1meg", None, 1e6), ("3.3", None, 3.3)])
def test_units_with_their_unit(text, unit, want):
    assert units.value(text, unit) == pytest.approx(want)


@pytest.mark.parametrize("text, unit", [("460q", "F"), ("460q", None), ("1.2x", "A"), ("10uA", "s"), ("1.2nF", "A"),
                                        ("460fF", None), ("", None), ("n", None), ("1.2.3n", None)])
def test_units_refuse_unknown_letters(text, unit):
    with pytest.raises(VamatchError, match="not a number"):
        units.value(text, unit)
