"""The TDI amplifier (two-stage Miller op-amp, subckt tdi_amp) laid out by the one kit-neutral placer
and signed off on each kit: DRC zero on every deck, LVS match with pins on every tool, guard rings
and tied-off dummies found, the input pair in common centroid with the dummies at the ends of its
row, an extracted netlist that ngspice runs, and one input-pair device at half width caught by LVS
property errors on every LVS tool of the kit.

The netlists are tests/cases/tdi_amp_<kit>.sp (fixed copies of an earlier rendering of the draft, not today's view:
conftest's tdi_flow lays that one out and tests/test_reports.py holds its report). One build and one
sign-off a kit, shared by the module. A missing kit or tool fails (conftest)."""
import os
import re
import shutil
import tempfile
from pathlib import Path

import pytest

from vamatch import flow, kits
from vamatch.benches import ngspice
from vamatch.layout import check, placer
from vamatch.signoff import lvs, pex

from faults import netlist as fnet

TOP = "tdi_amp"
CASES = Path(__file__).resolve().parent / "cases"
GRID = 0.005          # um, the manufacturing grid of both kits
PAIR = ("MP1", "MP2")


def case(name):
    return CASES / f"tdi_amp_{name}.sp"


def new_dir(kit, what):
    runs = Path(os.environ["VAMATCH_RUNS"])      # conftest sets it (default runs/pytest)
    runs.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{kit['name']}-{TOP}-{what}-", dir=runs)).resolve()


@pytest.fixture(scope="module")
def amp(kit):
    """One layout and one sign-off (flow.signoff: DRC, LVS, extraction) of the amp on the kit."""
    run = new_dir(kit, "layout")
    sch = run / f"{TOP}.sp"
    shutil.copy(case(kit["name"]), sch)
    gds = placer.build(kit, sch, run / "layout")
    so = flow.signoff(kit, gds, TOP, sch, run)
    return dict(run=run, sch=sch, gds=gds, so=so, net=placer.parse(sch, kit))


def units(net, typ=None, dummy=None):
    return sum(d["m"] for d in net["devs"] if (typ is None or d["typ"] == typ)
               and (dummy is None or (d["d"] == d["g"] == d["s"]) == dummy))


def lvs_ok(r):
    return bool(r["match"] and not r["property_errors"] and r["pins_ok"])


# ---- the floorplan (no tools: the kit file is read, the kit need not be installed) ----------------

@pytest.mark.parametrize("name", ["sky130", "ihp-sg13g2"])
def test_floorplan_pair_row_common_centroid_with_dummies(name):
    kit = kits.load(name)
    net = placer.parse(case(name), kit)
    fp = placer.floorplan(net)
    p, n = fp["p"], fp["n"]
    assert p["pairs"] == [list(PAIR)]
    assert ["MPB", "MP5", "MP7"] in p["mirrors"]          # gate on the port iref, MPB diode-connected
    assert ["MN3", "MN4"] in n["mirrors"] and n["pairs"] == []
    row = next(r for r in p["rows"] if any(u["dev"] == "MP1" for u in r))
    names = [u["dev"] for u in row]
    m = next(d["m"] for d in net["devs"] if d["name"] == "MP1")
    k = units(net, "p", dummy=True) // 2
    # the region's dummies at both ends of the pair's row, the pair between them, nothing else there
    assert set(names[:k] + names[len(names) - k:]) == {"MDP"} and set(names[k:len(names) - k]) == set(PAIR)
    assert names.count("MP1") == names.count("MP2") == m
    # slot centroids (an empty slot, `skip`, counts as a slot)
    slot, pos = 0, {"MP1": [], "MP2": []}
    for u in row:
        slot += u.get("skip", 0)
        pos.get(u["dev"], []).append(slot)
        slot += 1
    assert sum(pos["MP1"]) == sum(pos["MP2"]), names
    # NMOS region: no pair, so its dummies stay at the ends of its first mirror row
    mrow = next(r for r in n["rows"] if any(u["dev"] == "MN3" for u in r))
    assert mrow[0]["dev"] == mrow[-1]["dev"] == "MDN"


def test_pair_rule():
    """A pair needs one model, W, L, m and source (not the bulk) and two gate nets each its own;
    a gate port with a diode on it is a mirror, without one a cascode row."""
    def dev(name, d, g, s, w=2.0, m=2, typ="p", b="vdd"):
        return dict(name=name, model="pm", typ=typ, d=d, g=g, s=s, b=b, w=w, l=1.0, m=m)
    base = [dev("A", "x", "ia", "t"), dev("B", "y", "ib", "t"), dev("C", "b1", "bias", "vdd"),
            dev("D", "b2", "bias", "vdd")]
    net = dict(top="t", ports=["vdd", "ia", "ib", "bias"], devs=base, caps=[], loud=[])
    fp = placer.floorplan(net)["p"]
    assert fp["pairs"] == [["A", "B"]] and fp["mirrors"] == []
    assert ["C", "D"] == [u["dev"] for u in fp["rows"][0]][::2]          # cascode row, flat
    net["devs"] = [dict(d, s="vdd") if d["name"] in "AB" else d for d in base]
    assert placer.floorplan(net)["p"]["pairs"] == []                      # source on the bulk
    net["devs"] = [dict(d, w=1.0) if d["name"] == "B" else d for d in base]
    assert placer.floorplan(net)["p"]["pairs"] == []                      # unlike widths
    net["devs"] = base[:2] + [dev("C", "bias", "bias", "vdd"), base[3]]
    assert placer.floorplan(net)["p"]["mirrors"] == [["C", "D"]]           # a diode on the port
    for m in (1, 2, 3, 4, 5, 8):
        seq = placer.pair_sequence("a", "b", m)
        pa = [i for i, s in enumerate(seq) if s == "a"]
        pb = [i for i, s in enumerate(seq) if s == "b"]
        assert len(pa) == len(pb) == m and (m == 1 or sum(pa) == sum(pb)), (m, seq)


# ---- the laid-out amp, signed off ----------------------------------------------------------------

def test_drc_every_deck_zero(kit, amp):
    assert set(amp["so"]["drc"]) == set(kit["signoff"]["drc"])
    for deck, r in amp["so"]["drc"].items():
        assert r["count"] == 0, (deck, r["rules"])


def test_lvs_every_tool_matches(kit, amp):
    assert set(amp["so"]["lvs"]) == set(kit["signoff"]["lvs"])
    for t, r in amp["so"]["lvs"].items():
        assert lvs_ok(r), (t, r)


def laid_units(kit, amp):
    """The units the placer lays out a region (a unit split in parallel halves counts twice)."""
    fp = placer.floorplan(amp["net"])
    return {t: sum(len(r) for r in fp[t]["rows"]) for t in fp}


def test_guard_rings_round_each_region(kit, amp):
    rings = check.guard_rings(amp["gds"], TOP, kit)
    assert [(r["kind"], r["closed"]) for r in rings] == [("p+ tap", True), ("n+ tap", True)], rings
    n = laid_units(kit, amp)
    assert n["n"] >= units(amp["net"], "n") and n["p"] >= units(amp["net"], "p")
    assert rings[0]["encloses"] == {"nfet": n["n"], "pfet": 0} and not rings[0]["in_nwell"]
    assert rings[1]["encloses"] == {"nfet": 0, "pfet": n["p"]} and rings[1]["in_nwell"]


def test_dummies_tied_off(kit, amp):
    """The schematic's dummies, laid out as tied-off units of the same total width a net (the placer splits a
    dummy unit in parallel halves when a region has more matched rows than dummy units to give them)."""
    found = check.dummies(amp["gds"], TOP, kit, amp["run"] / "check")
    assert len(found) >= units(amp["net"], dummy=True) and {d["net"] for d in found} == {"vss", "vdd"}, found
    for net in ("vss", "vdd"):
        want = sum(d["w"] * d["m"] for d in amp["net"]["devs"] if d["d"] == d["g"] == d["s"] == net)
        assert sum(d["w"] for d in found if d["net"] == net) == pytest.approx(want, abs=1e-6), net


def test_input_pair_common_centroid_in_gds(kit, amp):
    """Read back from the GDS (Magic's device positions): the pair's two centroids within a grid step,
    one row, the PMOS dummies at both ends of it."""
    prs = check.common_centroid(amp["gds"], TOP, kit, amp["run"] / "check")
    assert len(prs) == 1, prs
    pr = prs[0]
    m = next(d["m"] for d in amp["net"]["devs"] if d["name"] == "MP1")
    k = units(amp["net"], "p", dummy=True)
    assert set(pr["gates"]) == {"inn", "inp"} and pr["units"] == (m, m)
    assert pr["offset_um"] <= GRID and pr["row_y"] is not None, pr
    assert pr["dummies"] == (k // 2, k - k // 2), pr


OP = """* tdi_amp as a unity-gain follower
{models}
.include {net}
.option gmin=1e-15
Xa vdd 0 inp out out iref tdi_amp
Vdd vdd 0 {vdd}
Iref iref 0 1.5u
Vin inp 0 dc 0.6 ac 1
Cl out 0 0.5p
.control
op
echo RES vout $&v(out)
echo RES idd $&i(vdd)
ac dec 20 1k 1g
meas ac f3 when vdb(out)=-3
echo RES f3db $&f3
.endc
.end
"""


def test_extracted_netlist_runs_in_ngspice(kit, amp):
    """The C-extracted netlist (pex.extract mode c) in place of the schematic: same operating point."""
    got = {}
    for kind, netlist in (("schematic", amp["sch"]), ("extracted", amp["so"]["pex"])):
        deck = OP.format(models=ngspice.models(kit, "tt"), net=Path(netlist).resolve(), vdd=kit["vdd"])
        got[kind] = ngspice.results(ngspice.run(kit, deck, amp["run"] / f"op_{kind}", "op", corner="tt"))
    s, e = got["schematic"], got["extracted"]
    assert abs(s["vout"] - 0.6) < 5e-3 and abs(e["vout"] - s["vout"]) < 5e-4, got
    assert abs(e["idd"] / s["idd"] - 1) < 0.01 and e["f3db"] > 0, got


def test_half_width_input_device_caught_by_every_lvs_tool(kit, amp):
    """Planted fault: MP1 at half its width in the layout only (a damaged copy of the schematic laid out,
    tests/faults/netlist.py), against the intact schematic."""
    run = new_dir(kit, "fault_mp1_half")
    bad = run / "damaged" / f"{TOP}.sp"
    bad.parent.mkdir()
    bad.write_text(fnet.scaled(amp["sch"].read_text(), "MP1", 0.5))
    gds = placer.build(kit, bad, run / "layout")
    w = next(d["w"] for d in amp["net"]["devs"] if d["name"] == "MP1")
    assert next(d["w"] for d in placer.parse(bad, kit)["devs"] if d["name"] == "MP1") == pytest.approx(w / 2)
    for t in kit["signoff"]["lvs"]:
        if t == "netgen":
            r = lvs.netgen(pex.extract(gds, TOP, kit, run / "lvs", "lvs"), amp["sch"], TOP, kit, run / "lvs")
        else:
            r = lvs.klayout_lvs(gds, amp["sch"], TOP, kit, run / "lvs_klayout")
        assert r["property_errors"] and r["pins_ok"] and not lvs_ok(r), (t, r)


@pytest.mark.parametrize("dev,key,f", [("MNZ", "w", 0.5), ("CC", "w", 0.9)])
def test_triode_and_cap_compared_with_their_sizes(kit, amp, dev, key, f):
    """The nulling device and the Miller cap are compared by size: a schematic with one of them
    resized, against the signed-off layout, is a property error on every LVS tool."""
    run = new_dir(kit, f"sizes_{dev}")
    sch = run / f"{TOP}.sp"
    out = []
    for line in amp["sch"].read_text().splitlines():
        if line.split()[:1] == ["X" + dev]:
            line = re.sub(rf"\b{key}=([\d.]+)", lambda mm: f"{key}={float(mm.group(1)) * f:.4g}", line,
                          flags=re.I)
        out.append(line)
    sch.write_text("\n".join(out) + "\n")
    assert sch.read_text() != amp["sch"].read_text()
    for t in kit["signoff"]["lvs"]:
        if t == "netgen":
            r = lvs.netgen(pex.extract(amp["gds"], TOP, kit, run / "lvs", "lvs"), sch, TOP, kit, run / "lvs")
        else:
            r = lvs.klayout_lvs(amp["gds"], sch, TOP, kit, run / "lvs_klayout")
        assert r["property_errors"] and not lvs_ok(r), (t, r)
