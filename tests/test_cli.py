"""Bad input: a one-line error and a non-zero exit, nothing lost."""
import os
import subprocess
import sys

import pytest

from vamatch import units


def vamatch(*args, env=None):
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "vamatch.cli", *args], capture_output=True, text=True, env=e)


@pytest.mark.parametrize("args,msg", [
    (["size", "cell", "--kit", "tsmc28"], "unknown kit"),
    (["size", "cell", "--iin=-1n,55n"], "must be positive"),
    (["size", "cell", "--iin=0,55n"], "must be positive"),
    (["size", "cell", "--tint=ten"], "not a number"),
    (["bench", "cell", "--corners", "tt,zz"], "unknown corner"),
    (["pelgrom", "--dev", "nfet_bogus"], "unknown device"),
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


def test_nokit_reported_not_passed(tmp_path):
    """With $PDK_ROOT empty the kit tests are skipped as `nokit`, none passes."""
    here = os.path.dirname(__file__)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rs", os.path.join(here, "test_cell_bench.py"),
                        "-p", "no:cacheprovider"], capture_output=True, text=True,
                       env=dict(os.environ, PDK_ROOT="", VAMATCH_RUNS=str(tmp_path)))
    assert "nokit" in p.stdout and " passed" not in p.stdout, p.stdout[-2000:]
