"""Magic extraction helpers (vamatch/signoff/pex.py). The extractions of the cell on each kit, and
the R+C netlist's per-net totals against the C-only one, are tested on the cell's own sign-off run
(tests/test_cell_signoff.py)."""
import pytest

from vamatch import VamatchError
from vamatch.signoff import pex


# ---------------------------------------------------------------- per-net totals, no kit needed

def test_node_caps_folds_subnodes_and_counts_both_ends(tmp_path):
    sp = tmp_path / "n.spice"
    sp.write_text(".subckt t a b vss\nX0 a b vss vss nfet w=1 l=1\nR0 a a.t0 10\n"
                  "C0 a b 1f\nC1 a.t0 vss 2f\nC2 a.n3 vss 0.5f\nC3 b.t1 b 9f\n.ends\n")
    tot = pex.node_caps(sp)
    assert tot == pytest.approx({"a": 3.5e-15, "b": 1e-15, "vss": 2.5e-15})
    split = pex.node_caps(sp, ground="vss")
    assert split["a"] == pytest.approx({"ground": 2.5e-15, "coupling": 1e-15, "total": 3.5e-15})


def test_rc_refused_where_the_kit_has_none(kit, tmp_path):
    """A kit whose sign-off has no R+C extraction refuses it in one line, before any tool runs."""
    if kit["signoff"].get("rc"):
        kit = dict(kit, signoff=dict(kit["signoff"], rc=False))
    with pytest.raises(VamatchError) as e:
        pex.extract(tmp_path / "x.gds", "x", kit, tmp_path, "rc", ports=["a"])
    assert "\n" not in str(e.value) and "signoff.rc" in str(e.value)


def test_parasitics_in_one_order(tmp_path):
    """Magic writes one layout's parasitic C/R lines shuffled and renumbered from run to run; pex.canonical
    sorts and renumbers them, so two shuffles give one netlist (and ngspice one set of figures), while a
    changed value or node still differs. Device lines (more than four fields) and the rest stay in place."""
    import random
    from vamatch.signoff import pex
    head = [".subckt cmi_cell out vdd vss", "X0 out g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1"]
    par = ["C a g 1.62455f", "C vbp g 0.06761f", "C vdd out 19.1392f", "R g g.n1 12.5", "C out z 0"]
    tail = ["C9 out cb cap_cmim w=7 l=7", ".ends"]
    texts = []
    for seed in (1, 2):
        p = list(par)
        random.Random(seed).shuffle(p)
        # each element renumbered, every other one with its two nodes the other way round
        lines = head + [f"{k}{n} {a if n % 2 else b} {b if n % 2 else a} {v}"
                        for n, (k, a, b, v) in enumerate(x.split() for x in p)] + tail
        f = tmp_path / f"s{seed}.spice"
        f.write_text("\n".join(lines) + "\n")
        texts.append(pex.canonical(f).read_text())
    assert texts[0] == texts[1]
    assert texts[0].splitlines()[:2] == head and texts[0].splitlines()[-2:] == tail
    assert sum(1 for x in texts[0].splitlines() if x.startswith("C")) == 5
    bad = tmp_path / "bad.spice"
    bad.write_text(texts[0].replace("19.1392f", "19.1393f"))
    assert pex.canonical(bad).read_text() != texts[0]
