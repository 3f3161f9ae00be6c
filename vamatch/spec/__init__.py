"""The specification table, the measured figures held against it, and the unmet list.

Measured figures live in <runs>/measured/<kit>/<row>.json, one file a row, written by
the flow step that measures the row (so no two workers write one file)."""
import json
import math
import os
from pathlib import Path

import numpy as np
import yaml

from vamatch import VamatchError, kits, units

TABLE = Path(__file__).parent / "table.yaml"
GATING = ("binding", "agreement", "fault")
OPS = ("<=", "<", ">=", "==")
INTEGER_UNITS = ("errors", "match", "found", "caught", "cells")     # count-valued rows
Q, K = 1.602176634e-19, 1.380649e-23


def runs_dir(path=None):
    return Path(path or os.environ.get("VAMATCH_RUNS", "runs"))


def fresh_run(name, base=None):
    """A fresh numbered folder <base>/<name>-NNN (base: $VAMATCH_RUNS, default ./runs), made atomically (mkdir),
    so two workers never share one."""
    base = Path(base or runs_dir()).resolve()
    base.mkdir(parents=True, exist_ok=True)
    n = 1
    while True:
        d = base / f"{name}-{n:03d}"
        try:
            d.mkdir()
            return d
        except FileExistsError:
            n += 1


def table():
    return yaml.safe_load(TABLE.read_text())


def validate(r):
    """The row schema: a limit needs a known op and a number; `abs` only on upper limits."""
    if r.get("op") is not None:
        if r["op"] not in OPS or not isinstance(r.get("limit"), (int, float)) or isinstance(r["limit"], bool):
            raise ValueError(f"spec row {r['id']}: op {r.get('op')!r} / limit {r.get('limit')!r} invalid")
    if r.get("abs") not in (None, True, False) or r.get("abs") and r.get("op") not in ("<=", "<"):
        raise ValueError(f"spec row {r['id']}: abs applies to an upper limit (<=, <) only")
    return r


def rows():
    """Table rows expanded per kit: each row gets a `kit` ('' for kit-free rows)."""
    out = []
    for r in table()["rows"]:
        validate(r)
        ks = kits.names() if r["kits"] == "each" else ([] if r["kits"] == "none" else r["kits"])
        for k in ks or [""]:
            out.append(dict(r, kit=k))
    return out


def integer(row):
    """True for count-valued rows (DRC errors, LVS match, found, faults caught)."""
    return row.get("unit") in INTEGER_UNITS


def bench(brief=False):
    """The bench section of the table in SI units: inputs [A], tint [s], cint [F], vdd [V],
    rdet [Ohm], corners {kit: [corner]}. brief=True gives the brief's text of each entry."""
    sec = table()["bench"]
    if brief:
        return {k: v["brief"] for k, v in sec.items()}

    def si(v):
        return [units.value(x) for x in v] if isinstance(v, list) else units.value(v)

    out = {k: si(v["value"]) for k, v in sec.items() if k != "corners"}
    out["corners"] = {k: list(v) for k, v in sec["corners"]["value"].items()}
    return out


def bench_inputs(iin=None):
    """The bench currents of a design sized for the detector range iin = (lo, hi), A (its view's `inputs`):
    both ends and every table input strictly between them; where fewer than two lie between, points evenly
    spaced in log between the ends instead, four in all. A resized design is benched over its own range
    (where its swing and its starving input are); the table's own range gives the table's inputs."""
    tab = bench()["inputs"]
    if iin is None:
        return list(tab)
    lo, hi = min(iin), max(iin)
    if not 0 < lo < hi:
        raise VamatchError(f"a bench range needs two currents 0 < lo < hi, got {list(iin)}")
    inner = [i for i in tab if lo * (1 + 1e-9) < i < hi * (1 - 1e-9)]
    if len(inner) < 2:
        inner = [float(f"{x:.3g}") for x in np.geomspace(lo, hi, 4)[1:-1]]
    return [float(lo)] + inner + [float(hi)]


def gain_inputs(iin=None):
    """The gain error's currents: both ends of bench_inputs(iin) and the one between them nearest (in log)
    their geometric mean (the table's range: 1.2, 12.3, 55 nA)."""
    ins = bench_inputs(iin)
    mid = min(ins[1:-1], key=lambda i: abs(math.log(i / math.sqrt(ins[0] * ins[-1]))))
    return [ins[0], mid, ins[-1]]


def view_inputs(view):
    """(bench_inputs, gain_inputs) of a sized design: its own detector range, the view's `inputs.iin` (the one
    reading of a view's range every bench takes)."""
    iin = view["inputs"]["iin"]
    return bench_inputs(iin), gain_inputs(iin)


def record(kit, row_id, value, detail=None, runs=None):
    """Store one measured figure (value in the row's unit)."""
    ids = {r["id"] for r in rows()}
    if row_id not in ids:
        raise KeyError(f"no spec row '{row_id}'")
    p = runs_dir(runs) / "measured" / kit / f"{row_id}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(json.dumps({"value": value, "detail": detail}, indent=1, default=float))
    tmp.replace(p)


def record_fault(kit, row_id, caught, returned, runs=None):
    """Record a planted fault as its check returned it: value 1 if caught else 0, and the
    check's returned figures (LVS verdict, DRC count, faulty gain error ...) as the detail.
    `caught` must be the check's verdict (a bool), never a constant 1."""
    row = next((r for r in rows() if r["id"] == row_id and r["kit"] == kit), None)
    if row is None:
        raise KeyError(f"no spec row '{row_id}' for kit '{kit}'")
    if row["unit"] != "caught":
        raise ValueError(f"spec row '{row_id}' is not a planted-fault row")
    if not isinstance(caught, (bool, np.bool_)):
        raise TypeError(f"caught must be the check's verdict (bool), got {caught!r}")
    if not isinstance(returned, dict) or not returned:
        raise ValueError(f"{row_id}: record what the check returned (a non-empty dict)")
    record(kit, row_id, 1 if caught else 0, returned, runs)
    return bool(caught)


def unread(v):
    """True for a figure that is not a number: None (missing), NaN (an unparsed reading), or another type."""
    return isinstance(v, bool) or not isinstance(v, (int, float, np.floating, np.integer)) or math.isnan(v)


PICKS = {"abs": lambda x: abs(x), "max": lambda x: x, "min": lambda x: -x}


def pick(values, how="abs"):
    """(value, name) of the worst of {name: value}: `how` "abs" the signed value of largest magnitude, "max" the
    greatest, "min" the least. A figure that was not read (None, NaN, not a number) makes the result
    (nan, its name): a value every limit fails, naming where it is missing. No values at all: (nan, None)."""
    if not values:
        return float("nan"), None
    for n, v in values.items():
        if unread(v):
            return float("nan"), n
    n = max(values, key=lambda n: PICKS[how](values[n]))
    return values[n], n


def worst(figs, key, corners=None, how="abs"):
    """Worst corner of one figure over {corner: {key: value}}: (the signed value of largest magnitude, its
    corner), or with `how` "max" / "min" the greatest / least. Every corner of `corners` (default: those of
    `figs`) must hold the figure: a corner absent, or whose figure is None or NaN, gives (nan, that corner),
    which every limit fails (spec.met), never the worst of the rest."""
    names = list(figs) if corners is None else list(corners)
    return pick({c: (figs.get(c) or {}).get(key) for c in names}, how)


def grid(figs, key):
    """{"<corner> <input>": value} of a per-input figure ({corner: {key: {input: value}}}) over every corner and
    every input any corner has: an input one corner lacks (or a corner without the figure) reads None there, so
    pick() gives NaN rather than the worst of the rest."""
    ins = list(dict.fromkeys(i for c in figs for i in (figs[c].get(key) or {})))
    return {f"{c} {i}": (figs[c].get(key) or {}).get(i) for c in figs for i in (ins or [None])}


def least(figs, key, corners=None):
    """Worst corner of a figure held by a lower limit: (smallest value, its corner); as worst()."""
    return worst(figs, key, corners, how="min")


def all_met(values, kit):
    """One verdict over rows {row: value}: True only when every value was read (no None, no NaN) and none
    fails its row's limit; a row without a limit counts when its value was read."""
    return all(not unread(v) and check(r, v, kit) is not False for r, v in values.items())


def measured(runs=None):
    out = {}
    base = runs_dir(runs) / "measured"
    for p in base.glob("*/*.json") if base.exists() else []:
        out[(p.parent.name, p.stem)] = json.loads(p.read_text())
    return out


def recomputed():
    """The thesis figures that the brief asks to recompute before use."""
    return {
        "thesis_286uv_electrons": 286e-6 * 460e-15 / Q,
        "thesis_ktc_460f": math.sqrt(K * 300 * 460e-15) / Q,
        "thesis_tdi_snr": math.sqrt(4),
        "thesis_residual_offset": 40.0,
        "thesis_total_noise": 2989.0,
    }


def met(row, value):
    """Verdict of a value against a row: None without a limit or a value. Rows flagged
    `abs` hold the magnitude: |value| is compared, the value itself keeps its sign."""
    if value is None or row.get("op") is None:
        return None
    lim = row["limit"]
    v = abs(value) if row.get("abs") else value
    return bool({"<=": v <= lim, "<": v < lim, ">=": v >= lim, "==": v == lim}[row["op"]])


def check(row_id, value, kit=None):
    """Verdict of one value against its row's limit (None where the row has no limit).
    With `kit`, the row of that kit (KeyError when the row does not apply to it)."""
    row = next((r for r in rows() if r["id"] == row_id and (kit is None or r["kit"] == kit)), None)
    if row is None:
        raise KeyError(f"no spec row '{row_id}'" + (f" for kit '{kit}'" if kit else ""))
    return met(row, value)


def status(runs=None):
    """Each row with its measured value and verdict: met / MISS / not measured / info."""
    meas, rec = measured(runs), recomputed()
    out = []
    for r in rows():
        m = meas.get((r["kit"], r["id"]))
        value = m["value"] if m else rec.get(r["id"])
        ok = met(r, value)
        verdict = ("info" if r["kind"] == "compared" or r.get("op") is None and value is not None
                   else "not measured" if value is None else "met" if ok else "MISS")
        out.append(dict(r, value=value, verdict=verdict, detail=(m or {}).get("detail")))
    return out


def in_unmet(s):
    """Gating rows not yet measured and met, and any measured miss of a spine row
    (a planted fault not caught, a DRC error ...); stretch and compared rows never."""
    return (s["kind"] in GATING and s["verdict"] != "met") or (s["kind"] == "spine" and s["verdict"] == "MISS")


def unmet(runs=None):
    """The ONE unmet list (see in_unmet), per kit."""
    return [s for s in status(runs) if in_unmet(s)]


def fmt(v):
    if v is None:
        return "-"
    if isinstance(v, bool):
        return str(int(v))
    return f"{v:.4g}" if isinstance(v, float) else str(v)


def limit_text(r):
    if r.get("op") is None:
        return "-"
    s = f"{'|v| ' if r.get('abs') else ''}{r['op']} {r['limit']}"
    if r.get("revised"):
        s += f" (revised: {r['revised']['reason']})"
    return s


def report(runs=None):
    st = status(runs)
    lines = ["SPECIFICATION TABLE",
             f"{'kit':<11} {'row':<28} {'kind':<9} {'limit':<9} {'unit':<8} {'brief':<28} {'measured':<10} verdict"]
    for s in st:
        lines.append(f"{s['kit'] or '-':<11} {s['id']:<28} {s['kind']:<9} {limit_text(s):<9} {s['unit']:<8} "
                     f"{s['brief']:<28} {fmt(s['value']):<10} {s['verdict']}")
    um = [s for s in st if in_unmet(s)]
    sec = table()["bench"]
    lines += ["", "BENCH (table `bench:`, read by the benches; the brief's text beside)"]
    for k, e in sec.items():
        v = e["value"]
        v = (", ".join(f"{kk}: {'/'.join(vv)}" for kk, vv in v.items()) if isinstance(v, dict)
             else ", ".join(map(str, v)) if isinstance(v, list) else str(v))
        lines.append(f"  {k:<8} {v + ' ' + e['unit']:<36} {e['brief']}")
    lines += ["", f"UNMET LIST ({len(um)} rows: gating rows not yet measured and met, measured spine misses)"]
    lines += [f"  {s['kit']:<11} {s['id']:<28} {s['verdict']:<13} {s['what']}" for s in um]
    return "\n".join(lines)
