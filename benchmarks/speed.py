"""Speed of the tool's cached paths against the work they save, as ratios: one line a ratio.

Ratios travel between machines where seconds do not; nothing here asserts. A ratio is a function
`f(kit, tmp) -> (ratio, note)` listed in RATIOS; `tmp` is a scratch folder shared by the run
(fresh caches go there, never into the user's cache).

    python3 benchmarks/speed.py [--kit sky130|ihp-sg13g2]
"""
import argparse
import os
import statistics
import sys
import tempfile
import time
from pathlib import Path

from vamatch import kits
from vamatch.models import gmid

READS = 20          # cached reads timed; their median is taken
_FRESH = {}


def fresh_gmid(kit, tmp):
    """Seconds of one fresh gm/ID sweep (every device of the kit at tt, one ngspice process) into
    an empty cache under tmp; swept once a run, the table then stays there for the cached reads."""
    if kit["name"] not in _FRESH:
        gmid.forget()                   # a fresh sweep also resolves and hashes the kit's model files
        t = time.perf_counter()
        gmid.table(kit, kit["mirror_n"], "tt", cache=Path(tmp) / "gmid")
        _FRESH[kit["name"]] = time.perf_counter() - t
    return _FRESH[kit["name"]]


def gmid_read(kit, tmp):
    """A cached gm/ID table read (model-file hashes memoised, as in a running tool) / a fresh sweep."""
    sweep = fresh_gmid(kit, tmp)
    reads = []
    for _ in range(READS):
        t = time.perf_counter()
        gmid.table(kit, kit["mirror_n"], "tt", cache=Path(tmp) / "gmid")
        reads.append(time.perf_counter() - t)
    read = statistics.median(reads)
    return read / sweep, f"cached read {read * 1e3:.3g} ms, fresh sweep {sweep:.3g} s"


def gmid_first_read(kit, tmp):
    """The first cached read of a process (it resolves and hashes the model files) / a fresh sweep."""
    sweep = fresh_gmid(kit, tmp)
    reads = []
    for _ in range(READS):
        gmid.forget()
        t = time.perf_counter()
        gmid.table(kit, kit["mirror_n"], "tt", cache=Path(tmp) / "gmid")
        reads.append(time.perf_counter() - t)
    read = statistics.median(reads)
    return read / sweep, f"first read {read * 1e3:.3g} ms, fresh sweep {sweep:.3g} s"


MC_RUNS = 40        # draws, as in CI's short Monte Carlo


def mc_loop(kit, tmp):
    """The in-process Monte Carlo loop (KITNOTES: setseed, mc_source, loop; one ngspice process for
    MC_RUNS draws of the cell's NMOS pair) / MC_RUNS ngspice processes of one draw each."""
    from vamatch.benches import ngspice
    from vamatch.models import pelgrom
    dev = kit["mirror_n"]
    geom = pelgrom.cell_size(kit, dev) or (4.0, 4.0)
    decks = [pelgrom.mc_loop_deck(kit, dev, geom, MC_RUNS, pelgrom.SEED)]
    decks += [pelgrom.mc_loop_deck(kit, dev, geom, 1, pelgrom.SEED + k) for k in range(MC_RUNS)]
    # every deck proves its corner (ngspice.run); the proof's reading is read once a process, before the clock
    ngspice.prove(kit, decks[0], "tt", Path(tmp) / "corner", "pelgrom")
    t = time.perf_counter()
    ngspice.run(kit, decks[0], Path(tmp) / "mc_loop", "pelgrom", corner="tt")
    loop = time.perf_counter() - t
    t = time.perf_counter()
    for k, d in enumerate(decks[1:]):
        ngspice.run(kit, d, Path(tmp) / f"mc_one_{k}", "pelgrom", corner="tt")
    each = time.perf_counter() - t
    return loop / each, f"one process {loop:.3g} s, {MC_RUNS} processes {each:.3g} s"


RATIOS = [gmid_read, gmid_first_read, mc_loop]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", default="sky130")
    a = ap.parse_args(argv)
    kit = kits.load(a.kit)
    kits.require(kit)
    runs = os.environ.get("VAMATCH_RUNS")
    if runs:
        Path(runs).mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="speed-", dir=runs) as tmp:
        for f in RATIOS:
            ratio, note = f(kit, tmp)
            print(f"{kit['name']} {f.__name__}: {ratio:.3g}  ({note})", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
