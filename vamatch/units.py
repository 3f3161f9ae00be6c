"""Engineering numbers as the field writes them: 1.2n, 10u, 460f, 3.3."""
import re

from vamatch import VamatchError

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}
NUM = re.compile(r"^([+-]?\d+(?:\.\d*)?(?:[eE][+-]?\d+)?|[+-]?\.\d+(?:[eE][+-]?\d+)?)(meg|[fpnumkg]?)[a-zA-Z]*$")


def value(text):
    m = NUM.match(str(text).strip().lower())
    if not m:
        raise VamatchError(f"not a number: '{text}'")
    # 12 significant digits: 10u is 1e-05, not 9.999999999999999e-06
    return float(f"{float(m.group(1)) * SI[m.group(2)]:.12g}")


def values(text):
    return [value(t) for t in str(text).split(",") if t.strip()]


def um(text):
    """A length as a kit's netlist writes it, in um: SKY130 writes bare um (SCALE=1e-6), IHP writes
    metres with an SI suffix (3.8u), Magic's IHP extraction may write plain metres (3.8e-06)."""
    t = str(text).strip()
    v = value(t)
    return float(f"{v * 1e6:.9g}") if t[-1:].isalpha() or abs(v) < 1e-3 else v
