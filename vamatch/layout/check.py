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


def _planes(gds, top, kit):
    """(layout, top cell, tap, gates (poly over diffusion), p+ implant, nwell, n+ implant or None), merged."""
    ly, c = _layout(gds, top)
    ro = _roles(kit)
    gates = _reg(ly, c, ro["poly"]) & _reg(ly, c, ro["diff"])
    return (ly, c, _reg(ly, c, ro["tap"]), gates, _reg(ly, c, ro["pimp"]), _reg(ly, c, ro["nwell"]),
            _reg(ly, c, ro["nimp"]) if ro["nimp"] else None)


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
    ly, c, tap, gates, pimp, nwell, nimp = _planes(gds, top, kit)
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
    ly, c = _layout(gds, top)
    ro = _roles(kit)
    gates = _reg(ly, c, ro["poly"]) & _reg(ly, c, ro["diff"])
    out = []
    for d in raw:
        # the gate shape at Magic's device point (a 1 x 1 box of the .ext's unit inside the gate): its centre,
        # the unit's place for a centroid whatever its W or orientation
        x, y = d["x"] * unit / ly.dbu, d["y"] * unit / ly.dbu
        hit = gates.interacting(db.Region(db.Box(int(round(x)), int(round(y)), int(round(x + unit / ly.dbu)),
                                                 int(round(y + unit / ly.dbu)))))
        if hit.count() != 1:
            raise VamatchError(f"check: {hit.count()} gate shapes at the {d['model']} device point "
                               f"({x * ly.dbu:.3f}, {y * ly.dbu:.3f}) um of {gds} (want 1; run folder {rd})")
        b = hit.bbox()
        out.append(dict(model=d["model"], gate=d["gate"], diff=d["diff"], bulk=d["bulk"],
                        l=round(d["lw"][0] * unit, 4), w=round(d["lw"][1] * unit, 4),
                        x=round(d["x"] * unit, 4), y=round(d["y"] * unit, 4),
                        cx=round(b.center().x * ly.dbu, 4), cy=round(b.center().y * ly.dbu, 4),
                        box=[round(v * ly.dbu, 4) for v in (b.left, b.bottom, b.right, b.top)],
                        area=round(hit.area() * ly.dbu ** 2, 6)))
    return out


def ports(gds, top, kit, run_dir):
    """The ports of the extracted subcircuit (the `.subckt` line Magic writes beside devices()' .ext)."""
    name = f"{top}_flat" if kit.get("magic", {}).get("flatten") else top
    sp = Path(run_dir) / "check_devices" / "pex_lvs"
    for f in sorted(sp.glob("*.spice")) + sorted(sp.glob("*.sp")):
        for cards in _cards(f.read_text()):
            if cards[0].lower() == ".subckt" and len(cards) > 1 and cards[1] in (top, name):
                return cards[2:]
    raise VamatchError(f"check: no .subckt {top} in the extraction under {sp} (run devices() first)")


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
            # the row's dummies: tied-off units of the model on the pair's line (gate boxes overlapping in y: a
            # split dummy of another height sits on the row's centre line, its corner elsewhere)
            row = [u for u in dum if row_y is not None and u["model"] == a[0]
                   and any(_line(u, v) if "box" in u and "box" in v else u["y"] == v["y"] for v in ua)]
            out.append(dict(gates=(a[3], b[3]), source=src, units=(len(ua), len(ub)),
                            centroid={a[3]: (round(xa, 4), round(ya, 4)), b[3]: (round(xb, 4), round(yb, 4))},
                            offset_um=round(((xa - xb) ** 2 + (ya - yb) ** 2) ** 0.5, 4), row_y=row_y,
                            dummies=(sum(u["x"] < min(xs) for u in row), sum(u["x"] > max(xs) for u in row))))
    return out


# ---- the matched groups, read back: common centroid and dummies ----------------------------------------------

def matched(devs, ports, grid):
    """Every matched group of the layout, read back from devices() alone (no device names), as the placer
    claims them: a differential pair (common_centroid()'s rule) and a mirror: >= 2 devices of one model and L
    on one gate net that is internal (not a port) or has a diode-connected device on it (placer.floorplan's
    rule; devices on a bias port with no diode are cascodes, no matched group). A device is every active unit of
    one model, L, gate net and diffusion nets (units of one device may differ in W: an odd unit split in halves).

    One dict a group: kind (pair / mirror), gate, devices [diffusion nets], units, centroid {device: (x, y) um}
    (the gate-area-weighted mean of its units' gate centres), spread_um (the largest distance between two of
    the group's centroids), centred (spread <= `grid`, the kit's grid step), dummies (left, right): the lines
    of the group whose outermost unit on that side has a tied-off unit of the same model right beside it, and
    ok (centred and a dummy at each end)."""
    act = [d for d in devs if len({d["gate"], *d["diff"]}) > 1]
    dev = {}
    for d in act:
        dev.setdefault((d["model"], d["l"], d["gate"], d["diff"]), []).append(d)
    pairs = [(tuple(p["gates"]), p["source"]) for p in common_centroid(None, None, None, None, devs=devs)]
    in_pair = {k for k in dev for (ga, gb), src in pairs if k[2] in (ga, gb) and src in k[3]}
    by_gate = {}
    for k in dev:
        if k not in in_pair:
            by_gate.setdefault((k[0], k[1], k[2]), []).append(k)
    groups = [("pair", [k for k in in_pair if k[2] in g]) for g, _ in pairs]
    groups += [("mirror", ks) for (m, l, g), ks in by_gate.items()
               if len(ks) > 1 and (g not in ports or any(g in k[3] for k in ks))]
    out = []
    for kind, ks in groups:
        cen = {}
        for k in ks:
            us = dev[k]
            a = sum(u["area"] for u in us)
            cen[k] = (sum(u["cx"] * u["area"] for u in us) / a, sum(u["cy"] * u["area"] for u in us) / a)
        pts = list(cen.values())
        spread = max((((p[0] - q[0]) ** 2 + (p[1] - q[1]) ** 2) ** 0.5 for i, p in enumerate(pts)
                      for q in pts[i + 1:]), default=0.0)
        units = [u for k in ks for u in dev[k]]
        left, right, ends = _ends(units, devs)
        out.append(dict(kind=kind, gate=sorted({k[2] for k in ks}) if kind == "pair" else ks[0][2],
                        model=ks[0][0], devices=[list(k[3]) for k in ks], units=[len(dev[k]) for k in ks],
                        centroid={"/".join(k[3]) + ("@" + k[2] if kind == "pair" else ""): (round(c[0], 4), round(c[1], 4))
                                  for k, c in cen.items()},
                        spread_um=round(spread, 4), centred=spread <= grid + 1e-9, dummies=(left, right),
                        ends=ends,
                        ok=spread <= grid + 1e-9 and left > 0 and right > 0))
    return out


def _line(a, b):
    """Two units on one line: their gate shapes overlap in y."""
    return a["box"][1] < b["box"][3] and b["box"][1] < a["box"][3]


def _ends(units, devs):
    """(left, right, ends): on each line of `units`, whether the unit right beside its outermost one on that
    side (the nearest unit of any kind on the line) is a tied-off unit of the same model, counted over the lines;
    ends: the gate boxes (um) of those dummies."""
    left = right = 0
    ends = []
    seen = []
    for u in sorted(units, key=lambda u: u["cy"]):
        if any(_line(u, v) for v in seen):
            continue
        seen.append(u)
        mine = [v for v in units if _line(u, v)]
        line = sorted((v for v in devs if _line(u, v)), key=lambda v: v["cx"])
        lo, hi = min(v["cx"] for v in mine), max(v["cx"] for v in mine)
        before = [v for v in line if v["cx"] < lo]
        after = [v for v in line if v["cx"] > hi]
        tied = (lambda v: len({v["gate"], *v["diff"]}) == 1 and v["model"] == u["model"])
        for side, v in (("left", before[-1] if before else None), ("right", after[0] if after else None)):
            if v is not None and tied(v):
                ends.append(v["box"])
                left, right = left + (side == "left"), right + (side == "right")
    return left, right, ends


def regions(gds, top, kit):
    """Each device region against its ring: {"n": ..., "p": ...} (the types the layout has), each dict(gates,
    enclosed, ok): the region's gates (nfets: outside the p+ implant; pfets: inside it), how many lie
    inside the hole of a CLOSED tap ring of the region's kind (p+ tap for nfets, n+ tap in the nwell for pfets),
    and ok when every one does. An open ring encloses nothing."""
    ly, c, tap, gates, pimp, nwell, nimp = _planes(gds, top, kit)
    holes = {"n": db.Region(), "p": db.Region()}
    for p in tap.each():
        pr = db.Region(p)
        if not p.holes() or not pr.interacting(gates).is_empty():
            continue
        n_plus = nimp is None or not (pr & nimp).is_empty()
        p_plus = not (pr & pimp).is_empty()
        typ = "n" if p_plus else "p" if n_plus and (pr - nwell).is_empty() else None
        if typ:
            for h in range(p.holes()):
                holes[typ].insert(db.Polygon(list(p.each_point_hole(h))))
    out = {}
    for typ, g in (("n", gates.not_interacting(pimp)), ("p", gates.interacting(pimp))):
        if g.is_empty():
            continue
        inside = g.inside(holes[typ].merged())
        out[typ] = dict(gates=g.count(), enclosed=inside.count(), ok=inside.count() == g.count())
    return out
