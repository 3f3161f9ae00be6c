"""The TDI summing stage (thesis 3.3.2, Fig. 3.8, eq. 3.4): four real CMI cells, their S1/S2 switches and
dummies, C_TDI and the two-stage amplifier, benched at the kit's corners (the table's tt/ff/ss).

The bench reports through ngspice `meas` (RES lines); here the figures are rebuilt from the raws it
wrote (spicelib RawRead, numpy) with the timing of its cases.json, and held against the reported ones.
Planted: the island-side S2a dummies removed (a larger zero-input offset: the dummies act) and C_TDI
at half its units (dV doubles). Cost: pytest's TIME PER TEST FILE line (an earlier run on 2 cores, taskset
-c 5,6, the three corners and the planted runs: SKY130 about 50 s, IHP SG13G2 about 90 s).
"""
import json
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
import yaml
from spicelib import RawRead

from vamatch import spec
from vamatch.benches import tdi_stage as ts
from vamatch.benches.cell import workers
from vamatch.sizing import tdi

from faults import netlist as fnet

ROOT = Path(__file__).resolve().parent.parent
# C_p term, measured (V+ slope) against hand (op-point capacitances). Measured 1.007-1.010 (SKY130) and
# 1.062-1.067 (IHP) over tt/ff/ss (reports/<kit>/tdi_amp.md, C_p term meas / hand). The hand value leaves
# out what moves with V+ besides capacitance: S2a's channel charge Cg (vdd - V+ - VT(V+)) has the body effect's slope
# (1 + dVT/dVSB), its split between the plate and the island is taken as one half, the island dummies
# take back a charge of the same form, and the junctions are a two-point trapezoid. Each is a 5-10 % term: 20 % holds them and still fails a C_p
# counted twice or missing its largest part (S1's dummy, about 40 % of it in an earlier run, not re-measured).
CP_TOL = next(r["limit"] for r in spec.rows() if r["id"] == "tdi_cp_term") / 100     # the row's 20 %
GAIN_ABS = 1e-5       # gain error from 7-digit readings: 0.1 uV on dV of 11 mV at 1.2 nA is 1e-5
INL_ABS = 2e-6        # V
SPREAD_MAX = 20e-6    # a zero-input cell's integrated voltage across the cases, V (<= 4 uV in an earlier
                      # run, not re-measured)


def _runs():
    return Path(os.environ.get("VAMATCH_RUNS", str(ROOT / "runs" / "pytest"))) / "tdi_stage"


@pytest.fixture(scope="module")
def stage(kit, tdi_params, tdi_flow):
    """The stage's bench at the kit's corners as the one chain ran it (`vamatch layout tdi`'s
    schematic bench, conftest's tdi_flow), then the planted runs at tt (two at once)."""
    params = tdi_params
    cell_params = yaml.safe_load((ROOT / "views" / kit["name"] / "cell_params.yaml").read_text())
    root = _runs() / kit["name"]
    shutil.rmtree(root, ignore_errors=True)
    figs = {c: f["stage"] for c, f in tdi_flow["summary"]["schematic"].items()}
    assert set(figs) == set(spec.bench()["corners"][kit["name"]])
    # planted (tests/faults/): the stage netlist without the S2a dummies; a copy of the view with C_TDI at
    # half its units
    half = dict(params["ctdi"], m=params["ctdi"]["m"] // 2)
    nodum = fnet.without(ts.stage_netlist(kit, params, cell_params), [f"MD2A_{k}" for k in range(1, 5)])
    planted = {
        "no_s2a_dummy": dict(params=params, netlist=nodum, case_list=ts.cases(params, keys=["zero"])),
        "half_ctdi": dict(params=dict(params, ctdi=half), case_list=ts.cases(params, keys=["zero", "one_55n"])),
    }

    def one(item):
        name, kw = item
        return name, ts.run(kit, kw.pop("params"), cell_params, ["tt"], root, name=name, **kw)["tt"]

    with ThreadPoolExecutor(workers(len(planted))) as ex:
        plant = dict(ex.map(one, planted.items()))
    return {"kit": kit, "params": params, "figs": figs, "plant": plant, "half": half}


def waves(run_dir):
    """cases.json and, per case, time and v(out) from its raw."""
    run_dir = Path(run_dir)
    meta = json.loads((run_dir / "cases.json").read_text())
    out = []
    for n in range(len(meta["cases"])):
        path = run_dir / meta["raw"].format(k=n)
        assert b"\nBinary:\n" in path.read_bytes()[:4000], f"{path} is not ngspice's binary raw"
        r = RawRead(str(path))
        out.append({k: np.asarray(r.get_trace(k).get_wave(), dtype=float) for k in ("time", "v(out)")})
    return meta, out


def v_tdi(meta, w):
    """V_TDI of every case: v(out) at the case's read time, interpolated on its raw."""
    return {c["key"]: float(np.interp(c["tread"], x["time"], x["v(out)"])) for c, x in zip(meta["cases"], w)}


def lbl(i):
    return f"{i * 1e9:g}n"


def test_figures(stage):
    """Every figure exists and is finite; the amplifier draws <= 100 uA; four x 55 nA stay below vdd - 0.3 V
    and out never goes past it; zero-input cells integrate alike in every case; the bottom plate and the
    island never forward-bias a junction; the gain error and nonlinearity meet the table's rows."""
    vdd = stage["kit"]["vdd"]
    for c, f in stage["figs"].items():
        flat = [f["nonlinearity_v"], f["supply_a"], f["amp_supply_a"], f["vmax_v"], f["offset_v"],
                f["cp_term"]["measured"], f["cp_term"]["hand"], *f["gain_error"].values(),
                *[f["transfer"][k] for k in ("settle_s", "slew_v_per_s", "slew_step_v_per_s", "step_v")]]
        assert all(np.isfinite(flat)), (c, f)
        assert set(f["gain_error"]) == {"1.2n", "12.3n", "55n"}
        assert f["amp_supply_a"] <= ts.AMP_MAX and f["amp_supply_ok"], (c, f["amp_supply_a"])
        assert f["supply_a"] >= f["amp_supply_a"]
        assert f["swing"]["ok"] and f["vmax_v"] < vdd - ts.HEADROOM, (c, f["swing"], f["vmax_v"])
        assert f["vcb_min_v"] > -0.1 and f["visl_min_v"] > -0.1, (c, f["vcb_min_v"], f["visl_min_v"])
        assert f["zero_cell_spread_v"] < SPREAD_MAX, (c, f["zero_cell_spread_v"])
        assert max(abs(g) for g in f["gain_error"].values()) < 0.01, (c, f["gain_error"])
        assert f["nonlinearity_v"] < 10e-3, (c, f["nonlinearity_v"])
        # the one transfer settles inside a sum's window (S2 closed for the window less edges and gaps)
        assert 0 < f["transfer"]["settle_s"] < stage["params"]["inputs"]["window"] - 4 * (ts.TEDGE + ts.TGAP)


def test_gain_error_recomputed(stage):
    """Gain error rebuilt from the raws: dV(four at I) / (4 dV(cell 1 alone at I)) - 1, both against the
    all-zero case, V_TDI read at each case's read time."""
    for c, f in stage["figs"].items():
        meta, w = waves(f["run_dir"])
        v = v_tdi(meta, w)
        for i in [x for x in spec.bench()["inputs"] if x != 25e-9]:     # the committed range: the table's
            g = (v[f"four_{lbl(i)}"] - v["zero"]) / (4 * (v[f"one_{lbl(i)}"] - v["zero"])) - 1
            assert g == pytest.approx(f["gain_error"][lbl(i)], abs=GAIN_ABS), (c, lbl(i))


def test_nonlinearity_recomputed(stage):
    """Largest deviation of dV(four at I) from its least-squares line over the four bench inputs."""
    for c, f in stage["figs"].items():
        meta, w = waves(f["run_dir"])
        v = v_tdi(meta, w)
        i = np.array(spec.bench()["inputs"])                   # the committed range: the table's
        y = np.array([v[f"four_{lbl(x)}"] - v["zero"] for x in i])
        a = np.column_stack([i, np.ones_like(i)])
        inl = float(np.max(np.abs(y - a @ np.linalg.lstsq(a, y, rcond=None)[0])))
        assert inl == pytest.approx(f["nonlinearity_v"], abs=INL_ABS), c


def test_settling_and_slew_recomputed(stage):
    """One transfer (cell 1 at 55 nA alone, long window): settling time to 0.05 % of the step from S2
    closing, rebuilt from the raw with this file's own crossing search, agrees with the meas lines within
    one time step; slew (largest |dv/dt|, and in the step's direction) within 1 %. The bench's own raw
    read (transfer.raw) agrees too."""
    for c, f in stage["figs"].items():
        meta, w = waves(f["run_dir"])
        n = next(k for k, x in enumerate(meta["cases"]) if x["key"] == "settle")
        case, t, v = meta["cases"][n], w[n]["time"], w[n]["v(out)"]
        a, b = case["tclose"], case["tfinal"]
        vfin = np.interp(b, t, v)
        step = vfin - np.interp(a, t, v)
        m = (t >= a) & (t <= b)
        tm, vm = t[m], v[m]
        out = np.abs(vm - vfin) > stage["params"]["inputs"]["settle"] * abs(step)
        j = np.nonzero(out)[0][-1]                  # the last point outside the band
        edge = vfin + np.sign(vm[j] - vfin) * stage["params"]["inputs"]["settle"] * abs(step)
        t_last = tm[j] + (edge - vm[j]) * (tm[j + 1] - tm[j]) / (vm[j + 1] - vm[j])
        dt = tm[j + 1] - tm[j]
        assert abs((t_last - a) - f["transfer"]["settle_s"]) <= dt, (c, t_last - a, f["transfer"]["settle_s"], dt)
        assert dt <= ts.TSTEP_SETTLE * 1.0001
        d = np.gradient(v, t)[m]
        assert np.max(np.abs(d)) == pytest.approx(f["transfer"]["slew_v_per_s"], rel=0.01), c
        assert np.max(d * np.sign(step)) == pytest.approx(f["transfer"]["slew_step_v_per_s"], rel=0.01), c
        assert f["transfer"]["agree"], (c, f["transfer"])


def test_cp_term(stage):
    """Eq. 3.4's bottom-plate term: the slope of V_TDI(zero input) against V+ less one, against the
    op-point capacitances on a bottom plate times four over C_TDI by the kit's MIM model."""
    for c, f in stage["figs"].items():
        cp = f["cp_term"]
        assert cp["measured"] > 0 and cp["hand"] > 0, (c, cp)
        assert abs(cp["ratio"] - 1) <= CP_TOL, (c, cp)
        # recomputed from the two raws: the slope is the V_TDI difference over the V+ step
        meta, w = waves(f["run_dir"])
        v = v_tdi(meta, w)
        vp = {x["key"]: x["vp"] for x in meta["cases"]}
        slope = (v["zero_vp"] - v["zero"]) / (vp["zero_vp"] - vp["zero"])
        assert slope - 1 == pytest.approx(cp["measured"], abs=1e-4), c


def test_dummies_act(stage):
    """Planted: without the island-side S2a dummies the zero-input offset (V_TDI - V+) is larger."""
    with_d = abs(stage["figs"]["tt"]["offset_v"])
    without = abs(stage["plant"]["no_s2a_dummy"]["offset_v"])
    assert without > 1.3 * with_d, (with_d, without)


def test_half_ctdi_doubles_dv(stage):
    """Planted: C_TDI at half its units doubles dV (cell 1 alone at 55 nA)."""
    kit, params = stage["kit"], stage["params"]
    full = stage["figs"]["tt"]["dv_v"]["one_55n"]
    half = stage["plant"]["half_ctdi"]["dv_v"]["one_55n"]
    ratio = ts.ctdi_value(kit, params) / ts.ctdi_value(kit, dict(params, ctdi=stage["half"]))
    assert ratio == pytest.approx(2.0, rel=0.1)          # half the units (an odd count rounds down)
    assert half / full == pytest.approx(ratio, rel=0.01), (full, half)
