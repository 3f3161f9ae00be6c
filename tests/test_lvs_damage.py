"""LVS can be damaged: for every block with a layout (the unit cell cmi_cell, the TDI amplifier
tdi_amp), on each kit and each LVS tool of the kit (kit yaml `signoff.lvs`), a copy of the signed-off
schematic with

- one device's W just past the tolerance the tool applies fails with a property error, and a copy just
  inside it matches cleanly; the same for L (the device chosen by a rule: lvs_damage.pick);
- two ports swapped in the `.subckt <top>` line fails (pins_ok False), by LVS alone.

The tolerance is read, never assumed: netgen's from the `property "-circuit1 $dev" tolerance` of the
setup file the kit yaml names (`netgen.setup`), for the device's model; KLayout's from the kit's deck
(run_lvs.py and its rule decks), which sets no compare for MOS, so KLayout's default applies: W and L
equal to a relative 1e-6 (measured on the deck and on KLayout's NetlistComparer: 0.99e-6 matches,
1.01e-6 does not, either sign). Where the edge sits is measured as well: netgen flags a pair when
2|a - b| / (a + b) exceeds the tolerance (test_netgen_edge_is_relative_to_the_mean). "Just past" and
"just inside" are 1.5x and 0.5x the tolerance from the layout's size, on the kit's 5 nm grid where the
grid resolves the tolerance (netgen's 1 %), a bare netlist number where it does not (KLayout's 1e-6);
each value is checked to lie on its side.

netgen reuses the layout's Magic LVS netlist of the flow (extracted once); KLayout runs the kit's deck
a case, four runs a block (W past, L past, W and L inside in one copy, ports swapped), in parallel.
Only schematic copies are damaged (tests/faults/lvs_damage.py), in a run folder under $VAMATCH_RUNS.
"""
import hashlib
import itertools
import json
import os
import re
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from faults import lvs_damage
from vamatch import VamatchError, flow, kits
from vamatch.benches import cell as bench
from vamatch.signoff import lvs, pex

# KLayout's default compare of device parameters (no equal_parameters/tolerance set on the class): W and L
# of a MOS4 equal within this relative tolerance. Measured once by hand (not re-run by a test) with the
# kit's run_lvs.py (deep, KLayout 0.30.8) on the IHP cell, XMN1's w and l in the schematic times (1 + e):
# e = +-0.5e-6 and +-0.99e-6 match, e = +-1.01e-6 and +-1.5e-6 are property errors (both keys; tdi_amp's
# XMN6 w the same at +-0.99e-6 / +-1.01e-6); klayout.db.NetlistComparer (module 0.30.12) on a one-device
# MOS4 pair the same at W and L of 1, 4.65 and 20 (test_klayout_default_compare_is_relative_1e6).
KLAYOUT_DEFAULT_REL = 1e-6
KLAYOUT_DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs"     # relative to $PDK_ROOT; the deck run_lvs.py runs

PAST, INSIDE = 1.5, 0.5            # the damage, in units of the tolerance


# ---- tolerances, read ---------------------------------------------------------------------------------

def netgen_tolerance(setup_text, model):
    """{'w': rel, 'l': rel} the netgen setup (Tcl text) gives `model`: the `property "-circuit1 $dev"
    tolerance {w ..} {l ..}` of the `foreach dev $devices` whose list (`set devices {}` then `lappend
    devices ...`) names it, or a property line naming the model itself; the last such line wins, as in
    Tcl. circuit1 and circuit2 must agree. Raises when the model has none, or no w or l in it."""
    devices, found = [], {}
    for raw in setup_text.splitlines():
        s = raw.strip()
        if not s or s.startswith("#"):
            continue
        if re.fullmatch(r"set\s+devices\s+\{\s*\}", s):
            devices = []
        elif m := re.fullmatch(r"lappend\s+devices\s+(.+)", s):
            devices += m.group(1).split()
        elif m := re.match(r'property\s+"-circuit([12])\s+(\S+)"\s+tolerance\s+(.+)$', s):
            who = devices if m.group(2) == "$dev" else [m.group(2)]
            pairs = {k.lower(): float(v) for k, v in re.findall(r"\{\s*(\w+)\s+([-+.\deE]+)\s*\}", m.group(3))}
            for d in who:
                found[(m.group(1), d.lower())] = pairs
    c1, c2 = found.get(("1", model.lower())), found.get(("2", model.lower()))
    if c1 is None or c2 is None:
        raise VamatchError(f"netgen setup: no `property ... tolerance` for {model} (circuit1 {c1}, circuit2 {c2})")
    if c1 != c2:
        raise VamatchError(f"netgen setup: {model} has tolerance {c1} on circuit1, {c2} on circuit2")
    if not {"w", "l"} <= set(c1):
        raise VamatchError(f"netgen setup: tolerance of {model} has no w or l: {c1}")
    return {"w": c1["w"], "l": c1["l"]}


# what would set a device compare in a KLayout LVS deck (Ruby): the DSL's tolerance()/ignore_parameter()/
# enable_parameter()/disable_parameter(), or a compare delegate on a device class
KLAYOUT_COMPARE = re.compile(r"\btolerance\s*\(|\bignore_parameter\s*\(|\b(?:en|dis)able_parameter\s*\(|"
                             r"\bequal_parameters\s*=|EqualDeviceParameters")


def klayout_tolerance(deck_dir, model):
    """{'w': rel, 'l': rel} KLayout compares `model` with in the deck folder (sg13g2.lvs and
    rule_decks/*.lvs): KLayout's default, KLAYOUT_DEFAULT_REL, as long as the deck extracts the model as
    a MOS4 (`mos4('<model>')`) and sets no compare outside a class definition of a non-MOS device
    (the IHP deck sets them on its inductor and diode classes only). Raises otherwise: a compare set
    for MOS would have to be read, and this reader does not guess it."""
    deck_dir = Path(deck_dir)
    files = sorted(deck_dir.glob("*.lvs")) + sorted((deck_dir / "rule_decks").glob("*.lvs"))
    if not files:
        raise VamatchError(f"klayout deck: no .lvs files in {deck_dir}")
    texts = {f: f.read_text(errors="replace") for f in files}
    if not any(re.search(r"\bmos4\(\s*['\"]%s['\"]\s*\)" % re.escape(model), t) for t in texts.values()):
        raise VamatchError(f"klayout deck: {model} is not extracted as mos4 in {deck_dir}")
    for f, t in texts.items():
        cls = None                                     # (name, base) of the top-level class we are in
        for line in t.splitlines():
            if line.lstrip().startswith("#"):
                continue
            if m := re.match(r"class\s+(\w+)\s*<\s*([\w:]+)", line):
                cls = (m.group(1), m.group(2))
            elif re.match(r"end\b", line):             # a class closes at column 0
                cls = None
            if KLAYOUT_COMPARE.search(line) and (cls is None or "MOS" in cls[1].upper()):
                raise VamatchError(f"klayout deck: {f.name} sets a device compare "
                                   f"({'in ' + cls[0] if cls else 'at top level'}): {line.strip()}")
    return {"w": KLAYOUT_DEFAULT_REL, "l": KLAYOUT_DEFAULT_REL}


def tolerance(kit, tool, model):
    if tool == "netgen":
        return netgen_tolerance(kits.path(kit, kit["netgen"]["setup"]).read_text(), model)
    return klayout_tolerance(kits.path(kit, KLAYOUT_DECK), model)


# ---- where the edge is, and the damaged sizes ---------------------------------------------------------

def past(a, b, tol):
    """The two sizes differ by more than `tol` as both tools judge it: 2|a - b| / (a + b) > tol (netgen:
    measured, test_netgen_edge_is_relative_to_the_mean; KLayout's 1e-6 is the same to 1e-12 whatever
    the denominator)."""
    return 2 * abs(a - b) / (a + b) > tol


def on_grid(v, grid):
    return round(round(v / grid) * grid, 6)


def damaged_size(ref, tol, k, grid):
    """(value, on the grid?) k tolerances from the layout's size `ref`: ref (1 + k tol) snapped to the
    grid when the snapped size still lies on the same side of the tolerance and is another size; the
    bare number otherwise (a tolerance finer than the grid: only a netlist can hold such a size)."""
    target = float(f"{ref * (1 + k * tol):.12g}")       # as the copy writes it (12 digits)
    g = on_grid(target, grid)
    if g != ref and past(ref, g, tol) == (k > 1):
        return g, True
    return target, False


def layout_sizes(text, model):
    """{(w, l)} in um of the model's devices in a Magic LVS netlist (w=2.83 or w=4.65u)."""
    out = set()
    for line in lvs._logical_lines(text):
        t = line.split()
        if len(t) < 3 or t[0][0] not in "XMxm" or model.lower() not in (w.lower() for w in t):
            continue
        size = {}
        for w in t:
            if m := re.fullmatch(r"(?i)([wl])=([\d.]+(?:e[-+]?\d+)?)(u?)", w):
                size[m.group(1).lower()] = float(m.group(2))
        if "w" in size and "l" in size:
            out.add((round(size["w"], 6), round(size["l"], 6)))
    return out


# ---- the damaged copies and their verdicts, once a block and kit --------------------------------------

def new_dir(kit, what):
    runs = Path(os.environ["VAMATCH_RUNS"])      # conftest sets it (default runs/pytest)
    runs.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{kit['name']}-{what}-", dir=runs)).resolve()


def magic_netlist(res, top):
    """The layout's Magic LVS netlist the flow's netgen compared (run/lvs/pex_lvs/<top>.lvs.spice)."""
    p = Path(res["run"]) / "lvs" / "pex_lvs" / f"{top}.lvs.spice"
    assert p.is_file(), f"no Magic LVS netlist of the flow at {p}"
    return p


def sha(p):
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()


def middle_ports(ports):
    """The two ports a test swaps: the middle pair of the line (cmi_cell: out, vbp; tdi_amp: inp, inn)."""
    n = len(ports)
    return ports[n // 2 - 1], ports[n // 2]


@pytest.fixture(scope="session", params=["cell", "tdi"])
def damaged(kit, request):
    """{(tool, case): dict(r=<the tool's verdict>, file, and for a size case device, key, ref, value,
    tol, grid_ok)} of the block's cases, plus 'meta'. Cases: w_past, w_inside, l_past, l_inside,
    ports_swapped; on KLayout w_inside and l_inside are one run (one copy with both, each inside)."""
    block = request.param
    res = request.getfixturevalue(f"{block}_flow")
    top = res["summary"]["top"]
    sch = Path(res["run"]) / f"{top}.sp"
    before = sha(sch)
    run = new_dir(kit, f"{block}-lvs_damage")
    lay = magic_netlist(res, top)
    grid = kits.layout(kit)["rules"]["grid"]
    devs = lvs_damage.mos_devices(sch.read_text(), top, kit)
    cases, jobs = {}, {}

    def job(tool, name, f):
        d = run / tool / name
        if tool == "netgen":
            return lambda: lvs.netgen(lay, f, top, kit, d)
        return lambda: lvs.klayout_lvs(res["gds"], f, top, kit, d)

    for tool in kit["signoff"]["lvs"]:
        inside_file = sch
        for key in ("w", "l"):
            dev = lvs_damage.pick(devs, key)
            ref = on_grid(dev[key], grid)               # the placer draws on the grid
            sizes = layout_sizes(lay.read_text(), dev["model"])
            tol = tolerance(kit, tool, dev["model"])[key]
            for side, k in (("past", PAST), ("inside", INSIDE)):
                value, grid_ok = damaged_size(ref, tol, k, grid)
                name = f"{key}_{side}"
                meta = dict(device=dev["name"], model=dev["model"], key=key, ref=ref, value=value, tol=tol,
                            grid_ok=grid_ok, layout_has=(on_grid(dev["w"], grid), on_grid(dev["l"], grid)) in sizes)
                if tool == "klayout" and side == "inside":
                    # one deck run for both: W inside, then L inside on that copy
                    inside_file = lvs_damage.resized(inside_file, run / tool / f"inside_{key}" / f"{top}.sp",
                                                     top, dev["name"], key, value)
                    cases[(tool, name)] = dict(meta, file=None)
                    continue
                f = lvs_damage.resized(sch, run / tool / name / f"{top}.sp", top, dev["name"], key, value)
                cases[(tool, name)] = dict(meta, file=f)
                jobs[(tool, name)] = job(tool, name, f)
        if tool == "klayout":
            for key in ("w", "l"):
                cases[(tool, f"{key}_inside")]["file"] = inside_file
            jobs[(tool, "inside")] = job(tool, "inside", inside_file)
        ports = lvs.subckt_ports(sch.read_text(), top)
        a, b = middle_ports(ports)
        f = lvs_damage.ports_swapped(sch, run / tool / "ports_swapped" / f"{top}.sp", top, a, b)
        cases[(tool, "ports_swapped")] = dict(file=f, swapped=(a, b))
        jobs[(tool, "ports_swapped")] = job(tool, "ports_swapped", f)

    with ThreadPoolExecutor(bench.workers(len(jobs))) as ex:
        futs = {k: ex.submit(fn) for k, fn in jobs.items()}
        got = {k: f.result() for k, f in futs.items()}
    for (tool, name), r in got.items():
        for c in (("w_inside", "l_inside") if name == "inside" else (name,)):
            cases[(tool, c)]["r"] = r
    # what was damaged, to what, and what each tool said: beside the copies, for diagnosis
    keep = ("match", "property_errors", "pins_ok", "port_order", "report")
    (run / "cases.json").write_text(json.dumps(
        {f"{t} {c}": {k: (v if k != "r" else {x: v[x] for x in keep}) for k, v in d.items()}
         for (t, c), d in cases.items()}, indent=1, default=str))
    cases["meta"] = dict(block=block, top=top, schematic=sch, sha_before=before, run=run,
                         flow_lvs=res["signoff"]["lvs"], tools=list(kit["signoff"]["lvs"]))
    return cases


def each(damaged, case):
    for tool in damaged["meta"]["tools"]:
        yield tool, damaged[(tool, case)]


def test_layout_is_clean_and_has_the_sizes(damaged):
    """The reference: the flow's LVS of the block is clean on every tool, and the layout holds the
    picked devices' sizes (on the grid) that the damage is measured from."""
    for tool, r in damaged["meta"]["flow_lvs"].items():
        assert flow.lvs_ok(r) and r["port_order"]["same"], (tool, r)
    for tool in damaged["meta"]["tools"]:
        for case in ("w_past", "w_inside", "l_past", "l_inside"):
            c = damaged[(tool, case)]
            assert c["layout_has"], (tool, case, c)


def test_damage_writes_copies_only(damaged):
    m = damaged["meta"]
    assert sha(m["schematic"]) == m["sha_before"], m["schematic"]
    files = {damaged[k]["file"] for k in damaged if k != "meta"}
    assert m["schematic"] not in files and all(Path(f).is_file() for f in files)
    assert all(Path(f).read_text() != Path(m["schematic"]).read_text() for f in files)


@pytest.mark.parametrize("key", ["w", "l"])
def test_just_past_the_tolerance_is_a_property_error(damaged, key):
    for tool, c in each(damaged, f"{key}_past"):
        assert past(c["ref"], c["value"], c["tol"]), (tool, c)
        r = c["r"]
        assert r["property_errors"] and r["pins_ok"] and not flow.lvs_ok(r), (tool, c)


@pytest.mark.parametrize("key", ["w", "l"])
def test_just_inside_the_tolerance_matches_cleanly(damaged, key):
    for tool, c in each(damaged, f"{key}_inside"):
        assert c["value"] != c["ref"] and not past(c["ref"], c["value"], c["tol"]), (tool, c)
        r = c["r"]
        assert flow.lvs_ok(r) and r["match"] and not r["property_errors"] and r["pins_ok"], (tool, c)
        assert Path(c["file"]).read_text() != Path(damaged["meta"]["schematic"]).read_text()


def test_netgen_sizes_sit_on_the_grid(damaged):
    """netgen's 1 % is many grid steps on the picked devices: its damaged sizes are drawable sizes."""
    assert "netgen" in damaged["meta"]["tools"]
    for case in ("w_past", "w_inside", "l_past", "l_inside"):
        c = damaged[("netgen", case)]
        assert c["grid_ok"], (case, c)


def test_ports_swapped_fail_on_their_order(damaged):
    """Two ports swapped in the schematic's subckt line: both tools pair pins by name (netgen's match
    and pin table stay clean, run_lvs.py says the netlists match): the order compare fails it."""
    for tool, c in each(damaged, "ports_swapped"):
        r, (a, b) = c["r"], c["swapped"]
        assert not flow.lvs_ok(r) and r["pins_ok"] is False and not r["property_errors"], (tool, r)
        po = r["port_order"]
        assert po["same"] is False and po["schematic"] != po["layout"], (tool, po)
        i, j = po["layout"].index(a), po["layout"].index(b)
        assert po["schematic"][i] == b and po["schematic"][j] == a, (tool, po)


# ---- the tools' edges, measured (fast) ----------------------------------------------------------------

def test_netgen_edge_is_relative_to_the_mean(kit, tmp_path):
    """One device, schematic against schematic, with the kit's setup: netgen flags W (and L) when
    2|a - b| / (a + b) > tol, not |a - b| / a (b just past a(1 + tol) but inside by the mean matches,
    and below a likewise)."""
    dev = kit["devices"][kit["mirror_p"]]
    tol = netgen_tolerance(kits.path(kit, kit["netgen"]["setup"]).read_text(), dev["model"])
    for key in ("w", "l"):
        t = tol[key]
        up = (1 + t / 2) / (1 - t / 2)          # the edge above a = 1 by the mean; 1 / up the one below
        # b just inside by the mean, yet past a(1 + t) (|a - b| / a would flag it) or past b(1 - t)
        # below (|a - b| / b would flag it); and b just outside by the mean, above and below
        points = ((up * (1 - 1e-5), False), (up * (1 + 1e-5), True), (1 / up * (1 + 1e-5), False),
                  (1 / up * (1 - 1e-5), True))
        assert abs(points[0][0] - 1) > t and abs(points[2][0] - 1) / points[2][0] > t
        for b, flagged in points:
            size = dict(w=1.0, l=1.0, m=1, name="M1", d="d", g="g", s="s", b="b")
            lines = []
            for v in (1.0, b):
                size[key] = v
                lines.append(".subckt t d g s b\n" + dev["inst"].format(**size) + "\n.ends\n")
            d = tmp_path / f"{key}_{b:.8f}"
            d.mkdir()
            (d / "a.sp").write_text(lines[0])
            (d / "b.sp").write_text(lines[1])
            r = lvs.netgen(d / "a.sp", d / "b.sp", "t", kit, d)
            assert r["match"] and r["property_errors"] == flagged == past(1.0, b, tol[key]), (key, b, r)


def test_klayout_default_compare_is_relative_1e6():
    """KLayout's NetlistComparer with no compare delegate on a MOS4 class: W and L equal within a
    relative 1e-6 (the value KLAYOUT_DEFAULT_REL the deck inherits)."""
    import klayout.db as kdb

    def netlist(w, l):
        n = kdb.Netlist()
        dc = kdb.DeviceClassMOS4Transistor()
        dc.name = "sg13_hv_nmos"
        n.add(dc)
        c = kdb.Circuit()
        c.name = "T"
        n.add(c)
        dev = c.create_device(dc, "M1")
        for t in ("D", "G", "S", "B"):
            net = c.create_net(t)
            c.connect_pin(c.create_pin(t), net)
            dev.connect_terminal(t, net)
        dev.set_parameter("W", w)
        dev.set_parameter("L", l)
        return n

    for key in ("W", "L"):
        for base in (0.45, 4.65, 20.0):
            for e, same in ((0.99, True), (1.01, False), (-0.99, True), (-1.01, False), (0.5, True), (1.5, False)):
                v = base * (1 + e * KLAYOUT_DEFAULT_REL)
                a, b = (netlist(base, 1.0), netlist(v, 1.0)) if key == "W" else (netlist(1.0, base), netlist(1.0, v))
                assert kdb.NetlistComparer().compare(a, b) == same, (key, base, e)


# ---- the tolerance readers on their kit files, and on garbled ones -----------------------------------

def test_netgen_tolerance_of_each_kit_model(kit):
    text = kits.path(kit, kit["netgen"]["setup"]).read_text()
    for d in kit["devices"].values():
        assert netgen_tolerance(text, d["model"]) == {"w": 0.01, "l": 0.01}, d["model"]


def test_netgen_tolerance_garbled_raises(kit):
    text = kits.path(kit, kit["netgen"]["setup"]).read_text()
    model = kit["devices"][kit["mirror_n"]]["model"]
    no_tol = "\n".join(s for s in text.splitlines() if " tolerance " not in s)
    with pytest.raises(VamatchError, match="no `property ... tolerance`"):
        netgen_tolerance(no_tol, model)
    with pytest.raises(VamatchError, match="no `property ... tolerance`"):
        netgen_tolerance(text, "no_such_model")
    one_sided = "\n".join(s for s in text.splitlines() if "-circuit2 $dev\" tolerance" not in s)
    with pytest.raises(VamatchError):
        netgen_tolerance(one_sided, model)


def test_netgen_tolerance_reader_by_hand():
    setup = ("set devices {}\nlappend devices m_a\nlappend devices m_b m_c\nforeach dev $devices {\n"
             '  property "-circuit1 $dev" tolerance {w 0.02} {l 0.03}\n'
             '  property "-circuit2 $dev" tolerance {w 0.02} {l 0.03}\n}\n'
             "set devices {}\nlappend devices m_d\nforeach dev $devices {\n"
             '  property "-circuit1 $dev" tolerance {area 0.01}\n  property "-circuit2 $dev" tolerance {area 0.01}\n}\n')
    assert netgen_tolerance(setup, "m_c") == {"w": 0.02, "l": 0.03}
    assert netgen_tolerance(setup, "M_A") == {"w": 0.02, "l": 0.03}
    with pytest.raises(VamatchError, match="no w or l"):
        netgen_tolerance(setup, "m_d")
    with pytest.raises(VamatchError):
        netgen_tolerance(setup, "m_e")
    with pytest.raises(VamatchError):
        netgen_tolerance("", "m_a")


def test_klayout_tolerance_of_the_ihp_deck(ihp, tmp_path):
    deck = kits.path(ihp, KLAYOUT_DECK)
    for d in ihp["devices"].values():
        assert klayout_tolerance(deck, d["model"]) == {"w": KLAYOUT_DEFAULT_REL, "l": KLAYOUT_DEFAULT_REL}
    with pytest.raises(VamatchError, match="not extracted as mos4"):
        klayout_tolerance(deck, "no_such_model")
    # a copy of the deck with a compare set for the MOS: the reader refuses to default
    copy = tmp_path / "lvs"
    shutil.copytree(deck, copy, ignore=shutil.ignore_patterns("images", "*.png"))
    model = ihp["devices"][ihp["mirror_n"]]["model"]
    main = copy / "sg13g2.lvs"
    main.write_text(main.read_text() + f'\ntolerance("{model}", "W", :relative => 0.01)\n')
    with pytest.raises(VamatchError, match="sets a device compare"):
        klayout_tolerance(copy, model)
    with pytest.raises(VamatchError, match="no .lvs files"):
        klayout_tolerance(tmp_path / "empty", model)


# ---- the port order compare and the damage, without tools ---------------------------------------------

PORTS = ["vdd", "vss", "det", "out", "vbp", "vbn", "rst", "rstb", "cb"]


def test_subckt_ports_reads_the_top_line():
    text = ("* x\n.subckt other a b\n.ends\n.SUBCKT Cmi_Cell vdd vss det\n+ out vbp vbn\n+ rst rstb cb"
            " params: k=1\nX1 a b c d m\n.ends\n")
    assert lvs.subckt_ports(text, "cmi_cell") == PORTS
    assert lvs.subckt_ports(text, "other") == ["a", "b"]
    assert lvs.subckt_ports(".subckt t a b w=1\n.ends\n", "t") == ["a", "b"]
    assert lvs.subckt_ports(text, "missing") is None


def test_port_order_same_passes():
    v = lvs.port_order_check(PORTS, list(PORTS))
    assert v["same"] and v["schematic"] == v["layout"] == PORTS
    assert lvs.port_order_check([p.upper() for p in PORTS], PORTS)["same"]      # SPICE: no case


def test_port_order_every_swap_fails():
    for i, j in itertools.combinations(range(len(PORTS)), 2):
        sch = list(PORTS)
        sch[i], sch[j] = sch[j], sch[i]
        assert lvs.port_order_check(sch, PORTS)["same"] is False, (i, j)
        assert lvs.port_order_check(PORTS, sch)["same"] is False, (i, j)


def test_port_order_missing_or_extra_port_fails():
    for i in range(len(PORTS)):
        fewer = PORTS[:i] + PORTS[i + 1:]
        assert lvs.port_order_check(fewer, PORTS)["same"] is False
        assert lvs.port_order_check(PORTS, fewer)["same"] is False
    assert lvs.port_order_check(PORTS, PORTS + ["w"])["same"] is False
    assert lvs.port_order_check(None, PORTS)["same"] is False
    assert lvs.port_order_check(PORTS, None)["same"] is False


def test_missing_ports_sidecar_fails(tmp_path):
    """No `<gds>.ports` beside the GDS: KLayout's LVS raises before its deck runs (no verdict without
    the layout's order), and netgen's layout netlist can not be extracted either (pex.extract)."""
    gds = tmp_path / "cmi_cell.gds"
    gds.write_bytes(b"")
    sch = tmp_path / "cmi_cell.sp"
    sch.write_text(".subckt cmi_cell " + " ".join(PORTS) + "\n.ends\n")
    with pytest.raises(VamatchError, match="no port order"):
        lvs.klayout_lvs(gds, sch, "cmi_cell", kits.load("ihp-sg13g2"), tmp_path / "k")
    with pytest.raises(VamatchError, match="no port order"):
        pex.extract(gds, "cmi_cell", kits.load("sky130"), tmp_path / "n", "lvs")
    assert not (tmp_path / "k").exists() or not any((tmp_path / "k").iterdir())
    # with the sidecar the order is read as written
    gds.with_suffix(".ports").write_text(" ".join(PORTS) + "\n")
    assert pex.port_order(gds) == PORTS


CELL = (".subckt cmi_cell vdd vss det out vbp vbn rst rstb cb\n"
        "XMN1 p g det vss nmodel W=2.23 L=20.0 nf=1 m=2\n"
        "XMN2 q g vss vss nmodel W=2.23 L=20.0 nf=1 m=2\n"
        "XMP1 a vm vdd vdd pmodel w=2.83u l=4.0u ng=1 m=2\n"
        "XMP2 a vm vdd vdd pmodel w=2.83u l=4.0u ng=1 m=2\n"
        "XMR out rst vss vss nmodel W=0.84 L=0.5 nf=1 m=1\n"
        "XMDP vdd vdd vdd vdd pmodel W=9.0 L=30.0 nf=1 m=2\n"
        "XC1 out cb capmodel W=7.23 L=7.23 m=4\n.ends cmi_cell\n")
KIT = {"devices": {"n": {"model": "nmodel"}, "p": {"model": "pmodel"}}}


def test_pick_by_rule():
    devs = lvs_damage.mos_devices(CELL, "cmi_cell", KIT)
    assert [d["name"] for d in devs] == ["XMN1", "XMN2", "XMP1", "XMP2", "XMR", "XMDP"]
    # XMDP is tied off, XMP1/XMP2 are parallel twins: the widest and the longest of the rest
    assert lvs_damage.pick(devs, "w")["name"] == "XMN1"
    assert lvs_damage.pick(devs, "l")["name"] == "XMN1"
    with pytest.raises(VamatchError):
        lvs_damage.pick([d for d in devs if d["name"] in ("XMP1", "XMP2", "XMDP")], "w")


def test_damage_writes_a_copy_never_the_original(tmp_path):
    src = tmp_path / "cmi_cell.sp"
    src.write_text(CELL)
    before = sha(src)
    w = lvs_damage.resized(src, tmp_path / "w" / "cmi_cell.sp", "cmi_cell", "XMP1", "w", 2.87)
    l_ = lvs_damage.resized(src, tmp_path / "l" / "cmi_cell.sp", "cmi_cell", "XMN1", "l", 20.3)
    s = lvs_damage.ports_swapped(src, tmp_path / "s" / "cmi_cell.sp", "cmi_cell", "vbp", "vbn")
    assert sha(src) == before
    assert "XMP1 a vm vdd vdd pmodel w=2.87u l=4.0u ng=1 m=2" in w.read_text().splitlines()
    assert "XMN1 p g det vss nmodel W=2.23 L=20.3 nf=1 m=2" in l_.read_text().splitlines()
    assert lvs.subckt_ports(s.read_text(), "cmi_cell") == ["vdd", "vss", "det", "out", "vbn", "vbp", "rst", "rstb", "cb"]
    # the device lines of the swapped copy are the original's
    assert s.read_text().splitlines()[1:] == src.read_text().splitlines()[1:]
    for f in (w, l_):
        changed = [a for a, b in zip(f.read_text().splitlines(), CELL.splitlines()) if a != b]
        assert len(changed) == 1, changed
    with pytest.raises(VamatchError, match="refusing"):
        lvs_damage.resized(src, src, "cmi_cell", "XMP1", "w", 2.87)
    with pytest.raises(VamatchError, match="refusing"):
        lvs_damage.ports_swapped(src, src, "cmi_cell", "vbp", "vbn")
    with pytest.raises(VamatchError):
        lvs_damage.resized(src, tmp_path / "x.sp", "cmi_cell", "XNOPE", "w", 1.0)
    with pytest.raises(VamatchError):
        lvs_damage.ports_swapped(src, tmp_path / "y.sp", "cmi_cell", "vbp", "nope")
    assert sha(src) == before


def test_damaged_sizes_lie_on_their_side():
    # netgen's 1 % on a 5 nm grid: drawable sizes, past and inside by the mean form
    assert damaged_size(2.83, 0.01, PAST, 0.005) == (2.87, True)
    assert damaged_size(2.83, 0.01, INSIDE, 0.005) == (2.845, True)
    assert damaged_size(20.0, 0.01, PAST, 0.005) == (20.3, True)
    # KLayout's 1e-6: below the grid, a netlist number
    v, g = damaged_size(4.65, 1e-6, PAST, 0.005)
    assert not g and past(4.65, v, 1e-6)
    v, g = damaged_size(4.65, 1e-6, INSIDE, 0.005)
    assert not g and v != 4.65 and not past(4.65, v, 1e-6)
    # a grid coarser than the tolerance: 0.5 um at 1 %, the 5 nm step is the whole tolerance
    v, g = damaged_size(0.5, 0.01, INSIDE, 0.005)
    assert not past(0.5, v, 0.01) and v != 0.5
