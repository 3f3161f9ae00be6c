"""SKY130 devices for the placer: Magic's own generators, one GDS per distinct unit.

Contract (vamatch/layout/placer.py relies on it): a MOS GDS merges on m1 into exactly three
shapes, source strip left, drain strip right, gate strip on top (`topc 1 botc 0`); no guard ring
(`guard 0`: the placer draws one ring round each region). A cap GDS is the MIM generator's unit.
"""
from pathlib import Path

from vamatch.layout import tool


def generate(kit, run_dir, specs):
    """One Magic run writes one GDS per key of specs ({key: dict(kind, model, w, l)})."""
    gen = Path(run_dir) / "gen"
    gen.mkdir(parents=True, exist_ok=True)
    models = {d["model"] for d in kit["devices"].values()} | {kit["cap"]["model"]}
    tcl = []
    for k in sorted(specs):
        s = specs[k]
        assert s["model"] in models, s
        par = (f"w {s['w']:g} l {s['l']:g} nf 1 guard 0 topc 1 botc 0" if s["kind"] == "mos"
               else f"w {s['w']:g} l {s['l']:g}")
        (gen / f"{k}.gds").unlink(missing_ok=True)
        # gencell_makecell form: the wrapper form reuses stale .mag files (0-byte GDS on a re-run)
        tcl += [f"set c [magic::gencell_makecell sky130::{s['model']} {{*}}{{{par}}}]", "load $c",
                f"gds write {k}.gds"]
    tool.magic(kit, "\n".join(tcl), gen, "gen")
    return {k: tool.need(gen / f"{k}.gds", "device generation", gen, "gen.log") for k in specs}
