"""The TDI summing stage's transient bench (thesis 3.3.2, Fig. 3.8, eq. 3.4).

One deck a corner runs every case in one ngspice process (alterparam + reset), each case writing its
waveform (`tdi_<k>.raw`) beside the deck; `cases.json` there lists the cases and the timing, so the
figures can be recomputed from the raws (tests/test_tdi_stage.py does). Figures:

- dV(pattern) = V_TDI(pattern) - V_TDI(all four inputs at 0 A), V_TDI = v(out) one window after the last
  window ends (the output holds the sum; at the window's end itself, 5 ns after the last S2 opened, the
  amplifier is still taking up that switch's release: v_end_v and gain_error_end keep that reading);
- TDI gain error at I = dV(all four at I) / (4 dV(cell 1 alone at I)) - 1;
- nonlinearity: the largest deviation of dV(all four at I) from its least-squares line over the bench inputs;
- the bottom-plate term of eq. 3.4: slope of V_TDI(zero input) against V+ (two cases, V+ and V+ + dvp)
  less one, = sum C_p / C_TDI; against the hand value from the op-point capacitances of the devices on a
  bottom plate (cell 1's, times four) over C_TDI by the kit's MIM model (sizing/cell.py cap_value);
- supply current of the stage (cells on vdd, amplifier and its iref on vdda) and of the amplifier, over the sum;
- output swing: V_TDI at all four at the largest input against vdd - 0.3 V, max v(out);
- one transfer (cell 1 at the largest input alone, its window `tlong`): settling time to `settle` of the step
  after S2 closes, and slew (largest |dv(out)/dt| over the transfer, and the largest rate in the step's
  direction), by the meas lines and again from the raw (transfer.raw, transfer.agree).
The island-side dummies of S2a are driven on as S2 opens and stay on until C_TDI's next reset (`dummy_phase`
"after"); on S2's complementary phase ("complement") they give back at S2 closing what they take at S2
opening, and measured nothing (an earlier run, not re-measured: zero-input offset 4.92 mV with them, 4.70 mV
without, -1.82 mV with them on "after"; SKY130 tt).
Every cell starts at its own operating point: a DC sweep of cell 1's current down to 0 A gives the loop's node
voltages, which each case holds (.ic) while ngspice solves the operating point (see the deck): without it
the all-zero case on IHP ss started its zero-light cells in the loop's zero-current state (a .nodeset did
not hold them).
"""
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vamatch import VamatchError, kits, spec, templates
from vamatch.benches import ngspice
from vamatch.benches.cell import label, workers      # one core-sharing rule for both benches
from vamatch.sizing.cell import cap_value

_BENCH = spec.bench()
# the bench currents of a stage: its view's range (inputs.iin), spec.bench_inputs / spec.gain_inputs
# (the table's range: 1.2, 12.3, 25, 55 nA; the gain error at 1.2, 12.3, 55 nA)
RDET = _BENCH["rdet"]
RAW = "tdi_{k}.raw"
T0 = 1e-6                             # cells in reset until T0 (cell k until T0 + k Tw)
TEDGE = 5e-9                          # switch edges
TGAP = 5e-9                           # non-overlap gap between S1 and S2 (and S2 and the next edge)
TRT = 200e-9                          # C_TDI's reset opens this long before the first window
THOLD = 1.0                           # V_TDI is read this many windows after the last one ends (hold):
                                      # at the window's end S2 opened only TGAP before, the amplifier is
                                      # still taking up S2's release (earlier run: 0.5 mV on SKY130 tt,
                                      # 1.9 mV without the island dummies)
TLONG = 2e-6                          # cell 1's window in the one-transfer case (final value 13 uV from 5 us,
                                      # an earlier run)
SEED_ZERO = 1e-9                      # start-up: cell 1's zero-light operating point by a DC sweep from here
SEED_STEPS = 20                       # ... down to 0 A in this many steps
SEED_NODES = ["det", "p", "g", "q", "vm", "a", "b"]   # the cell's loop: held at t = 0 in every case
DVP = 0.05                            # V+ step of the C_p measurement
HEADROOM = 0.3                        # V_TDI at four x Imax stays this far below vdd
AMP_MAX = 100e-6                      # the amplifier's supply current, A (the brief)
TSTEP = 10e-9                         # output step of the sum cases
TSTEP_SETTLE = 2e-9                   # largest step of the one-transfer case (settling within 0.1 ns of 1 ns steps)
# ngspice: tight charge bookkeeping. In earlier runs the default abstol (1 pA) moved the V+ slope by 1e-2
# (0.6 mV of V_TDI); with these, reltol 1e-5 and gear agree within 3 uV. abstol 1e-15 aborts (timestep too
# small).
OPTIONS = "reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17"
# diffusion length of a contacted switch terminal where the kit's model leaves AD/AS at 0 in a
# schematic: SKY130's extraction of the cell's reset switch MR (W 0.84) gives ad = 0.2436 = 0.84 x 0.29,
# pd = 2.26 = 2 (0.84 + 0.29). IHP's sg13_hv_nmos computes AS/AD itself when they are absent (z1 = 0.34 um).
SCHEMATIC_EXT = {"sky130_fd_pr__nfet_g5v0d10v5": 0.29}
# operating-point capacitances, ngspice names by model: junction (drain, source), overlap (drain,
# source), intrinsic gate. BSIM4 (SKY130) keeps overlap and junction out of its c.. terms; so does PSP (IHP).
OPCAP = {
    "sky130_fd_pr__nfet_g5v0d10v5": {"cjd": "capbd", "cjs": "capbs", "covd": "cgdo", "covs": "cgso", "cg": "cgg"},
    "sg13_hv_nmos": {"cjd": "cjd", "cjs": "cjs", "covd": "cgdol", "covs": "cgsol", "cg": "cgg"},
}
WAVES = ["v(out)", "v(xstage.isl)", "i(vdd)", "i(vdda)", "v(vref)"] + [f"v(xstage.cb{k})" for k in range(1, 5)] + \
        [f"v(xstage.out{k})" for k in range(1, 5)] + [f"v(s1_{k})" for k in range(1, 5)] + \
        [f"v(s2_{k})" for k in range(1, 5)] + ["v(rt)"]


DUMMY_PHASES = {
    "complement": "vdd minus s2_k (on before and after the transfer: it releases at S2 closing what it takes "
                  "back at S2 opening)",
    "after": "off until S2_k opens, then on until C_TDI's next reset (it takes back S2a's release and gives it "
             "up only while the island is shorted to out)",
}


def _r(x):
    """A time as the deck writes it: 10 significant digits (1.1e-05, not 1.1000000000000001e-05)."""
    return float(f"{x:.10g}")


def _pwl(points):
    return " ".join(f"{_r(t) if isinstance(t, float) else t} {v}" for t, v in points)


def timing(params, tedge=TEDGE, tgap=TGAP, dummy_phase="after"):
    """Edge times of every phase and the pwl of every switch source. Cell 1's window end is the
    expression of the deck parameter `tw1`, the S2 level of cells 2..4 that of `en` (0: they never transfer)."""
    tint, tw, vdd = params["inputs"]["tint"], params["inputs"]["window"], params["inputs"]["vdd"]
    if tw <= 4 * (tedge + tgap):
        raise VamatchError(f"transfer window {tw:g} s leaves no time between the edges")
    if dummy_phase not in DUMMY_PHASES:
        raise VamatchError(f"unknown dummy phase '{dummy_phase}' (one of {', '.join(DUMMY_PHASES)})")
    cells = []
    for k in range(4):
        trel = _r(T0 + k * tw)
        ws = _r(trel + tint)                          # S1 opens: the window starts
        if k == 0:
            def at(dt, ws=ws):                        # an edge time after the end of cell 1's window
                return "{%r + tw1 %s %r}" % (_r(ws), "-" if dt < 0 else "+", _r(abs(dt)))
            hi, lo = repr(vdd), "0"
        else:
            def at(dt, ws=ws):
                return repr(_r(ws + tw + dt))
            hi, lo = "{%r * en}" % vdd, "{%r * (1 - en)}" % vdd
        s2_on, s2_on_e = _r(ws + tedge + tgap), _r(ws + 2 * tedge + tgap)
        s2_off, s2_off_e = at(-tgap - tedge), at(-tgap)
        s1_on, s1_on_e = at(0.0), at(tedge)
        rst_on, rst_on_e = at(tedge + tgap), at(2 * tedge + tgap)
        n = k + 1
        src = [
            (f"rst{n}", _pwl([(0, vdd), (trel, vdd), (trel + tedge, 0), (rst_on, 0), (rst_on_e, vdd)])),
            (f"rstb{n}", _pwl([(0, 0), (trel, 0), (trel + tedge, vdd), (rst_on, vdd), (rst_on_e, 0)])),
            (f"s1_{n}", _pwl([(0, vdd), (ws, vdd), (ws + tedge, 0), (s1_on, 0), (s1_on_e, vdd)])),
            (f"s1b_{n}", _pwl([(0, 0), (ws, 0), (ws + tedge, vdd), (s1_on, vdd), (s1_on_e, 0)])),
            (f"s2_{n}", _pwl([(0, 0), (s2_on, 0), (s2_on_e, hi), (s2_off, hi), (s2_off_e, 0)])),
        ]
        if dummy_phase == "complement":
            src.append((f"s2b_{n}",
                        _pwl([(0, vdd), (s2_on, vdd), (s2_on_e, lo), (s2_off, lo), (s2_off_e, vdd)])))
        else:
            src.append((f"s2b_{n}", _pwl([(0, 0), (s2_off, 0), (s2_off_e, hi)])))
        cells.append({"trel": trel, "ws": ws, "we": _r(ws + tw), "s2_on": s2_on, "sources": src})
    ws0 = cells[0]["ws"]
    we = _r(ws0 + 4 * tw)
    return {"t0": T0, "tint": tint, "tw": tw, "tedge": tedge, "tgap": tgap, "trt": _r(ws0 - TRT),
            "trt_e": _r(ws0 - TRT + tedge), "ws0": ws0, "tend": we, "tread": _r(we + THOLD * tw), "thold": THOLD * tw,
            "cells": cells, "dummy_phase": dummy_phase,
            "dummy_phase_text": DUMMY_PHASES[dummy_phase]}


def cases(params, inputs=None, gain_at=None, dvp=DVP, tlong=TLONG, dummy_phase="after", keys=None):
    """The runs of one corner: zero input at V+ and V+ + dvp, cell 1 alone at the gain inputs, all four
    at every bench input, and the one-transfer case (cell 1 at the largest input, window tlong). The
    inputs default to the stage's own range (spec.view_inputs).
    `keys` keeps only the cases named (the planted checks run a few)."""
    own, own_gain = spec.view_inputs(params)
    inputs = own if inputs is None else inputs
    gain_at = own_gain if gain_at is None else gain_at
    t = timing(params, dummy_phase=dummy_phase)
    vp, tw = params["inputs"]["vref"], t["tw"]
    ws0, tread = t["ws0"], t["tread"]
    tclose = _r(ws0 + t["tedge"] + t["tgap"])             # S2 of cell 1 starts closing
    base = dict(vp=vp, tw1=tw, en=1, tstep=TSTEP, tmax=TSTEP, tstop=_r(tread + 5 * TSTEP), tread=tread,
                tend=t["tend"], tsum=ws0, tclose=tclose, tfinal=_r(ws0 + tw - t["tgap"] - t["tedge"]), settle=False,
                opcap=False)
    out = [dict(base, what="zero input", key="zero", i=[0.0] * 4, opcap=True),
           dict(base, what=f"zero input, V+ + {dvp:g} V", key="zero_vp", i=[0.0] * 4, vp=vp + dvp)]
    for i in gain_at:
        out.append(dict(base, what=f"cell 1 alone at {label(i)}A", key=f"one_{label(i)}", i=[i, 0.0, 0.0, 0.0]))
    for i in inputs:
        out.append(dict(base, what=f"all four at {label(i)}A", key=f"four_{label(i)}", i=[i] * 4))
    imax = max(inputs)
    tr = _r(ws0 + tlong)
    out.append(dict(base, what=f"one transfer: cell 1 alone at {label(imax)}A, window {tlong:g} s", key="settle",
                    i=[imax, 0.0, 0.0, 0.0], tw1=tlong, en=0, tstep=TSTEP_SETTLE, tmax=TSTEP_SETTLE,
                    tstop=_r(tr + 5 * TSTEP_SETTLE), tread=tr, tend=tr, tfinal=_r(tr - t["tgap"] - t["tedge"]),
                    settle=True))
    if keys is not None:
        out = [c for c in out if c["key"] in keys]
    return t, out


def stage_netlist(kit, params, cell_params, amp_netlist=None):
    """The cell, the amplifier and the stage as subckts (the bench includes them). `amp_netlist`: a
    tdi_amp subckt file to use instead of the schematic one (the extracted amplifier)."""
    sw = kit["devices"][kit["switch_n"]]["model"]
    amp = (Path(amp_netlist).read_text() if amp_netlist
           else templates.render("tdi_amp.sp.j2", kit=kit, devs=params["devices"], cap=params["cap"]))
    return "\n".join([
        templates.cell_netlist(kit, cell_params),
        amp,
        templates.render("tdi_stage.sp.j2", kit=kit, switches=params["switches"], ctdi=params["ctdi"],
                         ext=SCHEMATIC_EXT.get(sw))])


def opcap_vectors(kit):
    """(name, op vector) of the capacitances on cell 1's bottom plate."""
    dev = kit["devices"][kit["switch_n"]]
    names = OPCAP.get(dev["model"])
    if names is None:
        raise VamatchError(f"no op-point capacitance names for {dev['model']}")
    out = []
    for d in ("MS1_1", "MD1_1", "MS2A_1"):
        for key, p in names.items():
            out.append((f"{d.lower()}_{key}", dev["op"].format(name=f"stage.x{d.lower()}", param=p)))
    return out


def deck(kit, params, cell_params, corner, netlist, kind="schematic", options=OPTIONS, case_list=None):
    """The bench deck of one corner (every case of case_list, default cases(params))."""
    t, cs = cases(params) if case_list is None else case_list
    oc = opcap_vectors(kit)
    return templates.render(
        "bench_tdi_stage.sp.j2", corner=corner, netlist_kind=kind, models=ngspice.models(kit, corner),
        netlist=str(netlist), vdd=kit["vdd"], bias=cell_params["bias"], rdet=f"{RDET:g}",
        iref=f"{params['predicted']['iref_a']:g}", vref=params["inputs"]["vref"],
        cload=f"{params['inputs']['cload']:g}",
        t=t, cases=cs, raw=RAW, waves=WAVES, settle=params["inputs"]["settle"], opcap=oc,
        save=[v for _, v in oc], options=options, seed=seed(cs))


def seed(case_list):
    """The start-up operating points: per distinct current of the cases a DC run of cell 1 (one point for a
    lit current; a sweep from SEED_ZERO down to 0 A in SEED_STEPS steps for 0 A, which follows the biased
    branch), as (index j, sweep start, step, index of the point); each case gets c["seed"], the j of each
    cell's current."""
    currents = sorted({i for c in case_list for i in c["i"]}, reverse=True)
    js = {i: j for j, i in enumerate(currents)}
    for c in case_list:
        c["seed"] = [js[i] for i in c["i"]]
    pts = [(js[i], SEED_ZERO, -SEED_ZERO / SEED_STEPS, SEED_STEPS) if i == 0 else (js[i], i, 1.0, None)
           for i in currents]
    return {"currents": currents, "nodes": SEED_NODES, "points": pts, "zero_from": SEED_ZERO,
            "zero_steps": SEED_STEPS}


def hand_cp(res, n):
    """C_p of one bottom plate from the op-point capacitances, F. The plate moves from 0 (a: S2 about to
    close) to V+ (b: end of the window); a capacitance read at both ends is averaged (trapezoid of the
    charge integral). S1 (off, gate 0): its drain overlap and junction. S1's dummy (on, gate vdd, both
    terminals on the plate): its channel (intrinsic gate capacitance), both overlaps and junctions. S2a
    (on during the move): its drain-side overlap and junction, and half its channel: the channel forms
    at the island's potential, and the half released onto the plate when S2a opens leaves the island;
    it is Cg (vdd - V+ - VT), so its slope against V+ is that of a capacitance Cg / 2 (body effect left out).
    """
    def avg(d, key):
        return 0.5 * (abs(res[f"{d}_{key}_a_{n}"]) + abs(res[f"{d}_{key}_b_{n}"]))

    def at_b(d, key):
        return abs(res[f"{d}_{key}_b_{n}"])

    parts = {
        "s1": avg("ms1_1", "covd") + avg("ms1_1", "cjd"),
        "s1_dummy": avg("md1_1", "cg") + avg("md1_1", "covd") + avg("md1_1", "covs") + avg("md1_1", "cjd")
        + avg("md1_1", "cjs"),
        "s2a": at_b("ms2a_1", "covd") + at_b("ms2a_1", "cjd") + 0.5 * at_b("ms2a_1", "cg"),
    }
    return sum(parts.values()), parts


def ctdi_value(kit, params):
    c = params["ctdi"]
    return c["m"] * cap_value(kit["cap"], c["w"], c["l"])


def figures(res, kit, params, case_list):
    """Figures from the RES readings of one corner (the cases present: a planted run has a few)."""
    t, cs = case_list
    idx = {c["key"]: n for n, c in enumerate(cs)}
    v = {c["key"]: res[f"v_{n}"] for n, c in enumerate(cs)}
    n_tdi, vdd = params["inputs"]["n_tdi"], params["inputs"]["vdd"]
    ct = ctdi_value(kit, params)
    out = {
        "v_tdi_v": {k: float(x) for k, x in v.items()},
        "v_end_v": {c["key"]: float(res[f"vend_{n}"]) for n, c in enumerate(cs)},
        "supply_a": float(max(abs(res[f"isup_{n}"]) + abs(res[f"isupa_{n}"]) for n in range(len(cs)))),
        "amp_supply_a": float(max(abs(res[f"isupa_{n}"]) for n in range(len(cs)))),
        "vmax_v": float(max(res[f"vmax_{n}"] for n in range(len(cs)))),
        "vcb_min_v": float(min(res[f"vcbmin_{n}"] for n in range(len(cs)))),
        "visl_min_v": float(min(res[f"vislmin_{n}"] for n in range(len(cs)))),
        "ctdi_f": float(ct),
    }
    out["amp_supply_ok"] = bool(out["amp_supply_a"] <= AMP_MAX)
    # a zero-input cell integrates the same in every case (the same operating point): the spread of its
    # out just before its window, over the cases where it has no light
    spread = []
    for k in range(4):
        vo = [res[f"vo{k + 1}_{n}"] for n, c in enumerate(cs) if c["i"][k] == 0 and c["en"] == 1]
        if vo:
            spread.append(max(vo) - min(vo))
    out["zero_cell_spread_v"] = float(max(spread)) if spread else 0.0
    if "settle" in idx:
        s = idx["settle"]
        out["transfer"] = {"step_v": float(res[f"step_{s}"]), "final_v": float(res[f"vfin_{s}"]),
                           "settle_s": float(res[f"tsettle_{s}"]), "slew_v_per_s": float(res[f"slew_{s}"]),
                           "slew_step_v_per_s": float(res[f"slews_{s}"]),
                           "band": params["inputs"]["settle"], "tstep_s": cs[s]["tmax"]}
    if "zero" not in v:
        return out
    zero = v["zero"]
    out["offset_v"] = float(zero - cs[idx["zero"]]["vp"])
    dv = {k: x - zero for k, x in v.items() if k not in ("zero", "zero_vp", "settle")}
    out["dv_v"] = {k: float(x) for k, x in dv.items()}
    inputs, gain_at = spec.view_inputs(params)
    out["gain_error"] = {label(i): float(dv[f"four_{label(i)}"] / (4 * dv[f"one_{label(i)}"]) - 1.0)
                         for i in gain_at if f"one_{label(i)}" in dv and f"four_{label(i)}" in dv}
    ve = out["v_end_v"]        # the same at the end of the last window (S2 opened TGAP before)
    out["gain_error_end"] = {label(i): float((ve[f"four_{label(i)}"] - ve["zero"])
                                             / (4 * (ve[f"one_{label(i)}"] - ve["zero"])) - 1.0)
                             for i in gain_at if f"one_{label(i)}" in dv and f"four_{label(i)}" in dv}
    ins = [i for i in inputs if f"four_{label(i)}" in dv]
    if len(ins) > 2:
        y = np.array([dv[f"four_{label(i)}"] for i in ins])
        out["nonlinearity_v"] = float(np.max(np.abs(y - np.polyval(np.polyfit(ins, y, 1), ins))))
    imax = max(inputs)
    if f"four_{label(imax)}" in v:
        out["swing"] = {"v_tdi_max_v": float(v[f"four_{label(imax)}"]), "limit_v": vdd - HEADROOM,
                        "ok": bool(v[f"four_{label(imax)}"] < vdd - HEADROOM)}
    if "zero_vp" in v:
        dvp = cs[idx["zero_vp"]]["vp"] - cs[idx["zero"]]["vp"]
        slope = (v["zero_vp"] - zero) / dvp
        term = slope - 1.0
        out["cp_term"] = {"measured": float(term), "slope": float(slope), "ctdi_f": float(ct),
                          "cp_measured_f": float(term * ct / n_tdi),
                          # the rest of the zero-input offset: switching, the amplifier's offset
                          "offset_rest_v": float(zero - slope * cs[idx["zero"]]["vp"])}
        if cs[idx["zero"]].get("opcap"):
            cp, parts = hand_cp(res, idx["zero"])
            hand = n_tdi * cp / ct
            out["cp_term"].update({"hand": float(hand), "ratio": float(term / hand), "cp_hand_f": float(cp),
                                   "parts_f": {k: float(x) for k, x in parts.items()}})
    return out


def control_errors(text):
    """ngspice's `Error` lines of a control script, less the expected one: a settling band edge that
    v(out) never crosses (its meas keeps the value set before it)."""
    return [l.strip() for l in text.splitlines() if l.startswith("Error")
            and not re.match(r"Error: measure\s+t(hi|lo)_\d+\s+when", l)]


def read_raw(path, names=("time", "v(out)")):
    """Waveforms of one case's raw (ngspice binary), read with spicelib's RawRead."""
    from spicelib import RawRead
    r = RawRead(str(path))
    return {n: np.asarray(r.get_trace(n).get_wave(), dtype=float) for n in names}


def last_crossing(t, v, level):
    """The last time v crosses level (linear between points), or None."""
    s = np.sign(v - level)
    i = np.nonzero(s[:-1] * s[1:] < 0)[0]
    if not len(i):
        return None
    i = i[-1]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def transfer_from_raw(path, case, band):
    """The one-transfer figures from its raw, by the meas lines' definitions: the step from v(out) as S2
    closes to v(out) as it opens again (the final value), the last time v(out) leaves final +- band x step
    counted from S2 closing, the largest |dv/dt| and the largest rate in the step's direction (dv/dt of
    the quadratic through each point and its neighbours, as ngspice's deriv at dpolydegree 2)."""
    w = read_raw(path)
    t, v = w["time"], w["v(out)"]
    a, b = case["tclose"], case["tfinal"]
    vpre, vfin = float(np.interp(a, t, v)), float(np.interp(b, t, v))
    step = vfin - vpre
    m = (t >= a) & (t <= b)
    cross = [last_crossing(t[m], v[m], vfin + e * band * abs(step)) for e in (1, -1)]
    cross = [x for x in cross if x is not None]
    dvdt = np.gradient(v, t)[m]
    k = np.nonzero(m)[0]
    return {"step_v": step, "final_v": vfin, "settle_s": (max(cross) if cross else a) - a,
            "slew_v_per_s": float(np.max(np.abs(dvdt))), "slew_step_v_per_s": float(np.max(dvdt * np.sign(step))),
            "tstep_s": float(np.max(np.diff(t[k[0]:k[-1] + 1])))}


def run(kit, params, cell_params, corners, run_root, kind="schematic", options=OPTIONS, case_list=None, name="tdi",
        amp_netlist=None, netlist=None):
    """Run the bench at each corner: one run folder and one ngspice a corner, corners in parallel (never
    more workers than cores). `netlist`: the stage netlist's text to bench in place of the one rendered from
    the views. Returns {corner: figures}; each folder keeps the deck, the stage netlist, cases.json and one
    raw a case."""
    for c in corners:
        kits.corner(kit, c)
    cl = case_list or cases(params)

    def one(c):
        d = Path(run_root) / f"{name}_{kind}_{c}"
        d.mkdir(parents=True, exist_ok=True)
        net = d / "tdi_stage.sp"
        net.write_text(netlist or stage_netlist(kit, params, cell_params, amp_netlist))
        (d / "cases.json").write_text(json.dumps({"timing": cl[0], "cases": cl[1], "raw": RAW,
                                                  "ctdi_f": ctdi_value(kit, params), "params": params}, indent=1))
        out = ngspice.run(kit, deck(kit, params, cell_params, c, net.resolve(), kind, options, cl),
                          d, "bench", corner=c)
        bad = control_errors(out)
        if bad:
            raise VamatchError(f"TDI bench at {c}: ngspice control error '{bad[0]}'; run folder kept: {d}")
        res = ngspice.results(out)
        need = [f"v_{n}" for n in range(len(cl[1]))]
        if any(k not in res or np.isnan(res[k]) for k in need):
            raise VamatchError(f"TDI bench at {c} gave no readings; run folder kept: {d}")
        f = figures(res, kit, params, cl)
        f["run_dir"] = str(d)
        f["corner_probe"] = ngspice.probed(out)       # the corner proof's readings (ngspice.run)
        for n, case in enumerate(cl[1]):
            if case["settle"]:           # the one transfer again, from its raw (an independent read)
                raw = transfer_from_raw(d / RAW.format(k=n), case, params["inputs"]["settle"])
                f["transfer"]["raw"] = raw
                f["transfer"]["agree"] = bool(
                    abs(raw["settle_s"] - f["transfer"]["settle_s"]) <= raw["tstep_s"]
                    and abs(raw["slew_v_per_s"] / f["transfer"]["slew_v_per_s"] - 1) < 0.01)
        return c, f

    with ThreadPoolExecutor(workers(len(corners))) as ex:
        return dict(ex.map(one, corners))
