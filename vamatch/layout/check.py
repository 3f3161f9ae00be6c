"""Layout checks that DRC/LVS do not make: closed guard rings round the devices, matching dummies."""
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
