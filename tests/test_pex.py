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
