"""LVS: Netgen against the rendered schematic (sky130A, IHP SG13G2), and on IHP SG13G2 the kit's KLayout
runner run_lvs.py. The verdicts are read from the reports: neither tool's exit code tells.

Both tools pair the top cell's pins by NAME: two ports swapped in the schematic's `.subckt <top>` line
match the layout all the same (netgen: "Circuits match uniquely." and "Cell pin lists are equivalent.";
run_lvs.py: "Congratulations! Netlists match."), while every netlist that instantiates the block does so
by POSITION and would wire the two nets crosswise. So both verdicts here also compare the port ORDER of
the schematic's `.subckt <top>` line with the layout's (port_order_check) and fold it into `pins_ok`:
netgen the two netlists it is given (the layout's is Magic's, its subckt line rewritten by pex.extract to
the order of the `<gds>.ports` sidecar the placer writes), KLayout the schematic against that sidecar
(pex.port_order). Sizes are each tool's own compare: netgen the tolerances of the kit's setup file
(`property ... tolerance`), run_lvs.py KLayout's default for MOS (the deck sets none).
"""
import re
from pathlib import Path

from vamatch import VamatchError, kits
from vamatch.layout import tool
from vamatch.signoff import pex
from vamatch.signoff.drc import fresh_dir, kit_python, kit_runner


# ---- port order ---------------------------------------------------------------------------------------

def subckt_ports(text, top):
    """The ports of the first `.subckt <top>` line of SPICE text (`+` continuations joined, the name
    matched without case), up to its parameters (`params:` or a `k=v` word); None when there is no
    such line."""
    for line in _logical_lines(text):
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1].lower() == top.lower():
            ports = []
            for w in t[2:]:
                if "=" in w or w.lower() == "params:":
                    break
                ports.append(w)
            return ports
    return None


def port_order_check(schematic, layout):
    """The two port lists (schematic, layout; None where unread) and whether they are the same ports in
    the same order (SPICE names without case). A missing, extra or moved port fails; so does a list
    that could not be read."""
    same = schematic is not None and layout is not None and \
        [p.lower() for p in schematic] == [p.lower() for p in layout]
    return dict(schematic=schematic, layout=layout, same=bool(same))


def netgen(layout_spice, schematic_spice, top, kit, run_dir):
    """Netgen LVS; returns dict(match, property_errors, pins_ok, port_order, report).

    match: the top cell printed `Circuits match uniquely.` (netgen's exit code does not tell);
    property_errors: `Property errors were found.` (W/L/m off by more than the tolerance of the kit's
    setup file: netgen flags a value pair when 2|a - b| / (a + b) exceeds it, measured);
    pins_ok: the top cell's pins were matched by name (no pin mismatch, and the pin table reached) AND
    the `.subckt <top>` lines of the two netlists list them in the same order (netgen pairs pins by
    name only; a block is instantiated by position);
    port_order: port_order_check(schematic's ports, layout's ports), kept for diagnosis.
    The two netlists may both be schematics (tests compare xschem's netlist with the SPICE view so).

    On a kit whose setup needs it (kit['netgen'] keys `x_devices`, `strip_parasitic_c`: IHP SG13G2)
    the netlists are first rewritten into run_dir: device lines X-prefixed (M/C lines of the kit's
    models would not meet the setup's devices) and parasitic C lines dropped from the layout netlist
    (netgen counts them as devices: `Netlists do not match.`).
    """
    run_dir = Path(run_dir).resolve()       # netgen runs inside it: the rewritten netlists are named absolute
    run_dir.mkdir(parents=True, exist_ok=True)
    rep = run_dir / "lvs.out"
    rep.unlink(missing_ok=True)
    setup = kits.path(kit, kit["netgen"]["setup"])
    lay, sch = Path(layout_spice).resolve(), Path(schematic_spice).resolve()
    if kit["netgen"].get("strip_parasitic_c"):
        lay = run_dir / "netgen_layout.spice"
        lay.write_text(strip_parasitic_c(Path(layout_spice).read_text()))
    if kit["netgen"].get("x_devices"):
        sch = run_dir / "netgen_schematic.spice"
        sch.write_text(device_form(Path(schematic_spice).read_text(), kit, "X"))
    tool.run("netgen", ["-batch", "lvs", f"{lay} {top}", f"{sch} {top}", setup, rep.name], run_dir, "lvs.log")
    tool.need(rep, "netgen lvs", run_dir, "lvs.log")
    v = parse(rep.read_text(), top)
    order = port_order_check(subckt_ports(Path(schematic_spice).read_text(), top),
                             subckt_ports(Path(layout_spice).read_text(), top))
    return v | dict(pins_ok=v["pins_ok"] and order["same"], port_order=order, report=str(rep))


def parse(text, top):
    """Verdict of the top cell's section of a netgen report (subcells are compared first); property
    errors anywhere in the hierarchy count. pins_ok here is netgen's own (pins paired by name): netgen()
    adds the port order."""
    heads = [m.start() for m in re.finditer(r"^Subcircuit summary:", text, re.M)]
    sec = text[heads[-1]:] if heads else text
    final = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    match = "Circuits match uniquely." in sec and (not final or "Circuits match uniquely." in final[-1])
    # a subcell's property errors show only in its own section and in netgen's closing list ("The
    # following cells had property errors: ..."): the top's section may still read a clean match
    prop = "Property errors were found." in sec or "had property errors" in text
    # the top cell's pin table: every row must pair the same pin, no "**Mismatch**"
    pins = re.findall(r"^Subcircuit pins:\n(.*?)^-{20,}\s*$", sec, re.M | re.S)
    table = pins[-1] if pins else ""
    pins_ok = bool(table) and "Mismatch" not in table and "(no pin" not in table and \
        "failed pin matching" not in sec and "Cell pin lists are equivalent." in sec
    return dict(match=match, property_errors=prop, pins_ok=pins_ok)


# ---- SPICE device-line forms ------------------------------------------------------------------------

def _logical_lines(text):
    """SPICE lines with `+` continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _models(kit):
    """{model: letter} of the kit's devices: MOS models 'M', the MIM model 'C'."""
    m = {d["model"].lower(): "M" for d in kit["devices"].values()}
    if kit.get("cap"):
        m[kit["cap"]["model"].lower()] = "C"
    return m


def device_form(text, kit, form):
    """Rewrite the device lines of the kit's MOS and MIM models: form 'X' (subcircuit calls, as the
    kit's ngspice models and netgen want them) or 'MC' (MOS as M, MIM as C, as KLayout's run_lvs.py
    reads them; an X line of an undefined subckt is no device there). Names keep their rest:
    XMN1 <-> MMN1, XC1 <-> CC1. Parameters (w= l= ng= m=) are kept as written; other lines untouched.
    """
    models = _models(kit)
    out = []
    for line in _logical_lines(text):
        t = line.split()
        if not t or t[0][0] in "*.+" or len(t) < 3:
            out.append(line)
            continue
        model = next((w for w in reversed(t[1:]) if "=" not in w), "").lower()
        kind = models.get(model)
        if kind is None or t[0][0].upper() not in ("X", kind):
            out.append(line)
            continue
        lead = "X" if form == "X" else kind
        out.append(" ".join([lead + t[0][1:]] + t[1:]))
    return "\n".join(out) + "\n"


def purge_shorted(text, kit):
    """Drop the kit's devices whose terminals all sit on one net (tied-off matching dummies). The IHP
    deck purges them from the layout netlist (rule_decks/rfmos_model_mapping.lvs: purge_devices) and
    not from the schematic, so a schematic that keeps them never matches; netgen still checks them."""
    models = _models(kit)
    out = []
    for line in _logical_lines(text):
        t = line.split()
        nets = [w for w in t[1:] if "=" not in w]
        if len(nets) >= 3 and nets[-1].lower() in models and len(set(nets[:-1])) == 1:
            out.append(f"* purged (all terminals on {nets[0]}): {line}")
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def strip_parasitic_c(text):
    """Drop C elements with a plain value and no model (Magic's `C12 a b 0.3f`), keep MIM devices."""
    out = []
    for line in _logical_lines(text):
        t = line.split()
        if t and t[0][0] in "Cc" and len(t) == 4 and re.fullmatch(r"[-+.\deE]+[a-zA-Z]*", t[3]):
            continue
        out.append(line)
    return "\n".join(out) + "\n"


# ---- KLayout run_lvs.py (IHP SG13G2) ------------------------------------------------------------------

# run_lvs.py options beyond layout, netlist, top cell and run folder; its own default run mode is flat
RUN_LVS_OPTIONS = ("--run_mode=deep",)
MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


def klayout_lvs(gds, netlist, top, kit, run_dir):
    """The kit's KLayout LVS runner (IHP: libs.tech/klayout/tech/lvs/run_lvs.py) on `top` in gds against
    the SPICE subckt `netlist` (X-prefixed devices, as templates.cell_netlist writes it).

    The schematic is rewritten as run_lvs.py reads it (device_form 'MC': `MMN1 d g s b sg13_hv_nmos w=..u
    l=..u ng=1 m=..`, `CC1 p n cap_cmim w=..u l=..u m=..`) into a fresh folder DIR under run_dir; m= is
    honoured and parallel layout units merge; tied-off dummies are left out as the deck purges them
    from the layout (purge_shorted). Returns dict(match, property_errors,
    pins_ok, port_order, report=<lvsdb>, log, schematic, options, run_dir=DIR), the shape netgen() returns:
    match: the log printed `Congratulations! Netlists match.` (the exit code is 0 either way);
    property_errors: the deck found no match, but the netlists in its lvsdb match once device parameters
    are ignored, i.e. only W/L (or cap w/l, m) differ. The deck itself pairs nothing then. The deck sets
    no compare of its own for MOS: KLayout's default applies, W and L equal to a relative 1e-6 (measured);
    pins_ok: the top cell has the schematic's pins, paired by the deck's (or that parameter-blind) compare,
    AND the schematic's `.subckt <top>` line lists them in the layout's order: that of the `<gds>.ports`
    sidecar the placer writes (pex.port_order; the deck pairs pins by name only);
    port_order: port_order_check(schematic's ports, the sidecar's), kept for diagnosis.
    A GDS without its `.ports` sidecar raises VamatchError before the deck runs: no order, no verdict.
    """
    what = "run_lvs.py"
    # the layout's port order first: without it there is no verdict to give (raises)
    lay_ports = pex.port_order(gds)
    order = port_order_check(subckt_ports(Path(netlist).read_text(), top), lay_ports)
    py = kit_python(run_dir, what)
    deck = kit_runner(kit, "tech/lvs/run_lvs.py", what, run_dir)
    rd = fresh_dir(run_dir, "run_lvs_").resolve()
    gds = Path(gds).resolve()
    sch = rd / f"{top}.cdl"
    sch.write_text(purge_shorted(device_form(Path(netlist).read_text(), kit, "MC"), kit))
    opts = [f"--layout={gds}", f"--netlist={sch}", f"--topcell={top}", *RUN_LVS_OPTIONS, f"--run_dir={rd}"]
    tool.run(py, [deck, *opts], rd, "run_lvs.log", timeout=1800)
    base = gds.name.split(".")[0]          # run_lvs.py names its log and lvsdb so (up to the first dot)
    log, lvsdb = rd / f"{base}.log", rd / f"{base}.lvsdb"
    tool.need(log, what, rd, "run_lvs.log")
    text = log.read_text(errors="replace")
    if MATCH in text:
        match = True
    elif MISMATCH in text:
        match = False
    else:
        raise VamatchError(f"{what}: no verdict in {log.name} in {rd} (log run_lvs.log)")
    tool.need(lvsdb, what, rd, "run_lvs.log")
    prop, pins_ok = _lvsdb_verdict(lvsdb, top, match)
    return dict(match=match, property_errors=prop, pins_ok=pins_ok and order["same"], port_order=order,
                report=str(lvsdb), log=str(log), schematic=str(sch), options=opts, run_dir=str(rd))


def _lvsdb_verdict(lvsdb, top, match):
    """(property_errors, pins_ok) from the netlists and cross-reference the deck stored; pins_ok here
    pairs pins by name (klayout_lvs adds the order)."""
    import klayout.db as kdb

    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    lay, sch = lvs.netlist(), lvs.reference
    # the schematic reader upper-cases names; circuit_by_name misses after a case switch: look them up
    a, b = (next((c for c in nl.each_circuit() if c.name.lower() == top.lower()), None) for nl in (lay, sch))
    lay.case_sensitive = sch.case_sensitive = False
    if a is None or b is None:
        return False, False
    same_pins = sorted(p.name().lower() for p in a.each_pin()) == sorted(p.name().lower() for p in b.each_pin())
    if match:
        return False, same_pins
    xref = lvs.xref()
    cp = next((c for c in xref.each_circuit_pair() if c.first() and c.second()
               and c.first().name.lower() == top.lower()), None)
    paired = cp is not None and all(p.first() and p.second() and p.status() == kdb.NetlistCrossReference.Match
                                    for p in xref.each_pin_pair(cp))

    class Blind(kdb.GenericDeviceParameterCompare):
        def less(self, d1, d2):
            return False

    for nl in (lay, sch):
        for dc in nl.each_device_class():
            dc.equal_parameters = Blind()
    prop = kdb.NetlistComparer().compare(lay, sch)
    return prop, same_pins and (paired or prop)
