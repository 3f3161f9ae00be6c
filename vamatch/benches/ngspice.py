"""Batch ngspice: one deck, one run folder, one thread."""
import contextlib
import os
import re
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

from vamatch import VamatchError, kits

RESULT = re.compile(r"^RES\s+(\S+)\s+(\S+)\s*$", re.M)
MEAS = re.compile(r"^(\S+)\s+=\s+(\S+)", re.M)     # meas's own print: `name = 1.234567e-02 ...`


def run(kit, deck, run_dir, name="deck", prefix=()):
    """Write `deck` into run_dir and run it; returns ngspice's stdout.

    The kit's .spiceinit goes beside the deck (one thread a run). A failure keeps
    the folder and names it in the one-line error. `prefix`: a command line ngspice runs under
    (benches/trnoise.py: a fresh PID namespace).
    """
    exe = kits.tool("ngspice")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    init = kit["spiceinit"]
    if kit.get("spiceinit_file"):
        init = kits.path(kit, kit["spiceinit_file"]).read_text() + "\n" + init
    (run_dir / ".spiceinit").write_text(init)
    sp = run_dir / f"{name}.sp"
    sp.write_text(deck)
    log = run_dir / f"{name}.log"
    env = dict(os.environ)
    env.update(kit.get("env", {}))
    with open(log, "w") as fh:
        p = subprocess.run([*prefix, exe, "-b", sp.name], cwd=run_dir, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, env=env)
        fh.write(p.stdout)
    if p.returncode != 0 or "fatal error" in p.stdout.lower():
        tail = [l for l in p.stdout.splitlines() if "rror" in l][:1]
        raise VamatchError(f"ngspice failed on {sp} ({tail[0].strip() if tail else 'exit ' + str(p.returncode)}); "
                           f"run folder kept: {run_dir}")
    return p.stdout


def results(text):
    """Values the deck printed as `RES name value` lines (our control scripts echo them).

    echo writes 6 significant digits, meas prints its result with 7: where a meas of the
    same name printed a value that the echoed one rounds, the 7-digit value is taken."""
    out = {}
    for k, v in RESULT.findall(text):
        try:
            out[k] = float(v)
        except ValueError:
            out[k] = float("nan")
    for k, v in MEAS.findall(text):
        if k not in out:
            continue
        try:
            fine = float(v)
        except ValueError:
            continue
        if abs(fine - out[k]) <= 6e-6 * abs(fine):        # the echoed value is this one rounded
            out[k] = fine
    return out


def models(kit, corner):
    return kit["models"].format(pdk_root=kits.require(kit), corner=corner)


def lib_path(kit, f):
    """A `.lib` file of the kit's models line as ngspice finds it: absolute (SKY130), or on the kit
    .spiceinit's sourcepath, the models folder beside it (IHP)."""
    p = Path(f)
    return p if p.is_absolute() else kits.path(kit, kit["spiceinit_file"]).parent / "models" / f


@lru_cache(maxsize=None)
def read(path):
    return Path(path).read_text(errors="replace")


def section(path, name):
    """The body of `.lib name` ... `.endl` in a model file, or None."""
    m = re.search(rf"^\s*\.lib\s+{re.escape(name)}\s*$(.*?)^\s*\.endl", read(path), re.M | re.I | re.S)
    return m.group(1) if m else None


@contextlib.contextmanager
def counting():
    """Count the ngspice processes a step takes: yields the list of their run folders (one a run).
    Tests use it to hold a step to its process budget (one sweep a kit and corner, one deck ...)."""
    mod, real, runs = sys.modules[__name__], run, []

    def counted(*a, **kw):
        runs.append(a[2] if len(a) > 2 else kw.get("run_dir"))
        return real(*a, **kw)

    mod.run = counted
    try:
        yield runs
    finally:
        mod.run = real
