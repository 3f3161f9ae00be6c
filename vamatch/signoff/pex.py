"""Extraction with Magic: an LVS netlist, or a netlist with parasitic C (or R and C) for simulation.

The subckt written keeps the schematic's port order, so a bench can `.include` it in place of the
schematic netlist.

Kit data chooses the recipe, not the kit's name: `kit["magic"]["flatten"]` (IHP SG13G2, whose
PCells come in as subcells) flattens the top cell into `<top>_flat` first, makes ports of its
labels and extracts that; the netlist is renamed back to `<top>`.
"""
import re
from collections import defaultdict
from pathlib import Path

from vamatch import VamatchError
from vamatch.units import um, value
from vamatch.layout import tool

# extresist reads the coupling caps of the .ext and puts each one on BOTH of its nets as capacitance
# to the substrate, spread over the resistor nodes (resis/ResReadExt.c: "Coupling capacitors are
# added twice, moving the capacitance to the substrate"), while `ext2spice extresist on` also keeps
# the coupling caps: every net's coupling capacitance came out a second time, to ground. Measured on
# the SKY130 cell in an earlier extraction (not re-measured): each net's rnode caps sum to its coupling
# total; caps to vss 264 fF vs 131 fF.
# So extresist is shown the .ext without its `cap` lines and ext2spice reads the full one: every net
# keeps its ground and coupling caps once (on the net's main node); the R network and devices are
# those extresist writes from the full .ext. A .res.ext is extresist's output (a first pass over the
# port nets runs before `extresist all`, see the log) and is left alone.
HIDE_COUPLING = (r"foreach f [glob -nocomplain *.ext] {if {[string match *.res.ext $f]} continue; "
                 r"file copy -force $f $f.full; "
                 r"set h [open $f]; set t [read $h]; close $h; regsub -all -line {^cap .*\n} $t {} t; "
                 r"set h [open $f w]; puts -nonewline $h $t; close $h}")
RESTORE_COUPLING = "foreach f [glob -nocomplain *.ext.full] {file rename -force $f [file rootname $f]}"

MODES = {
    "lvs": ["extract all", "ext2spice lvs"],
    # coupling and ground caps down to 0 fF
    "c": ["extract all", "ext2spice lvs", "ext2spice cthresh 0"],
    # extresist adds the R network on top of the C extraction (coupling caps hidden from it, above)
    "rc": ["extract do resistance", "extract all", "ext2sim labels on", "ext2sim", HIDE_COUPLING,
           "extresist tolerance 10", "extresist all", RESTORE_COUPLING,
           "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist on"],
}

# extresist's node names: net.t<N> at a device terminal, net.n<N> inside the R network
SUBNODE = re.compile(r"^(.+)\.[tn]\d+$")


def port_order(gds, ports=None):
    """Schematic port order: given, or from the `<gds>.ports` file the layout builder writes."""
    if ports:
        return list(ports)
    side = Path(gds).with_suffix(".ports")
    if not side.is_file():
        raise VamatchError(f"pex: no port order for {gds} (pass ports= or keep {side.name} beside it)")
    return side.read_text().split()


def extract(gds, top, kit, run_dir, mode, ports=None):
    """Magic extraction of `top` in gds; mode 'lvs' | 'c' | 'rc'. Returns the SPICE file path."""
    order = port_order(gds, ports)
    out = magic_extract(gds, top, kit, run_dir, mode)
    # a shorted layout loses a port name: LVS must still run (and fail), a bench can not use it
    fix_ports(out, top, order, strict=(mode != "lvs"))
    if mode != "lvs":
        canonical(out)
    return out


PARASITIC = re.compile(r"^([CR])\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def canonical(path):
    """Magic writes the parasitic C (and R) elements of one layout in an order, and under numbers, that change
    from run to run (measured: the same caps, shuffled); ngspice's results then move in their last digits (an
    extracted settling time of 165.15 ns read 165.1 or 165.2). Each run of such lines is sorted by its nodes
    and value and renumbered, so one layout always gives one netlist and one set of figures."""
    p = Path(path)
    out, run = [], []

    def flush():
        n = {"C": 0, "R": 0}
        for k, a, b, v in sorted((k, *sorted((a, b)), v) for k, a, b, v in run):
            out.append(f"{k}{n[k]} {a} {b} {v}")
            n[k] += 1
        run.clear()
    for line in p.read_text().splitlines():
        m = PARASITIC.match(line)
        if m:
            run.append(m.groups())
            continue
        flush()
        out.append(line)
    flush()
    p.write_text("\n".join(out) + "\n")
    return p


def script(gds, top, kit, mode, out_name):
    """The Magic Tcl lines of one extraction (the kit's recipe for `mode`)."""
    steps = list(MODES[mode])
    head = [f"gds read {Path(gds).resolve()}", f"load {top}"]
    if kit.get("magic", {}).get("flatten"):
        # KITNOTES (IHP): flatten, label ports, .ext files in the run folder, subckt with ports
        head += [f"flatten {top}_flat", f"load {top}_flat", "select top cell", "port makeall", "extract do local"]
        i = steps.index("ext2spice lvs") + 1      # `ext2spice lvs` resets the options it is followed by
        steps[i:i] = ["ext2spice subcircuit top on"]
    else:
        head += ["select top cell"]
    return [*head, *steps, f"ext2spice -o {out_name}"]


def magic_extract(gds, top, kit, run_dir, mode="lvs"):
    """Magic extraction as written by ext2spice (ports in Magic's order). Returns the SPICE path."""
    if mode not in MODES:
        raise VamatchError(f"pex: unknown mode '{mode}' (known: {', '.join(MODES)})")
    if mode == "rc" and not kit.get("signoff", {}).get("rc"):
        raise VamatchError(f"pex: no R+C extraction on kit {kit['name']}: its signoff.rc is false "
                           "(see README: Magic's extresist there); use mode 'c'")
    # .ext/.sim files land in the current folder: one subfolder a mode keeps runs apart
    rd = Path(run_dir) / f"pex_{mode}"
    rd.mkdir(parents=True, exist_ok=True)
    # stale .ext/.sim/.res files of an earlier run would be picked up again
    for f in sorted({*rd.glob("*.ext"), *rd.glob("*.ext.full"), *rd.glob("*.sim"), *rd.glob("*.res*"),
                     *rd.glob("*.spice"), *rd.glob("*.nodes")}):
        f.unlink(missing_ok=True)
    out = rd / f"{top}.{mode}.spice"
    try:
        tool.magic(kit, "\n".join(script(gds, top, kit, mode, out.name)), rd, f"pex_{mode}")
    except VamatchError as e:
        if mode == "rc" and "(rc=-" in str(e):     # killed by a signal
            # measured on IHP SG13G2: extresist dies on a dantenna (SIGSEGV) where mode c runs
            raise VamatchError(f"pex rc: Magic's extresist crashed on {top} (kit {kit['name']}; it does so on "
                               f"antenna diodes): use mode 'c' ({e})") from None
        raise
    tool.need(out, f"pex {mode}", rd, f"pex_{mode}.log")
    if kit.get("magic", {}).get("flatten"):
        unflatten(out, top)
    return out


def unflatten(path, top):
    """Name the extracted `<top>_flat` subckt `<top>` again (its .subckt/.ends lines and header)."""
    flat = f"{top}_flat"
    lines = Path(path).read_text().splitlines()
    for i, s in enumerate(lines):
        t = s.split()
        if len(t) >= 2 and t[0].lower() in (".subckt", ".ends") and t[1] == flat:
            lines[i] = " ".join([t[0], top, *t[2:]])
        elif s.startswith("*") and f"{flat}.ext" in s:
            lines[i] = s.replace(f"{flat}.ext", f"{top}.ext (flattened)")
    Path(path).write_text("\n".join(lines) + "\n")


def fix_ports(path, top, order, strict=True):
    """Rewrite the `.subckt top ...` line in the schematic order.

    strict: every schematic port must exist (a simulation netlist). Otherwise missing ports are
    left out and noted, extra ones kept after the ordered ones (LVS then reports the pin mismatch).
    """
    text = Path(path).read_text()
    lines = text.splitlines()
    i0 = next((i for i, s in enumerate(lines) if s.lower().startswith(f".subckt {top.lower()} ")
               or s.lower() == f".subckt {top.lower()}"), None)
    if i0 is None:
        raise VamatchError(f"pex: no subckt {top} in {path}")
    i1 = i0 + 1
    while i1 < len(lines) and lines[i1].startswith("+"):
        i1 += 1
    have = " ".join([lines[i0]] + [s[1:] for s in lines[i0 + 1:i1]]).split()[2:]
    missing = [p for p in order if p not in have]
    if missing and strict:
        raise VamatchError(f"pex: port(s) {', '.join(missing)} not extracted in {path}")
    extra = [p for p in have if p not in order]
    if strict:
        # extra ports (e.g. a floating well) stay internal nodes; say so in the file
        lines[i0:i1] = [f".subckt {top} " + " ".join(order)]
        if extra:
            lines.insert(i0, "* pex: internal, was a port: " + " ".join(extra))
    else:
        lines[i0:i1] = [f".subckt {top} " + " ".join([p for p in order if p in have] + extra)]
        if missing:
            lines.insert(i0, "* pex: port(s) not found in the layout: " + " ".join(missing))
    Path(path).write_text("\n".join(lines) + "\n")
    return extra


def net_of(node):
    """The net of an extracted node: `out.t3`, `out.n12` -> `out`."""
    m = SUBNODE.match(node)
    return m.group(1) if m else node


def caps(path):
    """The parasitic C elements of a netlist as (net_a, net_b, farads); device (X) lines are not C."""
    out = []
    for line in Path(path).read_text().splitlines():
        t = line.split()
        if len(t) >= 4 and t[0][:1] in "Cc":
            try:
                out.append((net_of(t[1]), net_of(t[2]), value(t[3])))
            except VamatchError:           # not a value: not a plain parasitic C
                continue
    return out


def node_caps(path, ground=None):
    """Per-net parasitic capacitance of a netlist, in F: every C counted at both of its ends, the
    nodes of a net's R network (net.t0, net.n1 ...) folded into the net, a C inside one net left out.

    Without `ground`: {net: total}. With `ground` (a net name, or names): {net: {"ground": F to
    those nets, "coupling": F to every other net, "total": sum}}."""
    gnd = {ground} if isinstance(ground, str) else set(ground or ())
    split = defaultdict(lambda: {"ground": 0.0, "coupling": 0.0})
    for a, b, c in caps(path):
        if a == b:
            continue
        for x, y in ((a, b), (b, a)):
            split[x]["ground" if y in gnd else "coupling"] += c
    if ground is None:
        return {n: v["ground"] + v["coupling"] for n, v in split.items()}
    return {n: {**v, "total": v["ground"] + v["coupling"]} for n, v in split.items()}


def net_cap(path, net, kit, cap_value):
    """Capacitance on `net` as extracted, in F: the kit's MIM devices with a plate on it, valued by
    the kit's model (cap_value(kit['cap'], w_um, l_um)), plus the net's parasitic C (node_caps).
    Returns dict(mim_f, mim_devices, parasitic_f, total_f)."""
    model = kit["cap"]["model"]
    mim, n = 0.0, 0
    for line in Path(path).read_text().splitlines():
        t = line.split()
        if len(t) >= 4 and t[0][:1] in "Xx" and model in t:
            i = t.index(model)
            if net in (net_of(x) for x in t[1:i]):
                par = {k.lower(): v for k, v in (x.split("=", 1) for x in t[i + 1:] if "=" in x)}
                mult = int(float(par.get("m", 1)))
                mim += mult * cap_value(kit["cap"], um(par["w"]), um(par["l"]))
                n += mult
    par = node_caps(path).get(net, 0.0)
    return dict(mim_f=mim, mim_devices=n, parasitic_f=par, total_f=mim + par)
