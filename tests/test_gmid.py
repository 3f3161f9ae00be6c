"""gm/ID tables at every corner of both kits: physical, ordered as the kits label them, swept once
and cached under the content of the model files that ngspice loads."""
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from vamatch import kits
from vamatch.benches import ngspice
from vamatch.models import gmid

VGS = 1.5          # |VGS| of the corner checks: strong inversion on all four HV devices (|VDS| = 1.65 V)

# What the skewed corners measure (the cached gm/ID tables, gmid.tables; ID/W at |VGS| = 1.5 V, L = 1 um,
# uA/um; tt, ff, ss, sf, fs):
#   sky130 nfet 25.9 28.6 23.3 31.0 21.1, pfet 5.57 6.66 4.59 3.87 7.56: `sf` is fast-N / slow-P and
#     `fs` slow-N / fast-P, both BEYOND ff and ss (the extreme nfet or pfet current is a skewed corner);
#   IHP nmos 43.0 50.9 36.4 39.6 46.8, pmos 10.8 12.7 9.08 11.7 9.90: the letters run the other way,
#     `sf` is slow-N / fast-P (the kit's cornerMOShv.lib says "Slow n, Fast p"), `fs` fast-N / slow-P,
#     both INSIDE ff..ss.
# (n, p) of each skewed corner; `out` when it lies beyond ff/ss, `in` when inside.
SKEW = {"sky130": {"sf": ("fast", "slow", "out"), "fs": ("slow", "fast", "out")},
        "ihp-sg13g2": {"sf": ("slow", "fast", "in"), "fs": ("fast", "slow", "in")}}


@pytest.fixture(scope="module")
def tabs(kit):
    """All devices at all corners, swept once (one ngspice process a corner); the runs it took."""
    with ngspice.counting() as runs:
        return gmid.tables(kit), runs


def current(tab, l, vgs=VGS):
    g = tab[tab.l == l].sort_values("vgs")
    return float(np.interp(vgs, g.vgs, g.id))


def test_tables_physical(kit, tabs):
    t, runs = tabs
    assert set(t) == {(d, c) for d in kit["devices"] for c in kit["corners"]}
    assert len(runs) <= len(kit["corners"])       # every device of a corner from one process
    for (dev, c), tab in t.items():
        # weak inversion bounds gm/ID by 1/(n kT/q) with n >= 1: below 38.7 /V at 300 K
        # where the channel carries the drain current: near VGS = 0 a long device's drain current is at
        # its junction-leakage floor (IHP HV PMOS, ff, L = 20 um: 0.9 fA/um at VGS = 0, gm/ID reading
        # 51 then 1 /V over 40 mV), so the bound holds from ten times that floor, 10 fA/um
        live = tab[tab.jd >= 1e-14]
        assert 15 < live.gmid.max() < 38.7, (dev, c)
        for l, g in tab.groupby("l"):
            assert (g.sort_values("vgs").id.diff().dropna() >= -1e-15).all(), f"{dev} {c} L={l}: ID not monotonic"
            assert len(g) == round(kit["vdd"] / gmid.STEP) + 1


def test_corners_ordered(kit, tabs):
    t = tabs[0]
    for dev in kit["devices"]:
        for l in gmid.lengths(kit, dev, long=True):
            i = {c: current(t[(dev, c)], l) for c in kit["corners"]}
            assert i["ff"] > i["tt"] > i["ss"], (dev, l, i)


def test_skewed_corners(kit, tabs):
    t = tabs[0]
    typ = {kit["devices"][d]["type"]: d for d in kit["devices"]}
    for c, (n, p, where) in SKEW[kit["name"]].items():
        for pol, speed in (("n", n), ("p", p)):
            dev = typ[pol]
            for l in gmid.lengths(kit, dev, long=True):
                i = {k: current(t[(dev, k)], l) for k in ("tt", "ff", "ss", c)}
                edge = i["ff"] if speed == "fast" else i["ss"]
                assert (i[c] > i["tt"]) == (speed == "fast"), (c, dev, l, i)
                assert (abs(i[c] - i["tt"]) > abs(edge - i["tt"])) == (where == "out"), (c, dev, l, i)


def test_cached_read_runs_no_ngspice(kit, tabs, monkeypatch):
    def refuse(*a, **kw):
        raise AssertionError("a cached table started ngspice")

    monkeypatch.setattr(ngspice, "run", refuse)
    for (dev, c), tab in tabs[0].items():
        assert gmid.table(kit, dev, c).equals(tab)


def flip(path, after=rb""):
    """Change one byte (the case of a letter in a comment line, the first after `after`): the file still parses
    the same."""
    data = bytearray(path.read_bytes())
    start = re.search(after, data).end()
    i = re.compile(rb"(?m)^\*[^\n]*?[A-Za-z]").search(data, start).end() - 1
    data[i] ^= 0x20
    path.write_bytes(bytes(data))


def mirror(src, dst, real=()):
    """dst mirrors folder src by symlinks, except the files in `real` (paths relative to src):
    those are copies, under real folders."""
    dst.mkdir(parents=True)
    tops = {r.split("/")[0]: r for r in real}
    for e in os.listdir(src):
        if e not in tops:
            (dst / e).symlink_to(src / e)
        elif "/" in tops[e]:
            mirror(src / e, dst / e, [r.split("/", 1)[1] for r in real if r.startswith(e + "/")])
        else:
            shutil.copyfile(src / e, dst / e)


def copied(kit, tmp, real):
    """The kit with its models line pointing into a mirror of the first library's folder."""
    first = kit["models"].split()[1]                     # `.lib <file> <section>`: the kit's own library
    lib = Path(os.path.realpath(ngspice.lib_path(kit, first.format(pdk_root=kits.require(kit)))))
    mirror(lib.parent, tmp, [lib.name] + list(real))
    return dict(kit, models=kit["models"].replace(first, str(tmp / lib.name))), tmp / lib.name


def test_key_follows_the_library(kit, tmp_path):
    k2, lib = copied(kit, tmp_path / "m", [])
    before = gmid.key(k2, "tt")
    # SKY130's decks load the tt section's lean copy (kit file: models_skip): a byte of that section
    flip(lib, rb"(?m)^\.lib tt$" if kit.get("models_skip") else rb"")
    assert gmid.key(k2, "tt") != before


def test_key_follows_includes_as_ngspice_finds_them(kit, tmp_path):
    names = [str(f) for f in gmid.model_files(kit, "tt")]
    if kit["name"] == "sky130":
        # the decks load the library's lean copy (kit file: models_skip), its includes resolved from the
        # library's folder: continuous/ at the corner, none of the legacy discrete models (corners/, rescap/,
        # and the libs.ref pm3 files these include)
        assert Path(names[0]).parent == ngspice.cache_dir() / "models"
        assert any(n.endswith("continuous/parameters_fet_tt.spice") for n in names)
        assert not any(n.endswith("parameters_fet_ss.spice") for n in names)
        assert not any(s in n for n in names for s in ("/combined/corners/", "/combined/rescap/", "/libs.ref/"))
        k2, lib = copied(kit, tmp_path / "m", ["continuous/parameters_fet_tt.spice",
                                               "continuous/parameters_fet_ss.spice"])
        before = gmid.key(k2, "tt")
        flip(lib.parent / "continuous/parameters_fet_ss.spice")    # another section's file: tt unchanged
        assert gmid.key(k2, "tt") == before
        flip(lib.parent / "continuous/parameters_fet_tt.spice")
        assert gmid.key(k2, "tt") != before
    else:
        # the kit's .spiceinit loads the PSP OSDI binaries and puts the kit's models folder on sourcepath,
        # which ngspice tries BEFORE the including file's folder: a copied cornerMOShv.lib still loads
        # the kit's own sg13g2_moshv_mod.lib. The key follows ngspice, not the copy's neighbours.
        assert any(n.endswith("/osdi/psp103.osdi") for n in names)
        inc = next(f for f in gmid.model_files(kit, "tt") if f.name == "sg13g2_moshv_mod.lib")
        k2, lib = copied(kit, tmp_path / "m", [inc.name])
        before = gmid.key(k2, "tt")
        flip(lib.parent / inc.name)
        assert gmid.key(k2, "tt") == before
        assert inc in gmid.model_files(k2, "tt")
        # measured: with the copy's include deleted, ngspice sweeps the same table
        (lib.parent / inc.name).unlink()
        dev = kit["mirror_n"]
        assert gmid.table(k2, dev, "tt", cache=tmp_path / "cache").equals(gmid.table(kit, dev, "tt"))


def test_at_current_refuses_what_the_table_does_not_hold(kit):
    """An operating point below the table's VGS = 0 end or above its VDD end is refused (OffTable), never
    clamped to the end (np.interp would answer for another bias); just inside each end it is answered; a width
    or current of zero is refused, not divided by."""
    from vamatch import VamatchError
    dev = kit["mirror_n"]
    t = gmid.table(kit, dev, "tt")
    l = sorted(set(t.l))[1]
    s = t[t.l == l]
    lo, hi = float(s.jd.min()), float(s.jd.max())
    w = 2.0
    for i in (lo * w * 1.001, hi * w * 0.999):
        assert np.isfinite(gmid.at_current(t, l, w, i)["vgs"])
    assert gmid.at_current(t, l, w, lo * w * 1.001)["vgs"] < gmid.at_current(t, l, w, hi * w * 0.999)["vgs"]
    for i in (lo * w * 0.999, hi * w * 1.001):
        with pytest.raises(gmid.OffTable):
            gmid.at_current(t, l, w, i)
    for w_, i in ((0.0, 1e-9), (2.0, 0.0), (-1.0, 1e-9)):
        with pytest.raises(VamatchError):
            gmid.at_current(t, l, w_, i)


def test_unit_width_below_wmin_is_none_and_above_wmax_is_wmax(kit):
    """The cell's settling rule: a current so small that tau asks for a unit under Wmin gives None (no length
    of it, never a zero width); one so large that it asks for more than the widest unit gives that unit."""
    from vamatch.sizing import cell
    dev = kit["mirror_n"]
    t = gmid.table(kit, dev, "tt")
    d = kit["devices"][dev]
    l = 2.0
    assert cell.unit_width(t, l, 1e-6, 2, 2, 1e-12, d["wmin"]) is None
    wide = cell.unit_width(t, l, 1e-6, 2, 2, 1e-6, d["wmin"])
    assert wide is not None and wide > 10
    assert cell.unit_width(t, l, 1e-6, 2, 2, 1e-6, d["wmin"], wmax=10.0) == 10.0
