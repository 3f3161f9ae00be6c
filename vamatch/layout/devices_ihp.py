"""Device units on IHP SG13G2: the kit's own SG13_dev PCells, made in ONE batch KLayout run.

Each unit is one flattened top cell in its own GDS under run_dir/gen/, named after its key.

MOS unit (nmosHV / pmosHV, ng=1), the contract the placer relies on:
  * Metal1 (8/0) merged is exactly three polygons: the source strip (left, vertical), the drain
    strip (right, vertical) and a gate strap ON TOP, above the channel. The PCell draws no gate
    contact, so this module adds one: GatPoly carried up from the gate end cap, a row of 0.16 Cont
    (0.36 pitch, 0.07 inside the poly) and a Metal1 strap as wide as the gate (L) and one pad tall,
    its lower edge GATE_GAP above the Activ / source-drain strips.
  * A square via1 landing pad of the kit's rules.pad (0.30: Via1 0.19 + 2 x 0.05 endcap enclosure V1.c1 /
    M2.c1 = 0.29, raised to 0.30 for M1.d on W=0.3 strips) fits at the gate strap's lower-edge
    centre (growing upwards: it covers the strap exactly) and at the centres of the source and
    drain strips. A unit turned 90 degrees (R90) has the gate strap on the left, source at the
    bottom, drain on top.
  * ThickGateOx, pSD and NWell as the PCell draws them; no guard ring. The PCell's pin shapes
    (Metal1 8/2, GatPoly 5/2) are removed: they carry no label and the placer adds its own pins.
    The PCell draws no boundary layer.
Cap unit (cmim): the PCell as drawn: bottom plate on Metal5 (MIM + 0.6), top plate (MIM layer)
reached through Vmim on TopMetal1.
Output bytes are fixed (no GDS timestamps), so a re-run gives the same files.
"""
import json
from pathlib import Path

from vamatch import VamatchError, kits
from vamatch.layout import tool

# the layers the generator touches, by the placer's names in the kit file -> the names in gen.py
ROLES = {"activ": "diff", "gatpoly": "poly", "gatpoly_pin": "poly_pin", "cont": "cont", "m1": "m1",
         "m1_pin": "m1_pin"}

GATE_GAP = 0.20   # strap to Activ top / strip ends: Cnt.e (Cont on poly to Activ 0.14) and M1.b
                  # corner-to-corner to the strips; 0.17 measured DRC-clean too
CNT = 0.16        # Cont size (Cnt.a)
CNT_PITCH = 0.36  # Cont pitch along the strap (Cnt.b 0.18 + margin)
POLY_ENC = 0.07   # GatPoly enclosure of Cont (Cnt.d)

PCELL = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "cap_cmim": "cmim"}

_GEN = r'''
import json, math, sys
import pya

job = json.load(open("gen.json"))
L = {k: tuple(v) for k, v in job["layers"].items()}
P = job["params"]
lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise RuntimeError("library SG13_dev not found (KLAYOUT_PATH?)")


def um(v):
    return "%gu" % round(float(v), 4)


def g(v):
    """um -> dbu on the 5 nm grid"""
    return int(round(v * 200.0)) * 5


def gate_contact(ly, top):
    li = {k: ly.layer(*L[k]) for k in ("activ", "gatpoly", "cont", "m1")}
    act = pya.Region(top.shapes(li["activ"])).merged().bbox()
    polys = [p.bbox() for p in pya.Region(top.shapes(li["gatpoly"])).merged().each()]
    if len(polys) != 1:
        raise RuntimeError("expected one GatPoly shape, found %d" % len(polys))
    gp = polys[0]
    m1 = pya.Region(top.shapes(li["m1"])).merged()
    yb = max(act.top, m1.bbox().top) + g(P["gate_gap"])
    pad, cnt, pit, enc = g(P["pad"]), g(P["cnt"]), g(P["cnt_pitch"]), g(P["poly_enc"])
    yc0 = yb + (pad - cnt) // 2
    yc0 -= yc0 % 5
    # poly carried up from the gate end cap to enclose the contact row
    top.shapes(li["gatpoly"]).insert(pya.Box(gp.left, gp.top - 5, gp.right, yc0 + cnt + enc))
    n = max(1, (gp.width() - 2 * enc - cnt) // pit + 1)
    span = (n - 1) * pit + cnt
    x0 = gp.left + (gp.width() - span) // 2
    x0 -= x0 % 5
    for i in range(n):
        top.shapes(li["cont"]).insert(pya.Box(x0 + i * pit, yc0, x0 + i * pit + cnt, yc0 + cnt))
    top.shapes(li["m1"]).insert(pya.Box(gp.left, yb, gp.right, yb + pad))


opt = pya.SaveLayoutOptions()
opt.gds2_write_timestamps = False
for key in sorted(job["specs"]):
    s = job["specs"][key]
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    if s["kind"] == "mos":
        par = {"w": um(s["w"]), "l": um(s["l"]), "ng": "1"}
    else:
        par = {"w": um(s["w"]), "l": um(s["l"])}
    pc = ly.create_cell(s["pcell"], "SG13_dev", par)
    if pc is None:
        raise RuntimeError("PCell %s not made for %s" % (s["pcell"], key))
    top = ly.create_cell(key)
    top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
    top.flatten(-1, True)
    for c in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        if ly.is_valid_cell_index(c):
            ly.delete_cell(c)
    if s["kind"] == "mos":
        for k in ("m1_pin", "gatpoly_pin"):
            top.shapes(ly.layer(*L[k])).clear()
        gate_contact(ly, top)
        m1 = pya.Region(top.shapes(ly.layer(*L["m1"]))).merged()
        if m1.count() != 3:
            raise RuntimeError("%s: %d Metal1 polygons, expected 3" % (key, m1.count()))
    if len(ly.top_cells()) != 1:
        raise RuntimeError("%s: %d top cells" % (key, len(ly.top_cells())))
    ly.write(key + ".gds", opt)
    print("wrote", key, top.dbbox())
'''


def generate(kit, run_dir, specs):
    """One KLayout run writes run_dir/gen/<key>.gds for each spec; returns {key: Path}.

    specs: {key: dict(kind="mos", model="sg13_hv_nmos"|"sg13_hv_pmos", typ="n"|"p", w=, l=)}
    or {key: dict(kind="cap", model="cap_cmim", w=, l=)}, sizes in um (w per unit).
    """
    gen = Path(run_dir) / "gen"
    gen.mkdir(parents=True, exist_ok=True)
    job = {}
    for k, s in specs.items():
        pcell = PCELL.get(s.get("model"))
        kind = s.get("kind")
        if pcell is None or kind not in ("mos", "cap") or (kind == "cap") != (pcell == "cmim"):
            raise VamatchError(f"layout: no IHP generator for {k} ({kind} {s.get('model')}) (run folder {gen})")
        try:
            job[k] = dict(kind=kind, pcell=pcell, w=float(s["w"]), l=float(s["l"]))
        except (KeyError, TypeError, ValueError):
            raise VamatchError(f"layout: {k} needs numeric w and l (run folder {gen})") from None
    for k in job:
        (gen / f"{k}.gds").unlink(missing_ok=True)
    (gen / "gen.json").write_text(json.dumps(dict(
        specs=job, layers={k: kit["layout"]["layers"][v] for k, v in ROLES.items()},
        # the gate strap is one via1 pad tall (the kit's rules.pad)
        params=dict(pad=kit["layout"]["rules"]["pad"], gate_gap=GATE_GAP, cnt=CNT, cnt_pitch=CNT_PITCH, poly_enc=POLY_ENC)),
        indent=1, sort_keys=True))
    (gen / "gen.py").write_text(_GEN.lstrip())
    try:
        kl = kits.path(kit, kit["klayout_path"])
    except VamatchError as e:
        raise VamatchError(f"{e} (run folder {gen})") from None
    tool.run("klayout", ["-zz", "-r", "gen.py"], gen, "gen.log", env={"KLAYOUT_PATH": str(kl)})
    return {k: tool.need(gen / f"{k}.gds", "IHP device generation", gen, "gen.log") for k in job}
