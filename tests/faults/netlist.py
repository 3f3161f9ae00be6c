"""DELIBERATE TEST BUG: damaged copies of SPICE netlists, for tests that must see a check fail.

scaled() puts one device's W (or L) off by a factor: laid out by the placer, that copy gives a layout
with a mis-sized device, which LVS against the intact schematic must report (property error) and the
extracted bench must show. without() leaves device lines out (the TDI stage's S2a dummies). units() gives a
device another count m (a MIM array with half its units: the integrated voltage doubles). All work
on text and return a new text; the file they came from is never written.
missized() runs the first of these through layout and sign-off; missized_caught() reads its verdict."""
import re

from vamatch import VamatchError


def _lines(text):
    return text.split("\n")


def _device(tok, device):
    """The first token names `device` (an X, M or C line: XMP3, MMP3)."""
    return tok[:1].upper() in "XMC" and tok[1:].upper() == device.upper()


def scaled(text, device, factor, key="w"):
    """`device`'s `key` (w or l, any case, with or without a unit suffix) times `factor`, on its one line."""
    out, hits = [], 0
    for line in _lines(text):
        t = line.split()
        if t and _device(t[0], device):
            line, n = re.subn(rf"(?i)(\b{key}=)([\d.]+(?:e-?\d+)?)([a-z]*)",
                              lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g}{m.group(3)}", line)
            hits += n
        out.append(line)
    if hits != 1:
        raise VamatchError(f"faults: {key} of {device} found {hits} times (want 1)")
    return "\n".join(out)


def units(text, device, m):
    """`device`'s multiplier m= (and mult=, where the line has one) set to `m`, on its one line."""
    out, hits = [], 0
    for line in _lines(text):
        t = line.split()
        if t and _device(t[0], device):
            line, n = re.subn(r"(?i)\bm=\d+\b", f"m={m}", line)
            line = re.sub(r"(?i)\bmult=\d+\b", f"mult={m}", line)
            hits += n
        out.append(line)
    if hits != 1:
        raise VamatchError(f"faults: m of {device} found {hits} times (want 1)")
    return "\n".join(out)


def without(text, devices):
    """The netlist with the lines of `devices` left out (each must be there once)."""
    out, seen = [], []
    for line in _lines(text):
        t = line.split()
        hit = next((d for d in devices if t and _device(t[0], d)), None)
        if hit:
            seen.append(hit)
            continue
        out.append(line)
    if sorted(seen) != sorted(devices):
        raise VamatchError(f"faults: lines of {sorted(set(devices) - set(seen))} not found")
    return "\n".join(out)


def missized(kit, block, params, device, run, factor=0.5):
    """The block laid out from a copy of its schematic with `device` at `factor` x its width, then signed
    off and benched at tt against the intact schematic (flow.check_layout). Returns its result."""
    from vamatch import flow
    from vamatch.layout import placer
    b = flow.blocks.get(block)
    run.mkdir(parents=True, exist_ok=True)
    sch = run / f"{b.TOP}.sp"
    sch.write_text(b.netlist(kit, params))
    bad = run / "damaged" / f"{b.TOP}.sp"
    bad.parent.mkdir(exist_ok=True)
    bad.write_text(scaled(sch.read_text(), device, factor))
    gds = placer.build(kit, bad, run / "layout")
    return flow.check_layout(kit, ["tt"], block, params, gds, sch, run, record_rows=False)


def missized_caught(kit, res, row, v):
    """A mis-sized layout's verdict: every LVS tool of the kit reports a property error (or a mismatch),
    the block's LVS row fails, AND `row` fails on v. Returns (caught, what the checks returned)."""
    from vamatch import flow, spec
    s = res["summary"]
    prop = {t: bool(r["match"] and r.get("property_errors")) or not r["match"] for t, r in s["lvs"].items()}
    b = flow.blocks.get(s["block"])
    caught = bool(prop and all(prop.values()) and res["verdict"][f"{b.PREFIX}_lvs"] is False
                  and spec.check(row, v, kit["name"]) is False)
    return caught, {"lvs": s["lvs"], row: v, "drc": {d: r["count"] for d, r in s["drc"].items()}}
