"""DELIBERATE TEST BUG: a copy of a bench deck that loads another corner's models than the corner its bench
claims (the one-word fault `ngspice.models(kit, corner)` -> `ngspice.models(kit, "tt")` in a bench's deck).

other_corner() takes a deck's text as a bench rendered it at `claimed` and returns a copy whose models lines
(the kit's models line at that corner, and its mismatch twin's) are the ones of `loaded`; ngspice.run must
refuse the copy when it is run claiming `claimed`."""
import re

from vamatch import VamatchError
from vamatch.benches import ngspice

LIB = re.compile(r"^(\s*\.lib\s+)(\S+)(\s+)(\S+)(\s*)$", re.M | re.I)


def other_corner(kit, deck, claimed, loaded):
    """Each `.lib <file> <section>` line of the deck that is the claimed corner's models line (or its mismatch
    twin's) is the `loaded` corner's line instead: its section, and its file where the kit's line names one a
    corner (SKY130's lean copies, benches/ngspice.py lean)."""
    swap = {}
    for a, b in ((claimed, loaded), *[(kit["mismatch_corner"].format(corner=x), kit["mismatch_corner"].format(corner=y))
                                      for x, y in [(claimed, loaded)]]):
        for (f, s), (f2, t) in zip(ngspice.LIB.findall(ngspice.models(kit, a)), ngspice.LIB.findall(ngspice.models(kit, b))):
            if s != t:
                swap[(f, s)] = (f2, t)
    n = 0

    def one(m):
        nonlocal n
        got = swap.get((m[2], m[4]))
        if got is None:
            return m[0]
        n += 1
        return f"{m[1]}{got[0]}{m[3]}{got[1]}{m[5]}"
    out = LIB.sub(one, deck)
    if not n:
        raise VamatchError(f"faults: the deck holds no models line of corner {claimed}")
    return f"* DELIBERATE TEST BUG: this copy loads the {loaded} models while its bench claims {claimed}\n" + out
