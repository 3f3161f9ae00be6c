"""gm/ID tables: swept once per kit, device and corner by ngspice, cached as CSV."""
import hashlib
import os
from pathlib import Path

import numpy as np
import pandas as pd

from vamatch import kits, templates
from vamatch.benches import ngspice

PARAMS = ["id", "gm", "gds", "cgg", "vth"]
W = 10.0           # um; tables are normalised per um of width
STEP = 0.005       # V


def cache_dir():
    return Path(os.environ.get("VAMATCH_CACHE", Path.home() / ".cache" / "vamatch"))


def lengths(kit, dev):
    lmin = kits.device(kit, dev)["lmin"]
    return [lmin, 1.0, 2.0, 4.0, 8.0] if lmin < 1.0 else [lmin, 2.0, 4.0, 8.0]


def deck(kit, dev, corner, vsb=0.0):
    d = kits.device(kit, dev)
    vdd = kit["vdd"]
    pmos = d["type"] == "p"
    # PMOS: source and bulk at VDD, gate swept down; values are stored as magnitudes.
    return templates.render(
        "gmid_sweep.sp.j2", dev=d, corner=corner, models=ngspice.models(kit, corner), w=W,
        lengths=lengths(kit, dev), params=PARAMS, vdd=vdd, vds=vdd / 2,
        vs=vdd if pmos else 0.0, vd=vdd / 2, vsb=vsb, vb=vdd + vsb if pmos else -vsb, vend=0.0 if pmos else vdd,
        step=-STEP if pmos else STEP)


def table(kit, dev, corner="tt", run_root=None, vsb=0.0):
    """The gm/ID table (one row per L and VGS), from cache or from one ngspice sweep.

    vsb > 0 back-biases the bulk (a cascode sits with its source above the rail)."""
    kits.corner(kit, corner)
    text = deck(kit, dev, corner, vsb)
    key = hashlib.sha1(text.encode()).hexdigest()[:10]
    cache = cache_dir() / f"gmid_{kit['name']}_{dev}_{corner}_vsb{vsb:g}_{key}.csv"
    if cache.exists():
        return pd.read_csv(cache)
    run_dir = Path(run_root or cache_dir() / "runs") / f"gmid_{kit['name']}_{dev}_{corner}_vsb{vsb:g}"
    ngspice.run(kit, text, run_dir, "gmid")
    frames = []
    for i, l in enumerate(lengths(kit, dev), start=1):
        raw = np.loadtxt(run_dir / f"sweep_{i}.txt")
        vg = raw[:, 0]
        cols = {p: np.abs(raw[:, 2 * j + 1]) for j, p in enumerate(PARAMS)}
        df = pd.DataFrame({"l": l, "vgs": np.abs(vg - (kit["vdd"] if kits.device(kit, dev)["type"] == "p" else 0)),
                           **{p: cols[p] for p in PARAMS}})
        df["jd"] = df["id"] / W                  # A/um
        df["gmid"] = df["gm"] / df["id"].clip(lower=1e-18)
        df["cgg_w"] = df["cgg"] / W              # F/um
        frames.append(df)
    out = pd.concat(frames, ignore_index=True)
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_suffix(f".{os.getpid()}.tmp")
    out.to_csv(tmp, index=False)
    tmp.replace(cache)     # atomic: parallel workers never read half a table
    return out


def at_gmid(tab, l, gmid):
    """Operating point of length `l` at a given gm/ID (interpolated on the falling branch)."""
    t = tab[(tab.l == l) & (tab.id > 1e-15)].sort_values("vgs")
    peak = t.gmid.idxmax()
    t = t.loc[peak:]                  # above the weak-inversion plateau gm/ID falls monotonically
    if gmid > t.gmid.iloc[0]:
        raise ValueError(f"gm/ID {gmid} above the device's weak-inversion limit {t.gmid.iloc[0]:.1f} at L={l}")
    g = t.gmid.values[::-1]
    row = {c: float(np.interp(gmid, g, t[c].values[::-1])) for c in ("vgs", "jd", "cgg_w", "vth", "gds", "id")}
    row["cgg_w"] = float(np.interp(gmid, g, t.cgg_w.values[::-1]))
    return row


def at_current(tab, l, w, i):
    """Operating point of a W x L device carrying current i (interpolated on VGS)."""
    t = tab[(tab.l == l)].sort_values("vgs")
    jd = i / w
    out = {c: float(np.interp(np.log(jd), np.log(t.jd.clip(lower=1e-20)), t[c].values))
           for c in ("vgs", "gmid", "cgg_w", "vth")}
    out["gm"] = out["gmid"] * i
    out["cgg"] = out["cgg_w"] * w
    return out
