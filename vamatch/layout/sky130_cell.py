"""Layout of the CMI unit cell on sky130A: Magic generates the devices, klayout.db places and wires them.

Floorplan (bottom to top), all parametric in the rendered netlist:
  NMOS region inside a p+ tap ring (psub, bulk net of the nfets):
    switch row, mirror row (common centroid, dummies at the ends), cascode row
  PMOS region inside an n+ tap ring in one HV nwell (bulk net of the pfets):
    cascode row, mirror row (common centroid, dummies at the ends)
  MIM array over the device rows: its met3 bottom plate is the vss net and shields the rows
  from the `out` top plate (met4).
Rows of one region share a line while it stays within the widest row (pack=True); units much wider
than tall (long L) are turned 90 degrees so a long-L mirror row stays short.
Wiring: every device terminal gets a met2 stub (up or down) to a met1 track in the channel between
rows; every net gets a vertical met2 spine left of the rows, carrying its label (and the pin of a
port). Routing uses met1/met2 only, so met3/met4 stay free for the cap.
All nfets share one bulk net (the p+ ring), all pfets another (the n+ ring in one HV nwell).
"""
import math
from pathlib import Path

import klayout.db as db

from vamatch import VamatchError, kits
from vamatch.layout import tool

# GDS layers (layer, datatype)
L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
         mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20),
         via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), hvi=(75, 20),
         hvntm=(125, 20), npc=(95, 20), m2pin=(69, 16), m2txt=(69, 5), bnd=(235, 4))
# layers a row fills over its units so that unit-to-unit gaps never create spacing errors
ROWFILL = ("nsdm", "psdm", "hvntm", "hvi", "nwell")

U = 1000         # dbu per um (1 nm)
W1 = 320         # via1 landing pad / met1 track / met2 stub width: via 150 + 2 x 85 enclosure
V1 = 150         # via1 size
P = 500          # track and spine pitch: 320 wide + 180 space (met1/met2 space is 140)
M = 400          # track edge to device shapes
MR = 800         # device / track to the ring's inner edge (implant and HV diff-to-tap room)
GAP = 400        # space between unit bboxes in a row (HV diff spacing 0.3 plus margin)
GROUP = 1200     # space between two device groups sharing a line
RW = 410         # ring tap width: licon 170 + 2 x 120 tap enclosure
CP = 500         # licon/mcon pitch on the ring (mcon pitch must be >= 0.36)
NW_ENC = 330     # HV nwell enclosure of the n+ tap ring (as Magic's own guard ring draws it)
HVI_ENC = 185    # hvi enclosure of the p+ tap ring (as Magic's own guard ring draws it)
SD_ENC = 125     # nsdm/psdm enclosure of tap
REG_GAP = 1500   # NMOS ring tap to PMOS nwell
CAP_GX, CAP_GY = 600, 1200  # MIM unit gaps: capm spacing 0.84 and met4 spacing in the vertical gap
V2, V3 = 200, 200
# top-plate strap: Magic puts metal4 and capm in separate planes, so metal4 lying over a MIM top
# plate is extracted as met4-to-met3 overlap (84 aF/um2 + fringe: 5.4 fF a 7.4 um unit) that
# the capm plate shields in silicon and the MIM model already counts. The generator's full
# metal4 cover is cut back to one strap a column, which keeps that false load small.
STRAP = 800
V3_ENC = 100     # via3 kept only this far inside the strap (met4 enclosure of via3 is 0.065)


def _g(v):
    """Snap to the 5 nm manufacturing grid (keeps offgrid checks clean)."""
    return int(round(v / 5.0)) * 5


# ---------------------------------------------------------------- netlist

def parse(netlist):
    """Read the rendered subckt: ports, MOS devices and caps (name, nets, W, L, m)."""
    text = Path(netlist).read_text() if not isinstance(netlist, str) or "\n" not in netlist else netlist
    lines, cur = [], ""
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+"):
            cur += " " + s[1:]
            continue
        if cur:
            lines.append(cur)
        cur = s
    lines.append(cur)
    ports, devs, caps, top = None, [], [], None
    for s in lines:
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        if tok[0].lower() == ".subckt":
            top, ports = tok[1], tok[2:]
            continue
        if tok[0].lower().startswith(".ends") or ports is None or not tok[0].upper().startswith("X"):
            continue
        par = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        nets = [t for t in tok[1:] if "=" not in t]
        model = nets.pop()
        name = tok[0][1:]
        try:
            w, l_, m = float(par["w"]), float(par["l"]), int(float(par.get("m", 1)))
        except (KeyError, ValueError):
            raise VamatchError(f"layout: cannot read W/L/m of {tok[0]} in {netlist}")
        if "cap_mim" in model:
            caps.append(dict(name=name, model=model, p=nets[0], n=nets[1], w=w, l=l_, m=m))
        elif "fet" in model:
            if len(nets) != 4:
                raise VamatchError(f"layout: {tok[0]} needs 4 nets, has {len(nets)}")
            typ = "p" if "pfet" in model else "n"
            devs.append(dict(name=name, model=model, typ=typ, d=nets[0], g=nets[1], s=nets[2], b=nets[3],
                             w=w, l=l_, m=m))
        else:
            raise VamatchError(f"layout: no generator for {tok[0]} ({model})")
    if ports is None:
        raise VamatchError(f"layout: no .subckt in {netlist}")
    return dict(top=top, ports=ports, devs=devs, caps=caps)


def cc_sequence(groups):
    """Common-centroid order of units: [(name, m), ...] -> names, mirror-symmetric about the centre.

    Each device puts m//2 units in each half, interleaved with the order reversed every round
    (A B | B A ...); odd leftovers go to the centre.
    """
    left = {n: m // 2 for n, m in groups}
    names = [n for n, _ in groups]
    half, r = [], 0
    while any(left.values()):
        for n in (names if r % 2 == 0 else names[::-1]):
            if left[n]:
                half.append(n)
                left[n] -= 1
        r += 1
    centre = [n for n, m in groups if m % 2]
    return half + centre + half[::-1]


def floorplan(net, overrides=None, no_dummies=False):
    """Rows of units per region from the netlist alone (no device names are assumed).

    dummy: all terminals on one net; mirror: >= 2 devices sharing an internal gate net;
    cascode: >= 2 devices sharing a gate port (a bias); switch: the rest.
    """
    ov = {k.upper(): float(v) for k, v in (overrides or {}).items()}
    names = {d["name"].upper() for d in net["devs"]}
    bad = sorted(set(ov) - names)
    if bad:
        raise VamatchError(f"layout: override for unknown device(s) {', '.join(bad)}")
    regions = {}
    for typ in ("n", "p"):
        ds = [d for d in net["devs"] if d["typ"] == typ]
        if not ds:
            continue
        bulks = {d["b"] for d in ds}
        if len(bulks) != 1:
            raise VamatchError(f"layout: {typ}fets on more than one bulk net ({', '.join(sorted(bulks))})")
        dum = [d for d in ds if d["d"] == d["g"] == d["s"]]
        act = [d for d in ds if d not in dum]
        by_gate = {}
        for d in act:
            by_gate.setdefault(d["g"], []).append(d)
        mirrors = [g for g in by_gate.values() if len(g) > 1 and g[0]["g"] not in net["ports"]]
        casc = [d for g in by_gate.values() if len(g) > 1 and g[0]["g"] in net["ports"] for d in g]
        sw = [d for g in by_gate.values() if len(g) == 1 for d in g]

        def unit(d):
            return dict(dev=d["name"], model=d["model"], typ=typ, w=ov.get(d["name"].upper(), d["w"]),
                        l=d["l"], d=d["d"], g=d["g"], s=d["s"])

        def flat(group):
            return [unit(d) for d in group for _ in range(d["m"])]

        mrows = []
        for i, g in enumerate(mirrors):
            seq = cc_sequence([(d["name"], d["m"]) for d in g])
            byn = {d["name"]: d for d in g}
            row = [unit(byn[n]) for n in seq]
            if i == 0 and not no_dummies:
                du = flat(dum)
                k = len(du) // 2
                row = du[:k] + row + du[k:]
            mrows.append(row)
        if not mirrors and dum and not no_dummies:
            mrows.append(flat(dum))
        rows = [r for r in ([flat(sw)] if sw else []) + mrows + ([flat(casc)] if casc else [])]
        if typ == "p":
            rows = rows[::-1]   # PMOS region mirrored: cascodes face the NMOS cascodes
        regions[typ] = dict(rows=rows, bulk=bulks.pop())
    return regions


# ---------------------------------------------------------------- devices

def _key(u):
    return f"{u['typ']}fet_w{u['w']:g}_l{u['l']:g}".replace(".", "p")


def generate(kit, run_dir, units, caps):
    """One Magic run writes one GDS per distinct (type, W, L) and one per distinct MIM size."""
    specs = {}
    for u in units:
        specs[_key(u)] = (f"sky130::{u['model']}",
                          f"w {u['w']:g} l {u['l']:g} nf 1 guard 0 topc 1 botc 0")
    for c in caps:
        specs[f"mim_w{c['w']:g}_l{c['l']:g}".replace(".", "p")] = (f"sky130::{c['model']}",
                                                                  f"w {c['w']:g} l {c['l']:g}")
    gen = Path(run_dir) / "gen"
    gen.mkdir(parents=True, exist_ok=True)
    tcl = []
    for k in sorted(specs):
        (gen / f"{k}.gds").unlink(missing_ok=True)
        dev, par = specs[k]
        # gencell_makecell form: the wrapper form reuses stale .mag files (0-byte GDS on a re-run)
        tcl += [f"set c [magic::gencell_makecell {dev} {{*}}{{{par}}}]", "load $c", f"gds write {k}.gds"]
    tool.magic(kit, "\n".join(tcl), gen, "gen")
    for k in specs:
        tool.need(gen / f"{k}.gds", "device generation", gen, "gen.log")
    return {k: gen / f"{k}.gds" for k in specs}


class Dev:
    """A generated device: its cell in the target layout plus terminal pads (dbu, cell coords).

    A unit much wider than tall (long L) is turned by 90 degrees so a matched row of long devices
    stays short; its source stub then leaves downwards and drain and gate stubs upwards.
    terms: [(terminal, pad x, pad y, 'up'|'down')], pads are W1 squares carrying a via1.
    """

    def __init__(self, ly, gds, name, mos=True):
        src = db.Layout()
        src.read(str(gds))
        top = src.top_cells()[0]
        self.cell = ly.create_cell(name)
        self.cell.copy_tree(top)
        self.box = self.cell.bbox()
        self.rot = False
        if not mos:
            return
        if self.box.width() > 2 * self.box.height():
            self.rot = True
            self.cell.transform(db.Trans(db.Trans.R90))
            self.box = self.cell.bbox()
        m1 = db.Region(self.cell.begin_shapes_rec(ly.layer(*L["m1"]))).merged()
        shapes = [p.bbox() for p in m1.each()]
        if len(shapes) != 3:
            raise VamatchError(f"layout: {name}: expected 3 met1 terminals, found {len(shapes)}")
        h = W1 // 2
        if not self.rot:
            # gate strip on top (topc); source left, drain right; pad sits on the gate strip's
            # lower edge and grows upwards, away from the source/drain strips
            shapes.sort(key=lambda b: b.center().y)
            g = shapes[-1]
            s, d = sorted(shapes[:2], key=lambda b: b.center().x)
            self.terms = [("s", s.center().x, s.center().y, "down"), ("d", d.center().x, d.center().y, "down"),
                          ("g", g.center().x, g.bottom + h, "up")]
        else:
            # turned: gate strip on the left, source at the bottom, drain on top
            shapes.sort(key=lambda b: b.center().x)
            g = shapes[0]
            s, d = sorted(shapes[1:], key=lambda b: b.center().y)
            self.terms = [("s", s.center().x, s.center().y, "down"), ("d", d.center().x, d.center().y, "up"),
                          ("g", g.center().x, g.center().y, "up")]
        self.top = max([self.box.top] + [t[2] + h for t in self.terms])


# ---------------------------------------------------------------- drawing helpers

class Pen:
    def __init__(self, ly, cell):
        self.ly, self.cell = ly, cell

    def box(self, lay, x1, y1, x2, y2):
        self.cell.shapes(self.ly.layer(*L[lay])).insert(db.Box(_g(min(x1, x2)), _g(min(y1, y2)),
                                                               _g(max(x1, x2)), _g(max(y1, y2))))

    def sq(self, lay, x, y, a):
        self.box(lay, x - a // 2, y - a // 2, x + a // 2, y + a // 2)

    def poly(self, lay, poly):
        self.cell.shapes(self.ly.layer(*L[lay])).insert(poly)

    def via1(self, x, y):
        self.sq("m1", x, y, W1)
        self.sq("m2", x, y, W1)
        self.sq("via1", x, y, V1)

    def text(self, lay, s, x, y):
        self.cell.shapes(self.ly.layer(*L[lay])).insert(db.Text(s, db.Trans(db.Vector(_g(x), _g(y)))))


def ring(pen, inner, kind):
    """Closed tap ring just outside box `inner`: tap+implant, licon/li, mcon/met1 all the way round.

    One polygon with a hole per layer, so a check can tell a closed ring from an open one.
    """
    outer = inner.enlarged(RW, RW)
    band = (db.Region(outer) - db.Region(inner)).merged()
    for lay in ("tap", "li", "m1"):
        for p in band.each():
            pen.poly(lay, p)
    imp = (db.Region(outer.enlarged(SD_ENC, SD_ENC)) - db.Region(inner.enlarged(-SD_ENC, -SD_ENC))).merged()
    for p in imp.each():
        pen.poly("psdm" if kind == "p" else "nsdm", p)
    # contacts along the centre line of each side, clear of the corners
    c = RW // 2
    xs = range(outer.left + RW + CP, outer.right - RW - CP + 1, CP)
    ys = range(outer.bottom + RW + CP, outer.top - RW - CP + 1, CP)
    pts = [(x, outer.bottom + c) for x in xs] + [(x, outer.top - c) for x in xs]
    pts += [(outer.left + c, y) for y in ys] + [(outer.right - c, y) for y in ys]
    for x, y in pts:
        pen.sq("licon", x, y, 170)
        pen.sq("mcon", x, y, 170)
    return outer


# ---------------------------------------------------------------- build

def build(netlist, run_dir, overrides=None, no_guard=False, no_dummies=False, pack=True, kit=None):
    """Write run_dir/cmi_cell.gds (top cell named after the subckt) and return its path.

    overrides: {device: W} changes a device's unit width in the layout only (fault planting).
    no_guard / no_dummies: leave out the tap rings / matching dummies (to prove the checks can fail).
    pack: rows of a region share a line, side by side with a GROUP gap, while the line stays within
    the widest row of the cell (each group keeps its own row segment; the mirror row keeps its
    dummies at both ends). pack=False stacks every row on its own line.
    """
    kit = kit or kits.load("sky130")
    kits.require(kit)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    net = parse(netlist)
    if len(net["caps"]) > 1:
        raise VamatchError("layout: more than one MIM cap instance is not supported")
    regs = floorplan(net, overrides, no_dummies)
    units = [u for r in regs.values() for row in r["rows"] for u in row]
    gds = generate(kit, run_dir, units, net["caps"])

    ly = db.Layout()
    ly.dbu = 1.0 / U
    top = ly.create_cell(net["top"])
    pen = Pen(ly, top)
    devs = {}
    for u in units:
        k = _key(u)
        if k not in devs:
            devs[k] = Dev(ly, gds[k], k)
    for r in regs.values():
        r["rows"] = _lines(r["rows"], devs, pack, max(_width(row, devs) for q in regs.values()
                                                        for row in q["rows"]))

    # ---- vertical stack: channels and rows, both regions
    placed = []            # (region, line index, [dict(u=unit, d=Dev, ox, oy)])
    y = 0
    reg_boxes = {}
    order = [t for t in ("n", "p") if t in regs]
    chan_tracks = []       # (net, track y, zone, region, channel)
    for ri, typ in enumerate(order):
        rows = regs[typ]["rows"]
        if ri:
            y += REG_GAP + 2 * RW + NW_ENC
        y0 = y
        y += MR - M
        prev = None
        for i in range(len(rows) + 1):
            # a channel holds the upward stubs of the row below (lower zone) and the downward
            # stubs of the row above (upper zone); zones never overlap, so stubs never cross
            lower = _nets(prev, devs, "up") if prev else []
            upper = _nets(rows[i], devs, "down") if i < len(rows) else []
            y += M
            for zone, nets in (("up", lower), ("down", upper)):
                for n in nets:
                    chan_tracks.append((n, y + W1 // 2, zone, typ, i))
                    y += P
            if lower or upper:
                y += W1 - P
            y += M
            if i == len(rows):
                break
            x, row = 0, []
            for u in rows[i]:
                d = devs[_key(u)]
                ox, oy = x - d.box.left, y - d.box.bottom
                row.append(dict(u=u, d=d, ox=ox, oy=oy))
                x += d.box.width() + (GROUP if u.get("last") else GAP)
            h = max(r["d"].top - r["d"].box.bottom for r in row)
            placed.append((typ, i, row))
            prev = rows[i]
            y += h
        y += MR - M
        reg_boxes[typ] = [y0, y]

    # (region, channel, zone, net) -> track y
    by_chan = {}
    for n, ty, zone, typ, i in chan_tracks:
        by_chan[(typ, i, zone, n)] = ty

    # ---- place units and stubs
    stubs = {}             # (net, track y) -> [x]
    for typ, i, row in placed:
        for r in row:
            u, d, ox, oy = r["u"], r["d"], r["ox"], r["oy"]
            top.insert(db.CellInstArray(d.cell.cell_index(), db.Trans(db.Vector(ox, oy))))
            for t, px, py, dr in d.terms:
                n = u[t]
                ty = by_chan[(typ, i, "down", n)] if dr == "down" else by_chan[(typ, i + 1, "up", n)]
                px, py = px + ox, py + oy
                pen.via1(px, py)
                pen.via1(px, ty)
                pen.box("m2", px - W1 // 2, min(py, ty) - W1 // 2, px + W1 // 2, max(py, ty) + W1 // 2)
                stubs.setdefault((n, ty), []).append(px)
        # implants/markers filled across the row so unit gaps never make spacing errors
        for lay in ROWFILL:
            rg = db.Region()
            for r in row:
                rg.insert(db.Region(r["d"].cell.begin_shapes_rec(ly.layer(*L[lay]))).moved(r["ox"], r["oy"]))
            if not rg.is_empty():
                pen.box(lay, *_xy(rg.bbox()))
    xmax = max(r["ox"] + r["d"].box.right for _, _, row in placed for r in row)

    # ---- spines
    cap = net["caps"][0] if net["caps"] else None
    need = list(net["ports"]) + [r["bulk"] for r in regs.values()] + ([cap["p"], cap["n"]] if cap else [])
    # every net gets a spine: one place to label it, probe it, or plant a fault on it
    need += _first_use(stubs)
    spines = []
    for n in need:
        if n not in spines:
            spines.append(n)
    sx = {n: -MR - W1 // 2 - j * P for j, n in enumerate(spines)}
    sy = {n: [] for n in spines}   # y points each spine must reach
    xmin_sp = min(sx.values()) if sx else 0
    for (n, ty), xs in sorted(stubs.items()):
        x1, x2 = min(xs), max(xs)
        if n in sx:
            x1 = min(x1, sx[n])
            pen.via1(sx[n], ty)
            sy[n].append(ty)
        pen.box("m1", x1 - W1 // 2, ty - W1 // 2, x2 + W1 // 2, ty + W1 // 2)
    for n, ys in sy.items():
        if not ys and n not in (cap or {}).values():
            raise VamatchError(f"layout: net {n} has a spine but no track")

    # ---- rings, wells, hvi
    left, right = xmin_sp - W1 // 2 - MR, xmax + MR
    rbox = {t: db.Box(left, reg_boxes[t][0], right, reg_boxes[t][1]) for t in order}
    outer = {t: rbox[t].enlarged(RW, RW) for t in order}
    if not no_guard:
        for t in order:
            ring(pen, rbox[t], "p" if t == "n" else "n")
            # bulk spine lands on the ring side away from the other region
            b = regs[t]["bulk"]
            ry = outer[t].bottom + RW // 2 if t == "n" else outer[t].top - RW // 2
            pen.via1(sx[b], ry)
            sy[b].append(ry)
    hv = []
    if "p" in rbox:
        nw = outer["p"].enlarged(NW_ENC, NW_ENC)
        pen.box("nwell", *_xy(nw))
        hv.append(nw)
    if "n" in rbox:
        hv.append(outer["n"].enlarged(HVI_ENC, HVI_ENC))
    hvb = hv[0]
    for b in hv[1:]:
        hvb = hvb + b
    pen.box("hvi", *_xy(hvb))

    # ---- MIM array over the rows, bottom plate on met3 (vss), top plate bus on met4
    if cap:
        c = Dev(ly, gds[f"mim_w{cap['w']:g}_l{cap['l']:g}".replace(".", "p")], "mim_unit", mos=False)
        _cap_array(ly, top, pen, c, cap, sx, sy, hvb, xmax)

    # ---- spines and pins
    for n in spines:
        ys = sy[n]
        # ends reach 0.22 past the last via: via2 needs 0.085 met2 overlap along the spine
        pen.box("m2", sx[n] - W1 // 2, min(ys) - 220, sx[n] + W1 // 2, max(ys) + 220)
    for n in spines:
        x, yp = sx[n], max(sy[n])
        if n in net["ports"]:
            pen.box("m2pin", x - W1 // 2, yp - W1 // 2, x + W1 // 2, yp + W1 // 2)
            pen.text("m2pin", n, x, yp)
        # internal nets: a plain label (xx/5) names the node in extraction without making a port
        pen.text("m2txt", n, x, yp)

    # flatten: HV devices in separate subcells trip Magic's abutment check; drop their prBoundary
    top.flatten(-1, True)
    top.shapes(ly.layer(*L["bnd"])).clear()
    if cap:
        _trim_top_plates(ly, top, cap)
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        if ly.is_valid_cell_index(ci):
            ly.delete_cell(ci)
    bb = top.bbox()
    top.transform(db.Trans(db.Vector(-bb.left, -bb.bottom)))
    out = run_dir / f"{net['top']}.gds"
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False   # fixed output: same netlist -> same bytes
    ly.write(str(out), opt)
    # GDS has no port order: keep the subckt's beside it for extraction (pex.port_order)
    out.with_suffix(".ports").write_text(" ".join(net["ports"]) + "\n")
    return out


def _width(row, devs):
    return sum(devs[_key(u)].box.width() for u in row) + GAP * (len(row) - 1)


def _lines(rows, devs, pack, wmax):
    """Greedy packing of rows into lines no wider than wmax; the last unit of a group is marked
    so the placer leaves GROUP, not GAP, before the next group."""
    lines, cur, w = [], [], 0
    for row in rows:
        rw = _width(row, devs)
        if cur and (not pack or w + GROUP + rw > wmax):
            lines.append(cur)
            cur, w = [], 0
        if cur:
            cur[-1] = dict(cur[-1], last=True)
            w += GROUP
        cur = cur + [dict(u) for u in row]
        w += rw
    if cur:
        lines.append(cur)
    return lines


def _xy(b):
    return b.left, b.bottom, b.right, b.top


def _nets(row, devs, direction):
    out = []
    for u in row:
        for t, _x, _y, dr in devs[_key(u)].terms:
            if dr == direction and u[t] not in out:
                out.append(u[t])
    return out


def _first_use(stubs):
    seen = []
    for (n, _ty) in stubs:
        if n not in seen:
            seen.append(n)
    return seen


def _trim_top_plates(ly, top, cap):
    """Cut the generator's metal4 over each MIM top plate back to the column strap (see STRAP)."""
    li = {k: ly.layer(*L[k]) for k in ("capm", "m4", "via3")}
    capm = db.Region(top.begin_shapes_rec(li["capm"])).merged()
    m4 = db.Region(top.begin_shapes_rec(li["m4"])).merged()
    straps = db.Region()
    for p in capm.each():
        b = p.bbox()
        straps.insert(db.Box(b.center().x - STRAP // 2, b.bottom, b.center().x + STRAP // 2, b.top))
    m4_new = m4 - (capm - straps)
    v3 = db.Region(top.begin_shapes_rec(li["via3"]))
    keep = straps.sized(-V3_ENC)
    v3_new = (v3 - capm) + v3.inside(keep)
    for k, r in (("m4", m4_new), ("via3", v3_new)):
        top.shapes(li[k]).clear()
        top.shapes(li[k]).insert(r)


def _cap_array(ly, top, pen, c, cap, sx, sy, hvb, xmax):
    """m units in a near-square array over the device rows; plates joined on met3, tops on met4."""
    m = cap["m"]
    cols = math.ceil(math.sqrt(m))
    nrow = math.ceil(m / cols)
    bw, bh = c.box.width(), c.box.height()
    capm = db.Region(c.cell.begin_shapes_rec(ly.layer(*L["capm"])))
    m4 = db.Region(c.cell.begin_shapes_rec(ly.layer(*L["m4"])))
    tp = [p.bbox() for p in m4.each() if capm.interacting(db.Region(p)).count()][0]  # top plate
    aw, ah = cols * bw + (cols - 1) * CAP_GX, nrow * bh + (nrow - 1) * CAP_GY
    # centre the array over the device stack (hv box spans both regions)
    x0 = _g((xmax - aw) // 2) if xmax > aw else 0
    y0 = _g(hvb.center().y - ah // 2)
    cx = []
    k = 0
    for r in range(nrow):
        for col in range(cols):
            if k == m:
                break
            ox, oy = x0 + col * (bw + CAP_GX) - c.box.left, y0 + r * (bh + CAP_GY) - c.box.bottom
            top.insert(db.CellInstArray(c.cell.cell_index(), db.Trans(db.Vector(ox, oy))))
            if r == 0:
                cx.append(capm.bbox().center().x + ox)   # the strap _trim_top_plates keeps
            k += 1
    # one met3 bottom plate under all units
    pen.box("m3", x0, y0, x0 + aw, y0 + ah)
    # top plates: met4 straps up each column to a bus above the array
    tx = STRAP // 2
    ytop = y0 + ah
    bus0, bus1 = ytop + 1400, ytop + 2200
    for col, x in enumerate(cx):
        n_in_col = len([1 for kk in range(m) if kk % cols == col])
        for r in range(n_in_col):
            ylo = y0 + r * (bh + CAP_GY) - c.box.bottom + tp.top
            yhi = (y0 + (r + 1) * (bh + CAP_GY) - c.box.bottom + tp.bottom) if r < n_in_col - 1 else bus0
            pen.box("m4", x - tx, ylo - 10, x + tx, yhi + 10)
    xo = sx[cap["p"]]
    pen.box("m4", xo - 400, bus0, max(cx) + tx, bus1)
    yb = (bus0 + bus1) // 2
    # out: met4 bus -> via3 -> met3 island (>= 1.2 um from the bottom plate) -> via2 -> met2 spine
    pen.sq("m3", xo, yb, 600)
    pen.sq("via3", xo, yb, V3)
    pen.sq("via2", xo, yb, V2)
    sy[cap["p"]].append(yb)
    # vss: a met3 tab from the bottom plate to the spine, via2 outside the capm footprint
    xv = sx[cap["n"]]
    pen.box("m3", xv - 300, y0, x0, y0 + 1000)
    pen.sq("via2", xv, y0 + 500, V2)
    sy[cap["n"]].append(y0 + 500)
