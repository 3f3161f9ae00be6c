"""Planted layout faults for proving the sign-off catches them. Each reads gds_in and writes gds_out
(a run-folder copy; gds_in is never written) and returns one line saying what was changed."""
from pathlib import Path

import klayout.db as db

from vamatch import VamatchError

M1, M2, M3, V1, V2, CAPM = (68, 20), (69, 20), (70, 20), (68, 44), (69, 44), (89, 44)
TEXT = [(69, 5), (69, 16), (68, 5), (68, 16), (70, 5), (70, 16)]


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


def _label(ly, c, net):
    for ld in TEXT:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        for s in c.shapes(li).each():
            if s.is_text() and s.text.string == net:
                return s.text.trans.disp
    raise VamatchError(f"faults: no pin label '{net}' in {c.name}")


def _spine(ly, c, net):
    """The met2 polygon under the pin label of `net`."""
    p = _label(ly, c, net)
    hit = _reg(ly, c, M2).interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    if hit.is_empty():
        raise VamatchError(f"faults: pin '{net}' is not on met2")
    return list(hit.each())[0]


def spacing_cut(gds_in, gds_out, top):
    """Place a met1 patch 0.07 um beside a met1 edge (met1 spacing is 0.14) where nothing else is near."""
    ly, c = _open(gds_in, gds_out, top)
    m1 = _reg(ly, c, M1)
    s, a = _um(0.07, ly), _um(0.4, ly)
    for p in sorted(m1.each(), key=lambda q: (q.bbox().bottom, q.bbox().left)):
        b = p.bbox()
        if b.height() < a:
            continue
        y = _snap(b.center().y)
        patch = db.Box(b.right + s, y - a // 2, b.right + s + a, y + a // 2)
        # the patch must face only this shape, so the violation is exactly the planted one
        if (m1 & db.Region(patch.enlarged(_um(0.3, ly), _um(0.3, ly)))).count() == 1 and \
                m1.interacting(db.Region(patch.enlarged(_um(0.3, ly), _um(0.3, ly)))).count() == 1:
            c.shapes(ly.layer(*M1)).insert(patch)
            _save(ly, gds_out)
            return (f"met1 patch 0.40x0.40 um placed 0.07 um right of the met1 shape at "
                    f"({b.right * ly.dbu:.3f}, {y * ly.dbu:.3f}) um (met1 spacing 0.14)")
    raise VamatchError(f"faults: no free met1 edge for a spacing fault in {gds_in}")


def open_net(gds_in, gds_out, top, net):
    """Cut the met1 track that joins the spine of `net` (its pin's met2) to device stubs."""
    ly, c = _open(gds_in, gds_out, top)
    sp = db.Region(_spine(ly, c, net))
    m1, v1 = _reg(ly, c, M1), _reg(ly, c, V1)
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
            if x2 - x1 < _um(0.14, ly):
                continue
            cut = db.Box(x1, tb.bottom - 5, x2, tb.top + 5)
            _set(ly, c, M1, m1 - db.Region(cut))
            _save(ly, gds_out)
            return (f"met1 track of '{net}' at y={tb.center().y * ly.dbu:.3f} um cut from x="
                    f"{x1 * ly.dbu:.3f} to {x2 * ly.dbu:.3f} um")
    raise VamatchError(f"faults: no met1 track of '{net}' to cut in {gds_in}")


def short_nets(gds_in, gds_out, top, a, b):
    """Bridge the met2 spines of nets a and b with a met3 strap and a via2 at each end.

    The strap leaves each spine sideways (away from the cell) and joins on a vertical leg outside
    both spines, so it crosses met2 only; it keeps 1.3 um off the MIM bottom plate (capm.2b) and
    0.4 um off other met3/via2, so the short is the only change.
    """
    ly, c = _open(gds_in, gds_out, top)
    pa, pb = _spine(ly, c, a).bbox(), _spine(ly, c, b).bbox()
    m3 = _reg(ly, c, M3)
    plate = m3.interacting(_reg(ly, c, CAPM))
    other = (m3 - plate) + _reg(ly, c, V2)
    # via2 at least 0.22 um from a spine end (met2 overlap of via2 0.085 along the spine)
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
            c.shapes(ly.layer(*M3)).insert(strap.merged())
            for x, y in ((xa, y1), (xb, y2)):
                c.shapes(ly.layer(*V2)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
            _save(ly, gds_out)
            return (f"met3 strap with via2 on both spines shorts '{a}' (y={y1 * ly.dbu:.3f} um) "
                    f"and '{b}' (y={y2 * ly.dbu:.3f} um)")
    raise VamatchError(f"faults: no room for a met3 strap between '{a}' and '{b}' in {gds_in}")


def _snap(v):
    """5 nm grid, so a planted fault adds no off-grid errors of its own."""
    return int(round(v / 5.0)) * 5
