"""Extraction with Magic: an LVS netlist, or a netlist with parasitic C (or R and C) for simulation.

The subckt written keeps the schematic's port order, so a bench can `.include` it in place of the
schematic netlist.
"""
from pathlib import Path

from vamatch import VamatchError
from vamatch.units import value
from vamatch.layout import tool

MODES = {
    "lvs": ["extract all", "ext2spice lvs"],
    # coupling and ground caps down to 0 fF
    "c": ["extract all", "ext2spice lvs", "ext2spice cthresh 0"],
    # extresist adds the R network on top of the C extraction
    "rc": ["extract do resistance", "extract all", "ext2sim labels on", "ext2sim", "extresist tolerance 10",
           "extresist all", "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist on"],
}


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
    return out


def magic_extract(gds, top, kit, run_dir, mode="lvs"):
    """Magic extraction as written by ext2spice (ports in Magic's order). Returns the SPICE path."""
    if mode not in MODES:
        raise VamatchError(f"pex: unknown mode '{mode}' (known: {', '.join(MODES)})")
    # .ext/.sim files land in the current folder: one subfolder a mode keeps runs apart
    rd = Path(run_dir) / f"pex_{mode}"
    rd.mkdir(parents=True, exist_ok=True)
    # stale .ext/.sim/.res files of an earlier run would be picked up again
    for f in sorted({*rd.glob("*.ext"), *rd.glob("*.sim"), *rd.glob("*.res*"), *rd.glob("*.spice"), *rd.glob("*.nodes")}):
        f.unlink(missing_ok=True)
    out = rd / f"{top}.{mode}.spice"
    tcl = [f"gds read {Path(gds).resolve()}", f"load {top}", "select top cell", *MODES[mode],
           f"ext2spice -o {out.name}"]
    tool.magic(kit, "\n".join(tcl), rd, f"pex_{mode}")
    tool.need(out, f"pex {mode}", rd, f"pex_{mode}.log")
    return out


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


def cap_sum(path, net):
    """Total of the C elements from any node of `net` (net, net.t0, net.n1 ...) to other nets, in F."""
    tot = 0.0
    for line in Path(path).read_text().splitlines():
        t = line.split()
        if len(t) >= 4 and t[0][:1] in "Cc" and not t[0].lower().startswith("cx"):
            ends = [n.split(".")[0] for n in t[1:3]]
            if ends.count(net) == 1:
                try:
                    tot += value(t[3])
                except Exception:  # noqa: BLE001 - a device line, not a parasitic C
                    continue
    return tot
