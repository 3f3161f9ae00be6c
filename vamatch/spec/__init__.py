"""The specification table, the measured figures held against it, and the unmet list.

Measured figures live in <runs>/measured/<kit>/<row>.json, one file a row, written by
the flow step that measures the row (so no two workers write one file)."""
import json
import math
import os
from pathlib import Path

import yaml

from vamatch import kits

TABLE = Path(__file__).parent / "table.yaml"
GATING = ("binding", "agreement", "fault")
Q, K = 1.602176634e-19, 1.380649e-23


def runs_dir(path=None):
    return Path(path or os.environ.get("VAMATCH_RUNS", "runs"))


def rows():
    """Table rows expanded per kit: each row gets a `kit` ('' for kit-free rows)."""
    out = []
    for r in yaml.safe_load(TABLE.read_text())["rows"]:
        ks = kits.names() if r["kits"] == "each" else ([] if r["kits"] == "none" else r["kits"])
        for k in ks or [""]:
            out.append(dict(r, kit=k))
    return out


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
    if value is None or row.get("op") is None:
        return None
    lim = row["limit"]
    return {"<=": value <= lim, "<": value < lim, ">=": value >= lim, "==": value == lim}[row["op"]]


def check(row_id, value):
    """Verdict of one value against its row's limit (None where the row has no limit)."""
    row = next(r for r in rows() if r["id"] == row_id)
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


def unmet(runs=None):
    """The ONE unmet list: every gating row, per kit, not yet measured and met."""
    return [s for s in status(runs) if s["kind"] in GATING and s["verdict"] != "met"]


def fmt(v):
    if v is None:
        return "-"
    if isinstance(v, bool):
        return str(int(v))
    return f"{v:.4g}" if isinstance(v, float) else str(v)


def limit_text(r):
    if r.get("op") is None:
        return "-"
    s = f"{r['op']} {r['limit']}"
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
    um = [s for s in st if s["kind"] in GATING and s["verdict"] != "met"]
    lines += ["", f"UNMET LIST ({len(um)} binding rows not yet measured and met)"]
    lines += [f"  {s['kit']:<11} {s['id']:<28} {s['verdict']:<13} {s['what']}" for s in um]
    return "\n".join(lines)
