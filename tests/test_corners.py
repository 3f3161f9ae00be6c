"""Every bench proves the corner it claims (benches/ngspice.py, the corner probe): a deck that loads models
names its corner to ngspice.run, the kit's MOS devices are read at a fixed bias under the deck's own model
lines, and the reading must be nearest the kit's reference at that corner. Here: the kit files' corner moves
against the kits' models, the probe's verdict on planted readings on each side of its limits, and every block's
corner benches (schematic and extracted) through the session's flows: what each recorded, what each deck
loads, and a copy of each deck that loads another corner's models (tests/faults/corner.py), refused.
The channel's benches are held so in tests/test_channel.py, the transient noise bench in test_channel_noise.py."""
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import corners as held
from faults.corner import other_corner
from vamatch import VamatchError, flow, kits, spec
from vamatch.benches import ngspice

KIT = {"name": "planted", "corners": ["tt", "ff", "ss", "sf", "fs"],
       "devices": {"n1": {"type": "n"}, "p1": {"type": "p"}},
       "corner_moves": {"ff": {"n": "up", "p": "up"}, "ss": {"n": "down", "p": "down"},
                        "sf": {"n": "down", "p": "up"}, "fs": {"n": "up", "p": "down"}}}
UP = {"ff": (1.2, 1.2), "ss": (0.8, 0.8), "sf": (0.8, 1.2), "fs": (1.2, 0.8), "tt": (1.0, 1.0)}


def planted(**over):
    """Readings of the planted kit at each corner, as its moves say; `over`: corner -> (n1, p1)."""
    return {c: dict(zip(("n1", "p1"), over.get(c, UP[c]))) for c in KIT["corners"]}


# --- the kit files against the kits' models ------------------------------------------------------------

# --- SKY130's lean library: the decks load the kit's library without its legacy discrete models ----------

def lean_deck(kit, lib, mc):
    """Each of the kit's MOS devices at two geometries and its MIM cap charged by a sine, under `lib` (a models
    line); the operating currents and the cap's peak current, printed to 12 digits. `mc`: three local-mismatch
    draws (setseed 42, mc_source before each), the Monte Carlo benches' loop."""
    vdd, mid = kit["vdd"], kit["vdd"] / 2
    out = ["* lean library against the kit's", lib, f"Vdd vdd 0 {vdd:g}", f"Vg g 0 {mid:g}"]
    reads = []
    for k, (dev, d) in enumerate(kit["devices"].items()):
        for j, (w, l, m) in enumerate(((2, 1, 1), (5, 0.5, 3))):
            s = "vdd" if d["type"] == "p" else "0"
            out += [d["inst"].format(name=f"m{k}{j}", d=f"d{k}{j}", g="g", s=s, b=s, w=w, l=l, m=m),
                    f"Vd{k}{j} d{k}{j} 0 {mid:g}"]
            reads.append(f"vd{k}{j}#branch")
    out += ["Vc c 0 sin(0 1 1meg)", kit["cap"]["inst"].format(name="c1", p="c", n="0", w=10, l=10, m=1)]
    body = ["op", "print " + " ".join(reads), "tran 1n 1u", "meas tran icap max vc#branch"]
    ctl = [".control", "set numdgt=12"]
    if mc:
        ctl += ["setseed 42", "mc_source", "let k = 0", "while k < 3", *body, "mc_source", "let k = k + 1", "end"]
    else:
        ctl += body
    return "\n".join(out + ctl + [".endc", ".end", ""])


def lean_readings(kit, lib, mc, run_dir):
    out = ngspice._exec(kit, lean_deck(kit, lib, mc), run_dir, "lean")
    got = re.findall(r"^\s*(v\w+#branch|icap)\s*=\s*(\S+)", out, re.M)
    assert len(got) == (3 if mc else 1) * (2 * len(kit["devices"]) + 1), out[-2000:]
    return got


def test_the_lean_library_reads_as_the_kits_own(sky130, tmp_path):
    """Each corner and two mismatch twins, the lean copy (what every SKY130 deck loads) against the kit's own
    library: every current and every mismatch draw equal to 12 digits. A reading of another corner differs
    (the comparison can fail); the draws differ from run to run (the mismatch is on)."""
    kit = sky130
    full = dict(kit)
    full.pop("models_skip")
    cases = [(c, False) for c in kit["corners"]] + [(kit["mismatch_corner"].format(corner=c), True)
                                                    for c in ("tt", "ss")]
    jobs = [(name, c, mc) for c, mc in cases for name in ("lean", "full")]
    with ThreadPoolExecutor(2) as ex:
        got = dict(zip([(n, c) for n, c, _ in jobs], ex.map(
            lambda j: lean_readings(kit, ngspice.models(kit if j[0] == "lean" else full, j[1]), j[2],
                                    tmp_path / f"{j[0]}_{j[1]}"), jobs)))
    for c, mc in cases:
        assert "/libs.tech/combined/" not in ngspice.models(kit, c).split()[1]
        assert ngspice.models(full, c).split()[1].endswith("/libs.tech/combined/sky130.lib.spice")
        assert got["lean", c] == got["full", c], c
    assert got["lean", "ss"] != got["full", "tt"] and got["lean", "ff"] != got["lean", "tt"]
    draws = got["lean", "tt_mm"]
    n = len(draws) // 3
    assert draws[:n] != draws[n:2 * n] != draws[2 * n:]


def test_the_lean_library_drops_only_what_the_kit_file_names(sky130, ihp, tmp_path, monkeypatch):
    """The copy holds a corner's section and its mismatch twin's, every line of them but the includes the kit
    file's models_skip names, the kept includes made absolute; a list that drops nothing, or a section the
    library lacks, is refused; a list that drops the FET models leaves the decks nothing to read (the corner
    probe fails); IHP names none and loads its own library."""
    monkeypatch.setenv("VAMATCH_CACHE", str(tmp_path / "cache"))
    src = Path(sky130["models"].format(pdk_root=kits.require(sky130), corner="tt").split()[1])
    for corner, names in (("tt", ("tt", "tt_mm")), ("ss_mm", ("ss", "ss_mm"))):
        line = ngspice.models(sky130, corner)
        lean = Path(line.split()[1])
        assert line == f".lib {lean} {corner}" and lean.parent == tmp_path / "cache" / "models"
        assert ngspice.lean(sky130, src, names) == lean                    # once: the same copy again
        inc = re.compile(r"^\s*\.include\s+(\S+)")
        a = [l for n in names for l in re.search(rf"^\.lib {n}$.*?^\.endl {n}$", src.read_text(), re.M | re.S)
             .group(0).splitlines()]
        b = lean.read_text().splitlines()[1:]
        dropped = [l for l in a if inc.match(l) and inc.match(l)[1].startswith(("corners/", "rescap/"))]
        assert len(dropped) == 8 and len(b) == len(a) - len(dropped)
        for x, y in zip([l for l in a if l not in dropped], b):
            assert x == y or (inc.match(x) and y == x.replace(inc.match(x)[1], str(src.parent / inc.match(x)[1])))
        assert {m[1] for m in re.finditer(r"^\.lib (\S+)$", lean.read_text(), re.M)} == set(names)
    assert ngspice.twins(sky130, "mc") == ("mc",)
    with pytest.raises(VamatchError, match="drops no include"):
        ngspice.lean(dict(sky130, models_skip=["nothing/"]), src, ("tt",))
    with pytest.raises(VamatchError, match="section nokit not found"):
        ngspice.lean(sky130, src, ("nokit",))
    bare = dict(sky130, models_skip=["corners/", "rescap/", "continuous/models_fet"])
    deck = f"* bench\n{ngspice.models(bare, 'tt')}\n.end\n"
    with pytest.raises(VamatchError, match="unknown subckt"):
        ngspice.prove(bare, deck, "tt", tmp_path / "bare")
    assert "models_skip" not in ihp and ngspice.models(ihp, "tt") == ihp["models"].format(
        pdk_root=kits.require(ihp), corner="tt")


def test_reference_moves_as_the_kit_file_says(kit, tmp_path):
    ref = ngspice.reference(kit, tmp_path)
    assert set(ref) == set(kit["corners"])
    assert ngspice.moves(kit, ref) == []
    for d in kit["devices"]:
        assert ref["ff"][d] > ref["tt"][d] > ref["ss"][d] > 0, (d, {c: ref[c][d] for c in ref})
    # every corner of the kit reads as itself (the proof can tell each from the others)
    for c in kit["corners"]:
        assert ngspice.nearest(ref[c], ref)[0] == c


def test_a_wrong_kit_file_fails_on_the_kits_models(kit, tmp_path):
    ref = ngspice.reference(kit, tmp_path)
    for c in ("ff", "ss", "sf", "fs"):
        for t in ("n", "p"):
            bad = dict(kit, corner_moves={k: dict(v) for k, v in kit["corner_moves"].items()})
            bad["corner_moves"][c][t] = "down" if kit["corner_moves"][c][t] == "up" else "up"
            got = ngspice.moves(bad, ref)
            assert len(got) == 1 and f"at {c}:" in got[0], (c, t, got)
    gone = dict(kit, corner_moves={k: v for k, v in kit["corner_moves"].items() if k != "ss"})
    assert any("names no move" in b for b in ngspice.moves(gone, ref))


# --- the verdict on planted readings -----------------------------------------------------------------

def test_moves_each_side_of_tt():
    assert ngspice.moves(KIT, planted()) == []
    for c in ("ff", "ss", "sf", "fs"):
        for k, d in enumerate(("n1", "p1")):
            for v, ok in ((1 + 1e-9, None), (1.0, False), (1 - 1e-9, None)):
                r = list(UP[c])
                r[k] = v
                want_up = KIT["corner_moves"][c][KIT["devices"][d]["type"]] == "up"
                good = ok if ok is not None else ((v > 1) == want_up)
                got = ngspice.moves(KIT, planted(**{c: tuple(r)}))
                assert (got == []) == good, (c, d, v, got)
                if not good:          # one planted item fails; the rest pass
                    assert len(got) == 1 and got[0].startswith(f"{d} at {c}:"), got


def test_moves_fails_an_unread_or_missing_reading():
    for c in KIT["corners"]:
        for bad in (float("nan"), 0.0, -1.0, None):
            r = planted()
            if bad is None:
                del r[c]["n1"]
            else:
                r[c]["n1"] = bad
            got = ngspice.moves(KIT, r)
            assert got and any("no reading" in g for g in got), (c, bad, got)
    r = planted()
    del r["tt"]
    assert ngspice.moves(KIT, r) == ["no tt reading to hold the corners against"]


def test_nearest_takes_the_least_distance_in_either_order():
    ref = {c: dict(zip(("n1", "p1"), UP[c])) for c in ("tt", "ff", "ss")}
    mid = math.sqrt(1.2)                    # the point as far from tt as from ff
    for x, want in ((mid * (1 - 1e-6), "tt"), (mid * (1 + 1e-6), "ff"), (0.81, "ss"), (1.19, "ff"), (1.0, "tt")):
        for order in (ref, dict(reversed(list(ref.items())))):
            got, dist = ngspice.nearest({"n1": x, "p1": x}, order)
            assert got == want, (x, got, dist)
            assert dist[got] == min(dist.values()) < max(dist.values())


def test_nearest_decides_nothing_on_an_unread_device_or_a_tie():
    ref = {"tt": {"n1": 1.0, "p1": 1.0}, "ff": {"n1": 4.0, "p1": 4.0}}
    assert ngspice.nearest({"n1": 2.0, "p1": 2.0}, ref)[0] is None           # as far from tt as from ff
    for bad in ({"n1": float("nan"), "p1": 1.0}, {"n1": 1.0}, {"n1": 0.0, "p1": 1.0}, {}):
        assert ngspice.nearest(bad, ref)[0] is None, bad


def test_a_deck_that_loads_models_must_claim_a_corner(sky130, tmp_path):
    deck = "* no claim\n" + ngspice.models(sky130, "tt") + "\n.end\n"
    with pytest.raises(VamatchError, match="claims no corner"):
        ngspice.run(sky130, deck, tmp_path, "x")
    with pytest.raises(VamatchError, match="'nokit' is neither a corner of kit sky130.*run folder kept"):
        ngspice.run(sky130, deck, tmp_path, "x", corner="nokit")
    assert (tmp_path / "x.sp").read_text() == deck            # the refused deck is kept in its folder


def test_model_lines_are_the_decks_own(tmp_path):
    (tmp_path / "net.sp").write_text("* a netlist\n.subckt a x y\n.param inner=1\nR1 x y 1\n.ends\n")
    (tmp_path / "mod.sp").write_text("* a model file\n.model nx nmos level=1\n")
    deck = ("* t\n.lib /a/b.lib ff\n.include net.sp\n.include mod.sp\n.inc 'mod.sp'\n.temp 50\n"
            ".option reltol=1e-4\n+ temp=60 gmin=1e-15\n.subckt q a\n.lib /x.lib tt\n.ends\n"
            ".control\n.lib /y.lib ss\n.endc\nX1 a q\n.end\n")
    assert ngspice.model_lines(deck, tmp_path) == [
        ".lib /a/b.lib ff", ".include mod.sp", ".inc 'mod.sp'", ".temp 50", ".option temp=60"]
    assert ngspice.model_lines("* none\nR1 a 0 1\n.end\n", tmp_path) == []


@pytest.mark.parametrize("claimed,loaded", [("ff", "tt"), ("ss", "tt"), ("tt", "ff"), ("ff", "ss")])
def test_a_deck_loading_another_corner_is_refused(kit, tmp_path, claimed, loaded):
    deck = f"* bench at {claimed}\n{ngspice.models(kit, claimed)}\n.end\n"
    got = ngspice.prove(kit, deck, claimed, tmp_path)
    assert set(got) == set(kit["devices"])
    with pytest.raises(VamatchError, match=f"claims corner {claimed} but its models read as {loaded}"):
        ngspice.prove(kit, other_corner(kit, deck, claimed, loaded), claimed, tmp_path)


def test_a_mismatch_deck_reads_as_its_corner(kit, tmp_path):
    """The Monte Carlo decks load the corner's mismatch twin (tt_mm, mos_tt_mismatch): tt, and only tt."""
    from vamatch.benches import cell_mc
    deck = f"* mc\n{cell_mc.models(kit, 'tt')}\n.end\n"
    ngspice.prove(kit, deck, "tt", tmp_path)
    for c in ("ff", "ss"):
        with pytest.raises(VamatchError, match="claims corner"):
            ngspice.prove(kit, deck, c, tmp_path)
    with pytest.raises(VamatchError, match="claims corner tt but its models read as ss"):
        ngspice.prove(kit, other_corner(kit, deck, "tt", "ss"), "tt", tmp_path)


def test_a_probe_that_reads_nothing_fails(kit, tmp_path):
    """A garbled probe (its devices never read): the corner is not proven."""
    deck = f"* bench\n{ngspice.models(kit, 'tt')}\n.end\n"
    real = ngspice.probe_deck
    try:
        ngspice.probe_deck = lambda k, lines: real(k, lines).replace('echo "PROBE', 'echo "NOTHING')
        with pytest.raises(VamatchError, match="read as no corner"):
            ngspice.prove(kit, deck + "* garbled\n", "tt", tmp_path)        # another text: not a cached reading
    finally:
        ngspice.probe_deck = real


# --- every block's corner benches, through the session's flows -------------------------------------

def test_cell_benches_prove_their_corners(kit, cell_flow, tmp_path):
    cs = flow.corners(kit)
    s, run = cell_flow["summary"], cell_flow["run"]
    for kind in ("schematic", "extracted"):
        held.recorded(kit, s[kind], cs, f"cell {kind}")
        held.decks(kit, run / f"bench_{kind}", cs, tmp_path)
    if s.get("extracted_rc"):
        (c,) = s["extracted_rc"]
        assert held.nearest_corner(kit, s["extracted_rc"][c]["corner_probe"], tmp_path) == c
        held.decks(kit, run / "bench_extracted_rc", [c], tmp_path)


def test_tdi_benches_prove_their_corners(kit, tdi_flow, tmp_path):
    cs = flow.corners(kit)
    s, run = tdi_flow["summary"], tdi_flow["run"]
    for kind in ("schematic", "extracted"):
        held.recorded(kit, s[kind], cs, f"amplifier {kind}")
        held.recorded(kit, {c: s[kind][c]["stage"] for c in cs}, cs, f"stage {kind}")
        held.decks(kit, run / f"bench_{kind}", cs, tmp_path)


def test_lag_bench_proves_its_corners(kit, lag_bench, tmp_path):
    cs = lag_bench["corners"]
    assert cs == spec.bench()["corners"][kit["name"]]
    held.recorded(kit, lag_bench["figs"], cs, "lag")
    held.decks(kit, lag_bench["dir"], cs, tmp_path)
