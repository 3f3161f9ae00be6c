"""DELIBERATE TEST BUG: damaged copies of a block's schematic netlist, for tests that must see LVS fail.

resized() gives ONE MOS device of the top subckt another W or L (a size the layout does not have: past
the LVS tool's tolerance that must be a property error, inside it a clean match); ports_swapped() swaps
two ports in the `.subckt <top>` line and leaves every device line as it is (a tool that pairs pins by
name sees the same circuit; a netlist that instantiates the block by position would wire the two nets
crosswise). Both read the source netlist and write a NEW file: the source is never written (a
destination that is the source is refused). pick() names the device a test damages, by a rule.
"""
import re
from pathlib import Path

from vamatch import VamatchError
from vamatch.signoff import lvs

# a size word of a device line: key, number, unit suffix (w=4.65u, W=2.83, l=20.0)
SIZE = r"(?i)^({key})=([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)$"


def _top_lines(lines, top):
    """(first, last) index of the `.subckt top` ... `.ends` lines in logical lines; raises if absent."""
    i0 = next((i for i, s in enumerate(lines) if s.split()[:1] and s.split()[0].lower() == ".subckt"
               and len(s.split()) > 1 and s.split()[1].lower() == top.lower()), None)
    if i0 is None:
        raise VamatchError(f"lvs_damage: no .subckt {top}")
    i1 = next((i for i in range(i0 + 1, len(lines)) if lines[i].split()[:1]
               and lines[i].split()[0].lower() == ".ends"), None)
    if i1 is None:
        raise VamatchError(f"lvs_damage: .subckt {top} has no .ends")
    return i0, i1


def mos_devices(text, top, kit):
    """The MOS devices of the kit (its `devices` models) in `.subckt top`, in file order: dicts of
    name, model, nets (d g s b), w, l (numbers as written, the unit suffix apart), m."""
    models = {d["model"].lower() for d in kit["devices"].values()}
    lines = lvs._logical_lines(text)
    i0, i1 = _top_lines(lines, top)
    out = []
    for s in lines[i0 + 1:i1]:
        t = s.split()
        if not t or t[0][0] in "*.+":
            continue
        words = [w for w in t[1:] if "=" not in w]
        if not words or words[-1].lower() not in models:
            continue
        size = {}
        for w in t[1:]:
            m = re.match(SIZE.format(key="w|l|m"), w)
            if m:
                size[m.group(1).lower()] = float(m.group(2))
        if "w" not in size or "l" not in size:
            raise VamatchError(f"lvs_damage: no w= or l= on {t[0]}")
        out.append(dict(name=t[0], model=words[-1], nets=words[:-1], w=size["w"], l=size["l"],
                        m=size.get("m", 1.0)))
    return out


def pick(devices, key):
    """The device whose `key` (w or l) is damaged: of the MOS devices that are not tied off (terminals
    not all on one net) and have no parallel twin (no other device of the same model on the same gate
    and bulk and the same source/drain pair, which the tools would merge with it and so dilute the
    change), the one with the largest `key` (the grid resolves the tolerance best there); the first in
    file order among equals. Raises when none is left."""
    def nets(d):
        dd, g, s, b = d["nets"][:4]
        return d["model"].lower(), g, b, frozenset((dd, s))

    live = [d for d in devices if len(set(d["nets"])) > 1]
    alone = [d for d in live if sum(nets(e) == nets(d) for e in live) == 1]
    if not alone:
        raise VamatchError("lvs_damage: no MOS device to damage (all tied off or paired)")
    return max(alone, key=lambda d: (d[key], -alone.index(d)))


def _write(src, dst, text):
    src, dst = Path(src).resolve(), Path(dst).resolve()
    if dst == src:
        raise VamatchError(f"lvs_damage: refusing to write the damaged copy onto its source {src}")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text)
    return dst


def resized(src, dst, top, device, key, value):
    """Write dst: src with `device`'s `key` (w or l) set to `value` (in the line's own unit: its suffix
    is kept), on its one line in `.subckt top`. Raises unless exactly one word changes."""
    text = Path(src).read_text()
    lines = lvs._logical_lines(text)
    i0, i1 = _top_lines(lines, top)
    hits = 0
    for i in range(i0 + 1, i1):
        t = lines[i].split()
        if not t or t[0].upper() != device.upper():
            continue
        for j, w in enumerate(t):
            m = re.match(SIZE.format(key=key), w)
            if m and j > 0:
                t[j] = f"{m.group(1)}={value:.12g}{m.group(3)}"
                hits += 1
        lines[i] = " ".join(t)
    if hits != 1:
        raise VamatchError(f"lvs_damage: {hits} '{key}=' words of {device} in .subckt {top} of {src} (want 1)")
    return _write(src, dst, "\n".join(lines) + "\n")


def ports_swapped(src, dst, top, a, b):
    """Write dst: src with ports `a` and `b` exchanged in its `.subckt top` line (names as written
    there); device lines untouched. Raises when either is not a port."""
    text = Path(src).read_text()
    lines = lvs._logical_lines(text)
    i0, _ = _top_lines(lines, top)
    t = lines[i0].split()
    ports = lvs.subckt_ports(lines[i0], top)
    if a not in ports or b not in ports or a == b:
        raise VamatchError(f"lvs_damage: ports {a}, {b} not two ports of .subckt {top} ({' '.join(ports)})")
    ia, ib = 2 + ports.index(a), 2 + ports.index(b)
    t[ia], t[ib] = t[ib], t[ia]
    lines[i0] = " ".join(t)
    return _write(src, dst, "\n".join(lines) + "\n")
