"""DELIBERATE TEST BUG: damaged copies of a laid-out block, for tests that must see a check fail.
spacing_cut breaks DRC (an m1 patch half the m1 spacing off a wire), open_net and short_nets break LVS
(a net's m1 track cut; two nets' spines strapped on m3), without_rings breaks the layout check (the tap
rings taken out), ring_gap opens one region's ring (a gap cut across it), without_dummies takes the dummies at
the ends of one matched row out (their gates cut), and sorted_rows() lays the matched rows out sorted (A A B B,
not common centroid) for a copy built inside it. Each reads gds_in and writes gds_out (a run-folder copy; gds_in is never written) and
returns one line saying what was changed. Layers and rule values come from the kit's layout data (the
placer's names)."""
from pathlib import Path

import klayout.db as db

from vamatch import VamatchError


class _K:
    """The kit's layers and rules as the faults use them, read through the placer's Tech (the
    placer's names: m1, via1, m2, via2, m3; rules in um)."""

    def __init__(self, kit):
        from vamatch.layout.placer import Tech
        t = Tech(kit)
        self.L, self.rules, self.marker = t.layers, t.d["rules"], t.L(t.cap["marker"])
        pins = t.d["pins"]
        self.text = [t.L(k) for k in dict.fromkeys([*pins["text"], pins["net_text"]])]


def _open(gds_in, gds_out, top):
    if Path(gds_in).resolve() == Path(gds_out).resolve():
        raise VamatchError(f"faults: refusing to overwrite the original {gds_in}")
    ly = db.Layout()
    ly.read(str(gds_in))
    c = ly.cell(top)
    if c is None:
        raise VamatchError(f"faults: no cell {top} in {gds_in}")
    return ly, c


def _save(ly, gds_out):
    Path(gds_out).parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(gds_out), opt)


def _reg(ly, c, ld):
    return db.Region(c.begin_shapes_rec(ly.layer(*ld))).merged()


def _set(ly, c, ld, region):
    li = ly.layer(*ld)
    c.shapes(li).clear()
    c.shapes(li).insert(region)


def _um(v, ly):
    return int(round(v / ly.dbu))


def _label(ly, c, k, net):
    for ld in k.text:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        for s in c.shapes(li).each():
            if s.is_text() and s.text.string == net:
                return s.text.trans.disp
    raise VamatchError(f"faults: no pin label '{net}' in {c.name}")


def _spine(ly, c, k, net):
    """The m2 polygon under the pin label of `net`."""
    p = _label(ly, c, k, net)
    hit = _reg(ly, c, k.L["m2"]).interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    if hit.is_empty():
        raise VamatchError(f"faults: pin '{net}' is not on m2")
    return list(hit.each())[0]


def spacing_cut(gds_in, gds_out, top, kit):
    """Place an m1 patch half the m1 spacing beside an m1 edge where nothing else is near."""
    k = _K(kit)
    ly, c = _open(gds_in, gds_out, top)
    m1 = _reg(ly, c, k.L["m1"])
    gap = k.rules["m1_space"] / 2
    s, a = _um(gap, ly), _um(0.4, ly)
    for p in sorted(m1.each(), key=lambda q: (q.bbox().bottom, q.bbox().left)):
        b = p.bbox()
        if b.height() < a:
            continue
        y = _snap(b.center().y)
        patch = db.Box(b.right + s, y - a // 2, b.right + s + a, y + a // 2)
        # the patch must face only this shape, so the violation is exactly the planted one
        if (m1 & db.Region(patch.enlarged(_um(0.3, ly), _um(0.3, ly)))).count() == 1 and \
                m1.interacting(db.Region(patch.enlarged(_um(0.3, ly), _um(0.3, ly)))).count() == 1:
            c.shapes(ly.layer(*k.L["m1"])).insert(patch)
            _save(ly, gds_out)
            return (f"m1 patch 0.40x0.40 um placed {gap:.3f} um right of the m1 shape at "
                    f"({b.right * ly.dbu:.3f}, {y * ly.dbu:.3f}) um (m1 spacing {k.rules['m1_space']})")
    raise VamatchError(f"faults: no free m1 edge for a spacing fault in {gds_in}")


def open_net(gds_in, gds_out, top, kit, net):
    """Cut the m1 track that joins the spine of `net` (its pin's m2) to device stubs."""
    k = _K(kit)
    ly, c = _open(gds_in, gds_out, top)
    sp = db.Region(_spine(ly, c, k, net))
    m1, v1 = _reg(ly, c, k.L["m1"]), _reg(ly, c, k.L["via1"])
    for via in sorted((v1 & sp).each(), key=lambda q: (q.bbox().bottom, q.bbox().left)):
        vb = via.bbox()
        for t in sorted(m1.interacting(db.Region(vb)).each(), key=lambda q: q.bbox().left):
            tb = t.bbox()
            if t.holes() or tb.height() > tb.width():
                continue   # a ring or a vertical piece, not a track
            others = [q.bbox() for q in v1.interacting(db.Region(t)).each() if q.bbox().left > vb.right]
            if not others:
                continue
            # cut between the spine via and the next via along the track
            x1 = vb.right + _um(0.2, ly)
            x2 = min(o.left for o in others) - _um(0.1, ly)
            if x2 - x1 < _um(k.rules["m1_space"], ly):
                continue
            cut = db.Box(x1, tb.bottom - 5, x2, tb.top + 5)
            _set(ly, c, k.L["m1"], m1 - db.Region(cut))
            _save(ly, gds_out)
            return (f"m1 track of '{net}' at y={tb.center().y * ly.dbu:.3f} um cut from x="
                    f"{x1 * ly.dbu:.3f} to {x2 * ly.dbu:.3f} um")
    raise VamatchError(f"faults: no m1 track of '{net}' to cut in {gds_in}")


def short_nets(gds_in, gds_out, top, kit, a, b):
    """Bridge the m2 spines of nets a and b with an m3 strap and a via2 at each end.

    The strap leaves each spine sideways (away from the cell) and joins on a vertical leg outside
    both spines, so it crosses m2 only; it keeps 1.3 um off a cap plate on m3 (SKY130 capm.2b) and
    0.4 um off other m3/via2, so the short is the only change.
    """
    k = _K(kit)
    ly, c = _open(gds_in, gds_out, top)
    pa, pb = _spine(ly, c, k, a).bbox(), _spine(ly, c, k, b).bbox()
    m3 = _reg(ly, c, k.L["m3"])
    plate = m3.interacting(_reg(ly, c, k.marker))
    other = (m3 - plate) + _reg(ly, c, k.L["via2"])
    v2 = _um(k.rules["via2"], ly) // 2
    # via2 at least 0.22 um from a spine end (SKY130 met2 overlap of via2 0.085 along the spine)
    h, g, t = _um(0.3, ly), _um(0.05, ly), _um(0.22, ly)
    xa, xb = pa.center().x, pb.center().x
    for dx in range(_um(1.0, ly), _um(6.0, ly), _um(0.5, ly)):
        xo = min(xa, xb) - dx
        for y1 in range(_snap(pa.bottom + t), pa.top - t + 1, g):
            y2 = _snap(min(max(y1, pb.bottom + t), pb.top - t))
            strap = db.Region(db.Box(xo - h, y1 - h, xa + h, y1 + h))
            strap += db.Region(db.Box(xo - h, y2 - h, xb + h, y2 + h))
            strap += db.Region(db.Box(xo - h, min(y1, y2) - h, xo + h, max(y1, y2) + h))
            if not (plate & strap.sized(_um(1.3, ly))).is_empty() or \
                    not (other & strap.sized(_um(0.4, ly))).is_empty():
                continue
            c.shapes(ly.layer(*k.L["m3"])).insert(strap.merged())
            for x, y in ((xa, y1), (xb, y2)):
                c.shapes(ly.layer(*k.L["via2"])).insert(db.Box(x - v2, y - v2, x + v2, y + v2))
            _save(ly, gds_out)
            return (f"m3 strap with via2 on both spines shorts '{a}' (y={y1 * ly.dbu:.3f} um) "
                    f"and '{b}' (y={y2 * ly.dbu:.3f} um)")
    raise VamatchError(f"faults: no room for an m3 strap between '{a}' and '{b}' in {gds_in}")


def _snap(v):
    """5 nm grid, so a planted fault adds no off-grid errors of its own."""
    return int(round(v / 5.0)) * 5


def without_rings(gds_in, gds_out, top, kit):
    """Take out the tap rings: every polygon on the ring's band layers that encloses a hole (a ring is one
    such polygon a layer, placer.ring; GDS stores it cut open, so the hole shows once merged) in the top cell."""
    from vamatch.layout.placer import Tech
    t = Tech(kit)
    ly, c = _open(gds_in, gds_out, top)
    n = 0
    for lay in t.ring["band"]:
        li = ly.find_layer(*t.L(lay))
        if li is None:
            continue
        for s in list(c.shapes(li).each()):
            if s.is_polygon() and any(q.holes() for q in db.Region(s.polygon).merged().each()):
                c.shapes(li).erase(s)
                n += 1
    if not n:
        raise VamatchError(f"faults: no ring polygon in {top} of {gds_in}")
    _save(ly, gds_out)
    return f"{n} ring polygon(s) on {', '.join(t.ring['band'])} removed"


def ring_gap(gds_in, gds_out, top, kit, region, gap=3.0):
    """Cut a `gap` um gap across the left side of one region's tap ring ("n": the p+ ring of the nfets, "p": the
    n+ ring of the pfets): the ring's band layers, its contacts and its implant in a box as wide as the ring."""
    from vamatch.layout import check
    from vamatch.layout.placer import Tech
    t = Tech(kit)
    kind = {"n": "p+ tap", "p": "n+ tap"}[region]
    rings = [r for r in check.guard_rings(gds_in, top, kit) if r["kind"] == kind and r["closed"]]
    if len(rings) != 1:
        raise VamatchError(f"faults: {len(rings)} closed {kind} rings in {gds_in} (want 1)")
    x1, y1, x2, y2 = rings[0]["bbox"]
    ly, c = _open(gds_in, gds_out, top)
    w, ym = rings[0]["width"], (y1 + y2) / 2
    cut = db.Box(_snap(_um(x1, ly)) - 5, _snap(_um(ym - gap / 2, ly)), _snap(_um(x1 + w, ly)) + 5,
                 _snap(_um(ym + gap / 2, ly)))
    lays = list(t.ring["band"]) + list(t.ring["contacts"]) + [t.ring["implant"][k] for k in ("p", "n")
                                                               if t.ring["implant"].get(k)]
    for lay in dict.fromkeys(lays):
        li = ly.find_layer(*t.L(lay))
        if li is not None:
            _set(ly, c, t.L(lay), db.Region(c.begin_shapes_rec(li)) - db.Region(cut))
    _save(ly, gds_out)
    return f"a {gap:g} um gap cut across the left side of the {kind} ring at y={ym:.3f} um"


def without_dummies(gds_in, gds_out, top, kit, boxes):
    """Take out the dummy units whose gate boxes (um, check.matched's `ends`) are given: the poly over each gate
    is cut away, so no transistor is left there."""
    from vamatch.layout.placer import Tech
    if not boxes:
        raise VamatchError("faults: no dummy to take out")
    t = Tech(kit)
    ly, c = _open(gds_in, gds_out, top)
    poly = db.Region(c.begin_shapes_rec(ly.layer(*t.L("poly"))))
    for b in boxes:
        poly -= db.Region(db.Box(*[_um(v, ly) for v in b]))
    _set(ly, c, t.L("poly"), poly)
    _save(ly, gds_out)
    return f"{len(boxes)} dummy gate(s) cut"


class sorted_rows:
    """DELIBERATE TEST BUG, inside a `with` only: the placer lays each matched row out sorted (A A B B C C), the
    issue's one-word fault (`sorted(cc_sequence(...))`); a copy built inside it is not common centroid."""

    def __enter__(self):
        from vamatch.layout import placer
        self.real = (placer.cc_sequence, placer.pair_sequence, placer.mirror_sequence)
        cc, ps, ms = self.real
        placer.cc_sequence = lambda groups: sorted(cc(groups))
        placer.pair_sequence = lambda a, b, m: sorted(ps(a, b, m), key=lambda n: (n is None, n or ""))
        placer.mirror_sequence = lambda g, wmin, wgrid: sorted(ms(g, wmin, wgrid), key=lambda s: (s[0], s[1] or 0))
        return self

    def __exit__(self, *exc):
        from vamatch.layout import placer
        placer.cc_sequence, placer.pair_sequence, placer.mirror_sequence = self.real
        return False
