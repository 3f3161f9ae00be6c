"""The kit-neutral placer: one cell layout from its rendered SPICE subckt, on any kit.

The kit's device module (vamatch/layout/devices_<kit>.py, named by kit['layout']['devices'])
makes one GDS per distinct unit; klayout.db places and wires them here. Everything kit-specific
(GDS layers, the rule values used, ring and well recipe, cap plates and via stacks) is read from
the kit's data file (kit['layout']), so no kit name appears below.

Floorplan (bottom to top), all parametric in the rendered netlist (floorplan() says how devices
are classed):
  NMOS region inside a p+ tap ring (psub, bulk net of the nfets):
    switch row, pair rows, mirror rows, cascode row
  PMOS region inside an n+ tap ring in one nwell (bulk net of the pfets): the same, top to bottom
  A differential pair is one common-centroid row (pair_sequence), a mirror (an internal gate net,
  or a gate port with a diode-connected device on it) one common-centroid row (mirror_sequence); each
  matched row gets a dummy at each end (row_dummies), the first row any more.
  Cap array over the device rows: its bottom plates on one sheet (the cap's n net; on the unit cell
  it shields the rows from the top plate).
Rows of one region share a line while it stays within the widest row (pack=True); units much wider
than tall (long L) are turned 90 degrees so a long-L mirror row stays short.
Wiring: every device terminal gets an m2 stub (up or down) to an m1 track in the channel between
rows; every net gets a vertical m2 spine left of the rows, carrying its label (and the pin of a
port). Routing uses m1/m2 only, so the metals above stay free for the cap.
All nfets share one bulk net (the p+ ring), all pfets another (the n+ ring in one nwell).
"""
import importlib
import math
from pathlib import Path

import klayout.db as db

from vamatch import VamatchError, kits
from vamatch.units import um as _um

U = 1000         # dbu per um (1 nm)


class Tech:
    """The kit's layout data in dbu: layers by name, rules as integers."""

    def __init__(self, kit):
        lay = kits.layout(kit)
        self.kit, self.d = kit, lay
        self.layers = {k: tuple(v) for k, v in lay["layers"].items()}
        self.r = {k: self.n(v) for k, v in lay["rules"].items()}
        self.ring, self.wells, self.cap = lay["ring"], lay["wells"], lay["cap"]
        self.row_fill = lay.get("row_fill", [])
        self.devices = importlib.import_module(f"vamatch.layout.devices_{lay['devices']}")
        self.models = {d["model"]: d["type"] for d in kit["devices"].values()}
        self.cap_model = kit["cap"]["model"]

    @staticmethod
    def n(v):
        """um -> dbu on the 5 nm grid."""
        return int(round(v * U / 5.0)) * 5

    def L(self, name):
        if name not in self.layers:
            raise VamatchError(f"layout: kit {self.kit['name']} has no layer '{name}'")
        return self.layers[name]


def _g(v):
    """Snap to the 5 nm manufacturing grid (keeps offgrid checks clean)."""
    return int(round(v / 5.0)) * 5


# ---------------------------------------------------------------- netlist

def parse(netlist, kit):
    """Read the rendered subckt: ports, MOS devices and caps (name, nets, W, L in um, m)."""
    tech = Tech(kit) if not isinstance(kit, Tech) else kit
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
    ports, devs, caps, top, loud = None, [], [], None, []
    for s in lines:
        if s.lower().startswith("* layout: loud "):
            loud = s.split()[3:]
            continue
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
            w, l_, m = _um(par["w"]), _um(par["l"]), int(float(par.get("m", 1)))
        except (KeyError, ValueError, VamatchError):
            raise VamatchError(f"layout: cannot read W/L/m of {tok[0]} in {netlist}")
        if model == tech.cap_model:
            caps.append(dict(name=name, model=model, p=nets[0], n=nets[1], w=w, l=l_, m=m))
        elif model in tech.models:
            if len(nets) != 4:
                raise VamatchError(f"layout: {tok[0]} needs 4 nets, has {len(nets)}")
            devs.append(dict(name=name, model=model, typ=tech.models[model], d=nets[0], g=nets[1], s=nets[2],
                             b=nets[3], w=w, l=l_, m=m))
        else:
            raise VamatchError(f"layout: no generator for {tok[0]} ({model}) on kit {tech.kit['name']}")
    if ports is None:
        raise VamatchError(f"layout: no .subckt in {netlist}")
    wmin = {d["model"]: d.get("wmin", 0.0) for d in tech.kit["devices"].values()}
    return dict(top=top, ports=ports, devs=devs, caps=caps, loud=loud, wmin=wmin,
                wgrid=tech.d["rules"].get("w_grid", tech.d["rules"]["grid"]))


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


def pair_sequence(a, b, m):
    """Common-centroid order of a differential pair's units, m of each: names, None for a slot left
    empty. Even m: cc_sequence (A B B A ...). Odd m >= 3: no row of 2m like slots puts both
    centroids on one point (the two slot sums differ by an odd number), so the row takes 2m + 1
    slots with the centre one empty: a core A B B _ A A B (both sums equal about its centre, each
    device with one unit at an end of the core, one beside the empty slot, one inside) and the other
    (m - 3) / 2 units of each device in mirror pairs round it, A and B alternately from the outside
    in. m = 1: A B (one row cannot hold a common centroid of single units)."""
    if m % 2 == 0:
        return cc_sequence([(a, m), (b, m)])
    if m == 1:
        return [a, b]
    side = [a if i % 2 == 0 else b for i in range(m - 3)]
    return side + [a, b, b, None, a, a, b] + side[::-1]


def split(u, k, wmin, wgrid, equal=True):
    """Unit `u` as k parallel units whose widths add up to its W (LVS adds parallel widths), each on the kit's
    device width grid (`wgrid`: the step its generator draws W in) and at least the device's minimum width; or
    None. equal: k units of W/k, None when W/k is off the grid; else the first k - 1 units W/k rounded down to
    the grid and the last the rest (dummies, whose widths need not match)."""
    n = round(u["w"] / wgrid)
    if abs(n * wgrid - u["w"]) > 1e-9 or (equal and n % k):
        return None
    ws = [n // k] * (k - 1) + [n - (k - 1) * (n // k)]
    if min(ws) * wgrid < wmin - 1e-9:
        return None
    return [dict(u, w=round(m * wgrid, 6)) for m in ws]


def mirror_sequence(g, wmin, wgrid):
    """Common-centroid order of a mirror's units: [(name, w)] a slot (w None: the device's own W). cc_sequence
    when at most one device has an odd count (its odd unit takes the centre). With two or more, no row of whole
    units puts every centroid on one point, so every device of the mirror is laid out as 2m parallel units of
    W/2 (LVS adds parallel widths): all units stay alike, so the mirror's ratio does not move (halving one unit of
    a device and not the others would: a narrower unit carries another current density), and every count is
    even. When a unit cannot be halved (split()), the units stay whole and the layout check finds the mirror off
    centre."""
    odd = [d for d in g if d["m"] % 2]
    if len(odd) > 1 and all(split(d, 2, wmin.get(d["model"], 0.0), wgrid) for d in g):
        return [(n, _um(next(d["w"] for d in g if d["name"] == n) / 2))
                for n in cc_sequence([(d["name"], 2 * d["m"]) for d in g])]
    return [(n, None) for n in cc_sequence([(d["name"], d["m"]) for d in g])]


def row_dummies(du, rows, wmin, wgrid):
    """The region's dummy units for `rows` matched rows, each row one at each end: when there are fewer than
    2 x rows units, each is split into k parallel units of W/k (split()) so there are enough; when it cannot be,
    the units as they are (the first rows get them; the layout check finds a row without)."""
    need = 2 * rows
    if not du or len(du) >= need:
        return du
    k = -(-need // len(du))
    parts = [split(u, k, wmin.get(u["model"], 0.0), wgrid, equal=False) for u in du]
    return du if any(p is None for p in parts) else [v for p in parts for v in p]


def pairs(devs, bulk):
    """Differential pairs among a region's active devices: two devices of one model, W, L and m on
    one source net with different gate nets, each alone on its gate net (so a pair never takes a
    device from a mirror), the source not the region's bulk (two like switches on a supply are no
    pair). Returns [[a, b], ...] in netlist order."""
    gates = {}
    for d in devs:
        gates[d["g"]] = gates.get(d["g"], 0) + 1
    like = {}
    for d in devs:
        if gates[d["g"]] == 1 and d["s"] != bulk and d["s"] != d["g"]:
            like.setdefault((d["model"], d["w"], d["l"], d["m"], d["s"]), []).append(d)
    return [g for g in like.values() if len(g) == 2 and g[0]["g"] != g[1]["g"]]


def floorplan(net):
    """Rows of units per region from the netlist alone (no device names are assumed).

    dummy: all terminals on one net; pair: a differential pair (pairs()), one common-centroid row;
    mirror: >= 2 devices sharing an internal gate net, or a gate port when one of them is
    diode-connected (d == g: a bias mirror fed from a pin), one common-centroid row each;
    cascode: >= 2 devices sharing a gate port (a bias) with no diode among them; switch: the rest.
    Each matched row (pairs first, then mirrors) gets one of the region's dummies at each end, the first row
    the rest (row_dummies splits them when there are too few).
    Each region: dict(rows, bulk, pairs=[[name, name]], mirrors=[[name, ...]]).
    """
    regions = {}
    for typ in ("n", "p"):
        ds = [d for d in net["devs"] if d["typ"] == typ]
        if not ds:
            continue
        bulks = {d["b"] for d in ds}
        if len(bulks) != 1:
            raise VamatchError(f"layout: {typ}fets on more than one bulk net ({', '.join(sorted(bulks))})")
        bulk = next(iter(bulks))
        dum = [d for d in ds if d["d"] == d["g"] == d["s"]]
        act = [d for d in ds if d not in dum]
        prs = pairs(act, bulk)
        paired = {d["name"] for p in prs for d in p}
        by_gate = {}
        for d in act:
            if d["name"] not in paired:
                by_gate.setdefault(d["g"], []).append(d)

        def is_mirror(g):
            return len(g) > 1 and (g[0]["g"] not in net["ports"] or any(d["d"] == d["g"] for d in g))

        mirrors = [g for g in by_gate.values() if is_mirror(g)]
        casc = [d for g in by_gate.values() if len(g) > 1 and not is_mirror(g) for d in g]
        sw = [d for g in by_gate.values() if len(g) == 1 for d in g]

        def unit(d):
            return dict(dev=d["name"], model=d["model"], typ=typ, w=d["w"],
                        l=d["l"], d=d["d"], g=d["g"], s=d["s"])

        def flat(group):
            return [unit(d) for d in group for _ in range(d["m"])]

        # matched rows: pairs first, then mirrors; each with a dummy at each end (the first row takes any more)
        groups = prs + mirrors
        du = row_dummies(flat(dum), len(groups), net.get("wmin", {}), net.get("wgrid", 0.005))
        mrows = []
        for i, g in enumerate(groups):
            if i < len(prs):
                seq = [(n, None) for n in pair_sequence(g[0]["name"], g[1]["name"], g[0]["m"])]
            else:
                seq = mirror_sequence(g, net.get("wmin", {}), net.get("wgrid", 0.005))
            byn = {d["name"]: d for d in g}
            row = []
            for j, (n, w) in enumerate(seq):
                if n is not None:
                    u = unit(byn[n]) | ({"w": w} if w else {}) | {"matched": True}
                    # `skip`: empty unit slots left before this unit (the odd pair's centre)
                    row.append(dict(u, skip=1) if j and seq[j - 1][0] is None else u)
            mrows.append(row)
        take, left = [], len(du)
        for _ in mrows:
            take.append(min(2, left))
            left -= take[-1]
        if mrows:
            take[0] += left
        pos = 0
        for i, t in enumerate(take):
            part, pos = du[pos:pos + t], pos + t
            part = [dict(u, matched=True) for u in part]
            mrows[i] = part[:t // 2] + mrows[i] + part[t // 2:]
        if not mrows and dum:
            mrows.append(flat(dum))
        rows = [r for r in ([flat(sw)] if sw else []) + mrows + ([flat(casc)] if casc else [])]
        if typ == "p":
            rows = rows[::-1]   # PMOS region mirrored: cascodes face the NMOS cascodes
        regions[typ] = dict(rows=rows, bulk=bulk, pairs=[[d["name"] for d in p] for p in prs],
                            mirrors=[[d["name"] for d in g] for g in mirrors])
    return regions


# ---------------------------------------------------------------- devices

def _key(u):
    return f"{u['typ']}mos_w{u['w']:g}_l{u['l']:g}".replace(".", "p")


def _cap_key(c):
    return f"cap_w{c['w']:g}_l{c['l']:g}".replace(".", "p")


def generate(tech, run_dir, units, caps):
    """The kit's device module writes one GDS per distinct (type, W, L) and per distinct cap size."""
    specs = {_key(u): dict(kind="mos", model=u["model"], typ=u["typ"], w=u["w"], l=u["l"]) for u in units}
    specs.update({_cap_key(c): dict(kind="cap", model=c["model"], w=c["w"], l=c["l"]) for c in caps})
    return tech.devices.generate(tech.kit, run_dir, specs)


class Dev:
    """A generated device: its cell in the target layout plus terminal pads (dbu, cell coords).

    A unit much wider than tall (long L) is turned by 90 degrees so a matched row of long devices
    stays short; its source stub then leaves downwards and drain and gate stubs upwards.
    terms: [(terminal, pad x, pad y, 'up'|'down')], pads are `pad` squares carrying a via1.
    """

    def __init__(self, ly, tech, gds, name, mos=True):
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
        m1 = db.Region(self.cell.begin_shapes_rec(ly.layer(*tech.L("m1")))).merged()
        shapes = [p.bbox() for p in m1.each()]
        if len(shapes) != 3:
            raise VamatchError(f"layout: {name}: expected 3 m1 terminals, found {len(shapes)}")
        h = tech.r["pad"] // 2
        if not self.rot:
            # gate strip on top; source left, drain right; the pad sits on the gate strip's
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
    def __init__(self, ly, cell, tech):
        self.ly, self.cell, self.tech = ly, cell, tech

    def layer(self, lay):
        return self.ly.layer(*self.tech.L(lay))

    def box(self, lay, x1, y1, x2, y2):
        self.cell.shapes(self.layer(lay)).insert(db.Box(_g(min(x1, x2)), _g(min(y1, y2)),
                                                        _g(max(x1, x2)), _g(max(y1, y2))))

    def sq(self, lay, x, y, a):
        self.box(lay, x - a // 2, y - a // 2, x + a // 2, y + a // 2)

    def poly(self, lay, poly):
        self.cell.shapes(self.layer(lay)).insert(poly)

    def via1(self, x, y):
        r = self.tech.r
        self.sq("m1", x, y, r["pad"])
        self.sq("m2", x, y, r["pad"])
        self.via("via1", x, y, r["via1"], self.tech.d["rules"].get("via1_n", 1))

    def via(self, lay, x, y, size, n=1, pitch=None):
        """An n x n array of cuts of `size` centred on (x, y)."""
        pitch = pitch or 2 * size
        off = (n - 1) * pitch // 2
        for i in range(n):
            for j in range(n):
                self.sq(lay, x - off + i * pitch, y - off + j * pitch, size)

    def stack(self, x, y, steps):
        """Vias and metal islands from one metal down to another: [[layer, size(, n, pitch)], ...]."""
        for st in steps:
            lay, size = st[0], self.tech.n(st[1])
            if len(st) > 2:
                self.via(lay, x, y, size, int(st[2]), self.tech.n(st[3]))
            else:
                self.sq(lay, x, y, size)

    def text(self, lay, s, x, y):
        self.cell.shapes(self.layer(lay)).insert(db.Text(s, db.Trans(db.Vector(_g(x), _g(y)))))


def ring(pen, inner, kind):
    """Closed tap ring just outside box `inner`: the band layers, implant, contacts all the way round.

    One polygon with a hole per layer, so a check can tell a closed ring from an open one.
    kind 'p' (p+ tap, round the nfets) or 'n' (n+ tap, round the pfets).
    """
    t = pen.tech
    rg = t.ring
    rw, enc = t.n(rg["width"]), t.n(rg["implant_enc"])
    cs, cp = t.n(rg["contact"]), t.n(rg["contact_pitch"])
    outer = inner.enlarged(rw, rw)
    band = (db.Region(outer) - db.Region(inner)).merged()
    for lay in rg["band"]:
        for p in band.each():
            pen.poly(lay, p)
    imp_layer = rg["implant"].get(kind)
    if imp_layer:
        imp = (db.Region(outer.enlarged(enc, enc)) - db.Region(inner.enlarged(-enc, -enc))).merged()
        for p in imp.each():
            pen.poly(imp_layer, p)
    # contacts along the centre line of each side, clear of the corners
    c = rw // 2
    xs = range(outer.left + rw + cp, outer.right - rw - cp + 1, cp)
    ys = range(outer.bottom + rw + cp, outer.top - rw - cp + 1, cp)
    pts = [(x, outer.bottom + c) for x in xs] + [(x, outer.top - c) for x in xs]
    pts += [(outer.left + c, y) for y in ys] + [(outer.right - c, y) for y in ys]
    for x, y in pts:
        for lay in rg["contacts"]:
            pen.sq(lay, x, y, cs)
    return outer


# ---------------------------------------------------------------- build

def build(kit, netlist, run_dir, pack=True):
    """Write run_dir/<subckt>.gds (top cell named after the subckt) and return its path.

    pack: rows of a region share a line, side by side with a `group` gap, while the line stays within
    the widest row of the cell (each group keeps its own row segment; the mirror row keeps its
    dummies at both ends). pack=False stacks every row on its own line.
    """
    tech = Tech(kit)
    kits.require(kit)
    r = tech.r
    W1, P, M, MR, GAP, GROUP = r["pad"], r["pitch"], r["margin"], r["ring_margin"], r["gap"], r["group"]
    RW = tech.n(tech.ring["width"])
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    net = parse(netlist, tech)
    if len(net["caps"]) > 1:
        raise VamatchError("layout: more than one cap instance is not supported")
    regs = floorplan(net)
    units = [u for rg in regs.values() for row in rg["rows"] for u in row]
    gds = generate(tech, run_dir, units, net["caps"])

    ly = db.Layout()
    ly.dbu = 1.0 / U
    top = ly.create_cell(net["top"])
    pen = Pen(ly, top, tech)
    devs = {}
    for u in units:
        k = _key(u)
        if k not in devs:
            devs[k] = Dev(ly, tech, gds[k], k)
    wmax = max(_width(row, devs, GAP) for q in regs.values() for row in q["rows"])
    rows0 = {t: rg["rows"] for t, rg in regs.items()}
    for rg in regs.values():
        rg["rows"] = _lines(rg["rows"], devs, pack, wmax, GAP, GROUP)
    # latch-up (the kit's largest diffusion-to-tap distance, r['latchup']): a region both taller and wider
    # than twice it leaves diffusion in its middle too far from the ring (long-L rows are tall), so its
    # rows are folded into lines narrow enough that every unit lies within reach of a side of the ring;
    # the rings of both regions share their sides, so then every region is folded to that width.
    lu = r.get("latchup")
    if lu:
        nets = {d[t] for d in net["devs"] for t in ("d", "g", "s", "b")} | set(net["ports"])
        side = len(nets) * P + 2 * MR + U          # spines left of the rows, both ring margins, 1 um

        def too_far(rows):
            height = sum(max(devs[_key(u)].box.height() for u in line) + 2 * M + 2 * P for line in rows)
            return height > 2 * lu and max(_width(line, devs, GAP) for line in rows) + side > 2 * lu

        if any(too_far(rg["rows"]) for rg in regs.values()):
            for t, rg in regs.items():
                rg["rows"] = _lines(_fold(rows0[t], devs, 2 * lu - side, GAP), devs, pack, 2 * lu - side, GAP, GROUP)

    # ---- vertical stack: channels and rows, both regions
    placed = []            # (region, line index, [dict(u=unit, d=Dev, ox, oy)])
    y = 0
    reg_boxes = {}
    order = [t for t in ("n", "p") if t in regs]
    chan_tracks = []       # (net, track y, zone, region, channel)
    for ri, typ in enumerate(order):
        rows = regs[typ]["rows"]
        if ri:
            y += r["region_gap"] + 2 * RW + tech.n(tech.wells["nwell_enc"])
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
            # the units of matched rows (pairs, mirrors and their dummies) sit on one centre line, so the centres
            # of a common-centroid row's units stay on one line when their heights differ (a half-width unit, a
            # split dummy); every other unit, and a matched row of equal units, sits on the line's bottom
            hb = max([devs[_key(u)].box.height() for u in rows[i] if u.get("matched")] or [0])
            for u in rows[i]:
                d = devs[_key(u)]
                x += u.get("skip", 0) * (d.box.width() + GAP)
                up = _g((hb - d.box.height()) / 2) if u.get("matched") else 0
                ox, oy = x - d.box.left, y - d.box.bottom + up
                row.append(dict(u=u, d=d, ox=ox, oy=oy))
                x += d.box.width() + (GROUP if u.get("last") else GAP)
            h = max(q["oy"] - y + q["d"].top for q in row)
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
        for q in row:
            u, d, ox, oy = q["u"], q["d"], q["ox"], q["oy"]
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
        for lay in tech.row_fill:
            rg = db.Region()
            for q in row:
                rg.insert(db.Region(q["d"].cell.begin_shapes_rec(pen.layer(lay))).moved(q["ox"], q["oy"]))
            if not rg.is_empty():
                pen.box(lay, *_xy(rg.bbox()))
    xmax = max(q["ox"] + q["d"].box.right for _, _, row in placed for q in row)

    # ---- spines
    cap = net["caps"][0] if net["caps"] else None
    need = list(net["ports"]) + [rg["bulk"] for rg in regs.values()] + ([cap["p"], cap["n"]] if cap else [])
    # every net gets a spine: one place to label it, probe it, or plant a fault on it
    need += _first_use(stubs)
    # the block's loud nets (a `* layout: loud ...` line: nodes that swing or switch) take the spines
    # nearest the rows, then the supplies shield them from the rest: adjacent m2 spines run the
    # cell's full height side by side, and their coupling is what a ramp or an edge reaches a
    # quiet node through
    sup = [rg["bulk"] for rg in regs.values()]
    if net["loud"]:
        need = net["loud"] + sup + [n for n in need if n not in net["loud"] + sup]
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

    # ---- rings, wells, the HV marker
    left, right = xmin_sp - W1 // 2 - MR, xmax + MR
    rbox = {t: db.Box(left, reg_boxes[t][0], right, reg_boxes[t][1]) for t in order}
    outer = {t: rbox[t].enlarged(RW, RW) for t in order}
    for t in order:
        ring(pen, rbox[t], "p" if t == "n" else "n")
        # bulk spine lands on the ring side away from the other region
        b = regs[t]["bulk"]
        ry = outer[t].bottom + RW // 2 if t == "n" else outer[t].top - RW // 2
        pen.via1(sx[b], ry)
        sy[b].append(ry)
    wl = tech.wells
    hv = []
    if "p" in rbox:
        e = tech.n(wl["nwell_enc"])
        nw = outer["p"].enlarged(e, e)
        pen.box(wl["nwell"], *_xy(nw))
        hv.append(nw)
    if "n" in rbox:
        e = tech.n(wl["hv_enc"])
        hv.append(outer["n"].enlarged(e, e))
    hvb = hv[0]
    for b in hv[1:]:
        hvb = hvb + b
    if wl.get("hv"):
        pen.box(wl["hv"], *_xy(hvb))

    # ---- cap array over the rows: bottom plates on one sheet (vss), top plates to a bus
    if cap:
        c = Dev(ly, tech, gds[_cap_key(cap)], "cap_unit", mos=False)
        _cap_array(ly, top, pen, c, cap, sx, sy, hvb, xmax)

    # ---- spines and pins
    ov = r["spine_overrun"]
    for n in spines:
        ys = sy[n]
        pen.box("m2", sx[n] - W1 // 2, min(ys) - ov, sx[n] + W1 // 2, max(ys) + ov)
    pins = tech.d["pins"]
    for n in spines:
        x, yp = sx[n], max(sy[n])
        if n in net["ports"]:
            pen.box(pins["shape"], x - W1 // 2, yp - W1 // 2, x + W1 // 2, yp + W1 // 2)
            for lay in pins["text"]:
                pen.text(lay, n, x, yp)
        else:
            # internal nets: a text that names the spine without making a port
            pen.text(pins["net_text"], n, x, yp)

    # flatten: HV devices in separate subcells trip Magic's abutment check; drop their boundaries
    top.flatten(-1, True)
    if "boundary" in tech.layers:
        top.shapes(pen.layer("boundary")).clear()
    if cap and tech.cap.get("trim"):
        _trim_top_plates(ly, top, tech)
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


def _width(row, devs, gap):
    return sum((devs[_key(u)].box.width() + gap) * (1 + u.get("skip", 0)) for u in row) - gap


def _fold(rows, devs, wlim, gap):
    """Each row on lines of at most wlim, in order, cut into the fewest lines of near-equal unit counts (a
    symmetric common-centroid sequence cut in two equal halves keeps the centroids of its devices on one
    point: the second half mirrors the first; equal counts keep a row's dummies at the ends of its lines)."""
    lines = []
    for row in rows:
        n = len(row)
        for k in range(1, n + 1):
            cuts = [round(j * n / k) for j in range(k + 1)]
            parts = [[dict(u) for u in row[a:b]] for a, b in zip(cuts, cuts[1:])]
            if all(_width(q, devs, gap) <= wlim for q in parts) or k == n:
                break
        lines += parts
    return lines


def _lines(rows, devs, pack, wmax, gap, group):
    """Greedy packing of rows into lines no wider than wmax; the last unit of a group is marked
    so the placer leaves `group`, not `gap`, before the next group."""
    lines, cur, w = [], [], 0
    for row in rows:
        rw = _width(row, devs, gap)
        if cur and (not pack or w + group + rw > wmax):
            lines.append(cur)
            cur, w = [], 0
        if cur:
            cur[-1] = dict(cur[-1], last=True)
            w += group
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


def _trim_top_plates(ly, top, tech):
    """Cut the generator's top-plate metal over each cap unit back to the column strap (kit
    cap.strap: a Magic extraction artifact, see the kit file)."""
    cp = tech.cap
    li = {k: ly.layer(*tech.L(cp[k])) for k in ("marker", "top", "strap_via")}
    strap = tech.n(cp["strap"])
    marker = db.Region(top.begin_shapes_rec(li["marker"])).merged()
    tm = db.Region(top.begin_shapes_rec(li["top"])).merged()
    straps = db.Region()
    for p in marker.each():
        b = p.bbox()
        straps.insert(db.Box(b.center().x - strap // 2, b.bottom, b.center().x + strap // 2, b.top))
    tm_new = tm - (marker - straps)
    v = db.Region(top.begin_shapes_rec(li["strap_via"]))
    keep = straps.sized(-tech.n(cp["strap_via_enc"]))
    v_new = (v - marker) + v.inside(keep)
    for k, rg in (("top", tm_new), ("strap_via", v_new)):
        top.shapes(li[k]).clear()
        top.shapes(li[k]).insert(rg)


def _cap_array(ly, top, pen, c, cap, sx, sy, hvb, xmax):
    """m units in a near-square array over the device rows; bottom plates joined on one sheet,
    top plates by straps up each column to a bus, both brought down to their m2 spines."""
    tech = pen.tech
    cp = tech.cap
    gx, gy = tech.n(cp["gx"]), tech.n(cp["gy"])
    m = cap["m"]
    cols = math.ceil(math.sqrt(m))
    nrow = math.ceil(m / cols)
    bw, bh = c.box.width(), c.box.height()
    marker = db.Region(c.cell.begin_shapes_rec(ly.layer(*tech.L(cp["marker"]))))
    tmet = db.Region(c.cell.begin_shapes_rec(ly.layer(*tech.L(cp["top"]))))
    tp = [p.bbox() for p in tmet.each() if marker.interacting(db.Region(p)).count()][0]  # top plate
    aw, ah = cols * bw + (cols - 1) * gx, nrow * bh + (nrow - 1) * gy
    # centre the array over the device stack (the HV box spans both regions)
    x0 = _g((xmax - aw) // 2) if xmax > aw else 0
    y0 = _g(hvb.center().y - ah // 2)
    cx = []
    k = 0
    for r in range(nrow):
        for col in range(cols):
            if k == m:
                break
            ox, oy = x0 + col * (bw + gx) - c.box.left, y0 + r * (bh + gy) - c.box.bottom
            top.insert(db.CellInstArray(c.cell.cell_index(), db.Trans(db.Vector(ox, oy))))
            if r == 0:
                cx.append(marker.bbox().center().x + ox)   # the column's strap
            k += 1
    # one bottom-plate sheet under all units
    pen.box(cp["bottom"], x0, y0, x0 + aw, y0 + ah)
    # top plates: straps up each column to a bus above the array
    tx = tech.n(cp["strap"]) // 2
    ytop = y0 + ah
    bus0, bus1 = ytop + tech.n(cp["bus"][0]), ytop + tech.n(cp["bus"][1])
    for col, x in enumerate(cx):
        n_in_col = len([1 for kk in range(m) if kk % cols == col])
        for r in range(n_in_col):
            ylo = y0 + r * (bh + gy) - c.box.bottom + tp.top
            yhi = (y0 + (r + 1) * (bh + gy) - c.box.bottom + tp.bottom) if r < n_in_col - 1 else bus0
            pen.box(cp["top"], x - tx, ylo - 10, x + tx, yhi + 10)
    xo = sx[cap["p"]]
    pen.box(cp["top"], xo - 400, bus0, max(cx) + tx, bus1)
    yb = (bus0 + bus1) // 2
    # top net: bus -> stack down to the m2 spine, on an island clear of the bottom plate
    pen.stack(xo, yb, cp["top_stack"])
    sy[cap["p"]].append(yb)
    # bottom net: a tab on the bottom-plate metal from the sheet to the spine, then down
    xv = sx[cap["n"]]
    tab = tech.n(cp["bottom_tab"])
    pen.box(cp["bottom"], xv - 300, y0, x0, y0 + tab)
    pen.stack(xv, y0 + tab // 2, cp["bottom_stack"])
    sy[cap["n"]].append(y0 + tab // 2)
