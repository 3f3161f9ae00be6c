"""Run one EDA tool in a run folder, output to a log there, a one-line error on failure."""
import os
import subprocess
from pathlib import Path

from vamatch import VamatchError, kits


def run(name, args, run_dir, log, timeout=600, env=None):
    """Run `name args...` inside run_dir; stdout+stderr go to run_dir/log.

    Exit codes of Magic and Netgen say little, so callers also check their outputs;
    this only catches a missing tool, a crash (rc != 0) or a hang.
    """
    run_dir = Path(run_dir)
    try:
        exe = kits.tool(name)
    except VamatchError as e:
        raise VamatchError(f"{e} (run folder {run_dir})") from None
    run_dir.mkdir(parents=True, exist_ok=True)
    logp = run_dir / log
    # one thread a tool run: the caller may run up to 3 tools side by side
    e = dict(os.environ, OMP_NUM_THREADS="1", **(env or {}))
    try:
        with open(logp, "w") as f:
            r = subprocess.run([exe, *map(str, args)], cwd=run_dir, stdout=f, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, timeout=timeout, env=e)
    except subprocess.TimeoutExpired:
        raise VamatchError(f"{name} timed out after {timeout} s in {run_dir} (log {logp.name})")
    if r.returncode != 0:
        raise VamatchError(f"{name} failed (rc={r.returncode}) in {run_dir} (log {logp.name})")
    return logp


def need(path, what, run_dir, log):
    """A tool output must exist and be non-empty, else a one-line error naming the run folder."""
    p = Path(path)
    if not p.is_file() or p.stat().st_size == 0:
        raise VamatchError(f"{what}: no {p.name} written in {run_dir} (log {log})")
    return p


def magic(kit, script_text, run_dir, name):
    """Write run_dir/name.tcl and run it in batch Magic with the kit's rc file."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    rc = kits.path(kit, kit["magic"]["rc"])
    (run_dir / f"{name}.tcl").write_text(script_text.rstrip() + "\nquit -noprompt\n")
    return run("magic", ["-dnull", "-noconsole", "-rcfile", rc, f"{name}.tcl"], run_dir, f"{name}.log")
