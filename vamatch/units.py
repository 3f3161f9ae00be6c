"""Engineering numbers as the field writes them: 1.2n, 10u, 460f, 3.3, with an optional unit after the scale
(460fF, 1.2nA, 10us) where the reader names the unit. Any other letter is refused: SPICE drops letters it does
not know, so 460q would read as 460 and size a 460-farad capacitor."""
import re

from vamatch import VamatchError

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}
NUM = re.compile(r"^([+-]?\d+(?:\.\d*)?(?:[eE][+-]?\d+)?|[+-]?\.\d+(?:[eE][+-]?\d+)?)(meg|[fpnumkg]?)([a-z]*)$")


def value(text, unit=None):
    """The number `text` means; `unit` (e.g. "F", "A", "s", "V") the one unit word it may end in. A letter
    that is neither a scale (f p n u m k meg g) nor that unit raises VamatchError naming the text."""
    t = str(text).strip()
    m = NUM.match(t.lower())
    if not m or (m.group(3) and m.group(3) != (unit or "").lower()):
        raise VamatchError(f"not a number: '{text}' (a number with an optional scale f p n u m k meg g"
                           + (f" and the unit {unit}" if unit else "") + ")")
    # 12 significant digits: 10u is 1e-05, not 9.999999999999999e-06
    return float(f"{float(m.group(1)) * SI[m.group(2)]:.12g}")


def values(text, unit=None):
    return [value(t, unit) for t in str(text).split(",") if t.strip()]


def within(text, what, unit, lo, hi, many=False):
    """The value(s) of an option's `text` (unit `unit`), each in [lo, hi] (what the option can mean for this
    channel), or one line naming the text and what was expected."""
    vs = values(text, unit) if many else [value(text, unit)]
    if not vs:
        raise VamatchError(f"{what}: no value in '{text}'")
    for t, v in zip([x for x in str(text).split(",") if x.strip()] if many else [text], vs):
        if v <= 0 < lo:
            raise VamatchError(f"{what} must be positive: '{t.strip()}'")
        if not lo <= v <= hi:
            raise VamatchError(f"{what}: '{t.strip()}' reads {v:g} {unit}, outside {lo:g} .. {hi:g} {unit}")
    return vs if many else vs[0]


def um(text):
    """A length as a kit's netlist writes it, in um: SKY130 writes bare um (SCALE=1e-6), IHP writes
    metres with an SI suffix (3.8u), Magic's IHP extraction may write plain metres (3.8e-06)."""
    t = str(text).strip()
    v = value(t)
    return float(f"{v * 1e6:.9g}") if t[-1:].isalpha() or abs(v) < 1e-3 else v
