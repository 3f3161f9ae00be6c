"""Layout checks that DRC/LVS do not make: closed guard rings round the devices, matching dummies,
differential pairs in common centroid (with dummies at the ends of their row)."""
import shlex
from pathlib import Path

import klayout.db as db

from vamatch import VamatchError
from vamatch.units import um


def _roles(kit):
    """The layers a check reads, from the kit's layout data (through the placer's Tech): tap (the
    ring's first band layer), diffusion, poly, the implants that mark p+ and n+ (n+ may be the
    default, None) and the nwell."""
    from vamatch.layout.placer import Tech
    t = Tech(kit)
    imp = t.ring["implant"]
    return dict(tap=t.L(t.ring["band"][0]), diff=t.L("diff"), poly=t.L("poly"), pimp=t.L(imp["p"]),
                nimp=t.L(imp["n"]) if imp.get("n") else None, nwell=t.L(t.wells["nwell"]))


def _layout(gds, top):
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # noqa: BLE001 - unreadable input is a user error
        raise VamatchError(f"check: cannot read {gds}: {str(e).splitlines()[0]}")
    c = ly.cell(top)
    if c is None:
        raise VamatchError(f"check: no cell {top} in {gds}")
    return ly, c


def _reg(ly, c, ld):
    li = ly.find_layer(*ld)
    return db.Region() if li is None else db.Region(c.begin_shapes_rec(li)).merged()


def guard_rings(gds, top, kit):
    """Tap rings found by geometry (klayout.db), one dict a ring, sorted bottom-up.

    A ring is a merged tap polygon that has a hole with device gates inside (closed=True), or a tap
    polygon without a hole whose bounding box holds gates (an open ring, closed=False). Where tap
    and diffusion are one layer (IHP Activ), a polygon that carries a gate is a device, not a ring.
    Each dict: kind ('p+ tap' / 'n+ tap'), in_nwell, closed, bbox (um), width (um), gates (count),
    encloses ({'nfet': n, 'pfet': n}).
    """
    ly, c = _layout(gds, top)
    ro = _roles(kit)
    tap = _reg(ly, c, ro["tap"])
    gates = _reg(ly, c, ro["poly"]) & _reg(ly, c, ro["diff"])
    pimp, nwell = _reg(ly, c, ro["pimp"]), _reg(ly, c, ro["nwell"])
    nimp = _reg(ly, c, ro["nimp"]) if ro["nimp"] else None
    out = []
    for p in tap.each():
        pr = db.Region(p)
        if not pr.interacting(gates).is_empty():
            continue   # a device's diffusion
        if p.holes():
            inner = db.Region()
            for h in range(p.holes()):
                inner.insert(db.Polygon(list(p.each_point_hole(h))))
            g = gates.inside(inner)
            closed = True
        else:
            g = gates.inside(db.Region(p.bbox()))
            closed = False
        if g.is_empty():
            continue
        n_plus = nimp is None or not (pr & nimp).is_empty()     # n+ is the default where no layer marks it
        kind = "p+ tap" if not (pr & pimp).is_empty() else "n+ tap" if n_plus else "tap"
        npf = g.interacting(pimp).count()
        enc = {"pfet": npf, "nfet": g.count() - npf}
        out.append(dict(kind=kind, in_nwell=(pr - nwell).is_empty(), closed=closed,
                        bbox=[round(v * ly.dbu, 3) for v in (p.bbox().left, p.bbox().bottom,
                                                               p.bbox().right, p.bbox().top)],
                        width=_ring_width(p, ly.dbu), gates=g.count(), encloses=enc))
    return sorted(out, key=lambda r: (r["bbox"][1], r["bbox"][0]))


def _ring_width(p, dbu):
    """Narrowest side of a rectangular ring: outer minus hole bbox."""
    if not p.holes():
        return None
    o, h = p.bbox(), db.Polygon(list(p.each_point_hole(0))).bbox()
    return round(min(h.left - o.left, o.right - h.right, h.bottom - o.bottom, o.top - h.top) * dbu, 3)


def dummies(gds, top, kit, run_dir):
    """Devices whose drain, gate and source are one net, from Magic's LVS extraction of the GDS.

    Each dict: name (extracted instance), model, net, bulk, w, l. MOS only.
    """
    from vamatch.signoff import pex   # signoff imports layout tools; import late
    sp = pex.magic_extract(gds, top, kit, Path(run_dir) / "check_dummies", "lvs")
    models = {d["model"] for d in kit["devices"].values()}
    out = []
    for tok in _cards(sp.read_text()):
        if tok[0][:1].upper() not in "XM" or len(tok) < 6 or tok[5] not in models:
            continue
        d, g, s, b, model = tok[1:6]
        if d == g == s:
            par = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[6:] if "=" in t)}
            out.append(dict(name=tok[0], model=model, net=d, bulk=b, w=um(par.get("w", 0)), l=um(par.get("l", 0))))
    return out


def _cards(text):
    cur = None
    for line in text.splitlines():
        if line.startswith("+") and cur is not None:
            cur += line[1:].split()
            continue
        if cur:
            yield cur
        cur = line.split()
    if cur:
        yield cur


# ---- device positions from Magic's extraction ----------------------------------------------------

def devices(gds, top, kit, run_dir):
    """Every MOS unit Magic extracts from the GDS, with its place: one dict a unit: model, gate, diff
    (its two diffusion nets, a sorted tuple; one net twice for a tied-off unit), bulk, w, l (um) and
    x, y (um), the corner Magic's .ext gives for the device (the same point of every unit of one
    W and L, so centroids of like units compare; the GDS is flat, so these are top-cell coordinates).

    The .ext stores lengths in its own unit; it is the ratio of the smallest L in the .ext to the
    smallest L of the netlist ext2spice writes from it in the same run (both hold the same devices).
    """
    from vamatch.signoff import pex
    rd = Path(run_dir) / "check_devices"
    sp = pex.magic_extract(gds, top, kit, rd, "lvs")
    name = f"{top}_flat" if kit.get("magic", {}).get("flatten") else top
    ext = sp.parent / f"{name}.ext"
    if not ext.is_file():
        raise VamatchError(f"check: no {ext.name} beside {sp.name} in {sp.parent}")
    models = {d["model"] for d in kit["devices"].values()}
    raw = []
    for line in ext.read_text().splitlines():
        if not line.startswith("device "):
            continue
        t = shlex.split(line)
        if t[2] not in models:
            continue
        par = {k: v for k, v in (x.split("=", 1) for x in t[7:] if "=" in x)}
        rest = [x for x in t[7:] if "=" not in x]
        bulk, terms = rest[0], rest[1::3][1:]      # substrate, then (node, length, attrs) a terminal
        nodes = [rest[1]] + terms                   # gate first, then the diffusion terminals
        diff = tuple(sorted(nodes[1:] * (2 if len(nodes) == 2 else 1)))
        raw.append(dict(model=t[2], gate=nodes[0], diff=diff, bulk=bulk, x=int(t[3]), y=int(t[4]),
                        lw=(int(par["l"]), int(par["w"]))))
    ls = [um(tok.split("=", 1)[1]) for c in _cards(sp.read_text()) if len(c) > 5 and c[5] in models
          for tok in c[6:] if tok.lower().startswith("l=")]
    if not raw or not ls:
        raise VamatchError(f"check: no MOS devices extracted from {gds} (run folder {rd})")
    unit = min(ls) / min(d["lw"][0] for d in raw)
    return [dict(model=d["model"], gate=d["gate"], diff=d["diff"], bulk=d["bulk"],
                 l=round(d["lw"][0] * unit, 4), w=round(d["lw"][1] * unit, 4),
                 x=round(d["x"] * unit, 4), y=round(d["y"] * unit, 4)) for d in raw]


def common_centroid(gds, top, kit, run_dir, devs=None):
    """The differential pairs of the layout and how they are placed, from devices(): units of one
    model, W, L, gate net and diffusion nets make a device; two devices with the same unit count,
    model, W and L on one shared diffusion net (the source, not the bulk), with different gate nets,
    each alone on its gate net, are a pair (placer.pairs' rule, read back from the GDS).

    One dict a pair: gates (a, b), source, units (n, n), centroid {gate: (x, y) um}, offset_um (the
    distance between the two centroids), row_y (um, None if the units are not on one row) and
    dummies (left, right): tied-off units of the same model on the pair's row beyond its first and
    last unit."""
    devs = devs if devs is not None else devices(gds, top, kit, run_dir)
    act = [d for d in devs if len({d["gate"], *d["diff"]}) > 1]
    dum = [d for d in devs if len({d["gate"], *d["diff"]}) == 1]
    groups = {}
    for d in act:
        groups.setdefault((d["model"], d["w"], d["l"], d["gate"], d["diff"]), []).append(d)
    per_gate = {}
    for k in groups:
        per_gate[k[3]] = per_gate.get(k[3], 0) + 1
    keys = [k for k in groups if per_gate[k[3]] == 1]
    out = []
    for i, a in enumerate(keys):
        for b in keys[i + 1:]:
            shared = set(a[4]) & set(b[4])
            ua, ub = groups[a], groups[b]
            if a[:3] != b[:3] or a[3] == b[3] or len(ua) != len(ub) or len(shared) != 1:
                continue
            src = shared.pop()
            if src == ua[0]["bulk"]:
                continue
            cen = {k[3]: (sum(u["x"] for u in g) / len(g), sum(u["y"] for u in g) / len(g))
                   for k, g in ((a, ua), (b, ub))}
            (xa, ya), (xb, yb) = cen[a[3]], cen[b[3]]
            ys = {u["y"] for u in ua + ub}
            row_y = ys.pop() if len(ys) == 1 else None
            xs = [u["x"] for u in ua + ub]
            row = [u for u in dum if row_y is not None and u["y"] == row_y and u["model"] == a[0]]
            out.append(dict(gates=(a[3], b[3]), source=src, units=(len(ua), len(ub)),
                            centroid={a[3]: (round(xa, 4), round(ya, 4)), b[3]: (round(xb, 4), round(yb, 4))},
                            offset_um=round(((xa - xb) ** 2 + (ya - yb) ** 2) ** 0.5, 4), row_y=row_y,
                            dummies=(sum(u["x"] < min(xs) for u in row), sum(u["x"] > max(xs) for u in row))))
    return out
