"""What the tests hold of a block's corner benches (benches/ngspice.py: the corner probe).

recorded(): the readings each bench recorded per corner (figures' `corner_probe`) must move as the kit file
says: ff above tt above ss for every device, the other corners each its way. decks(): every deck a bench ran
under a run folder (ngspice.run writes it there) must read as one of the corners the bench claims, every
claimed corner must be read by some deck, and a copy of each deck that loads another corner's models
(tests/faults/corner.py) must be refused while the deck itself is proven."""
from pathlib import Path

from faults.corner import other_corner

from vamatch import VamatchError
from vamatch.benches import ngspice


def recorded(kit, figs, corners, what):
    """{corner: readings} of `figs` held against the kit's corner moves; the readings returned."""
    got = {c: (figs[c] or {}).get("corner_probe") or {} for c in corners}
    bad = ngspice.moves(kit, got)
    assert not bad, f"{what}: {bad}"
    for d in kit["devices"]:
        vals = [got[c][d] for c in ("ff", "tt", "ss") if c in got]
        assert vals == sorted(vals, reverse=True) and len(set(vals)) == len(vals), (what, d, vals)
    return got


def nearest_corner(kit, readings, run_dir):
    """The corner of the kit's reference nearest recorded `readings` (None when undecided)."""
    return ngspice.nearest(readings, ngspice.reference(kit, run_dir))[0]


def decks(kit, root, corners, run_dir, want=None):
    """Every deck under `root` that loads models: {path: the corner its models read as}. Each reads as one of
    `corners`, each of `want` (default `corners`) is read by some deck; each deck is proven at its corner and
    its wrong-corner copy is refused."""
    found = {}
    for p in sorted(Path(root).rglob("*.sp")):
        if p.name.endswith(".corner.sp"):
            continue
        text = p.read_text()
        if not ngspice.model_lines(text, p.parent):
            continue
        got = ngspice.probe(kit, ngspice.model_lines(text, p.parent), run_dir, "deck")
        best, dist = ngspice.nearest(got, ngspice.reference(kit, run_dir))
        assert best in corners, f"{p} reads as {best} ({dist}), not one of {corners}"
        ngspice.prove(kit, text, best, run_dir, "deck")
        wrong = other_corner(kit, text, best, "ff" if best == "tt" else "tt")
        try:
            ngspice.prove(kit, wrong, best, run_dir, "wrong")
        except VamatchError as e:
            assert f"claims corner {best}" in str(e), str(e)
        else:
            raise AssertionError(f"{p}: a copy loading another corner's models was proven {best}")
        found[p] = best
    assert found, f"no deck that loads models under {root}"
    missing = set(want or corners) - set(found.values())
    assert not missing, f"no deck under {root} reads as {sorted(missing)}: {sorted(set(found.values()))}"
    return found
