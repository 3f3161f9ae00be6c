"""The unit-cell transient bench: integrated voltage, gain error, nonlinearity, supply current."""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vamatch import VamatchError, kits, spec, templates
from vamatch.benches import ngspice

_BENCH = spec.bench()                         # the table's bench section (spec/table.yaml)
RDET = _BENCH["rdet"]                         # detector shunt resistance, Ohm
SETTLE = 5                                    # start reading 5 edge times after reset opens
TEDGE = 10e-9                                 # reset edge time
RAW = "bench_{k}.raw"                         # waveform of input k (0 = zero current), beside the deck


def cores():
    """Cores this process may run on (its affinity mask, not the machine's count)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:                    # no affinity call on this OS
        return os.cpu_count() or 1


def workers(n):
    """Share the cores: never more workers than jobs or than cores."""
    return max(1, min(n, cores()))


def window(params, tedge=TEDGE):
    """The integration window the bench reads: tint less the SETTLE edge times after reset opens."""
    return params["inputs"]["tint"] - SETTLE * tedge


def deck(kit, params, netlist, corner, kind="schematic", inputs=None, t0=1e-6, tedge=TEDGE):
    tint = params["inputs"]["tint"]
    inputs = spec.view_inputs(params)[0] if inputs is None else inputs
    return templates.render(
        "bench_cell.sp.j2", corner=corner, netlist_kind=kind, models=ngspice.models(kit, corner),
        netlist=str(netlist), vdd=kit["vdd"], bias=params["bias"], rdet=f"{RDET:g}",
        cpar=params["predicted"].get("cout_parasitic_f", 0.0) if kind == "schematic" else 0.0,
        t0=t0, tedge=tedge, tint=tint, ts=t0 + SETTLE * tedge, tstep=tint / 1000, currents=[0.0] + list(inputs),
        raw=RAW)


def label(i):
    """A current as the figures key it: 0, 1.2n, 12.3n ..."""
    return f"{i * 1e9:g}n" if i else "0"


def figures(res, params, inputs=None, tedge=TEDGE):
    """Figures from the raw readings. The integrated voltage is v(out) at the end of the
    window minus v(out) just after reset opens (so the switch's charge step is not signal),
    held against I * window / C. The zero-current run gives the cell's own output offset.
    The gain-error row's figure (`gain_error_mid`) is at the middle one of spec.gain_inputs of the
    cell's range (12.3 nA for the table's), `gain_error_mid_at` names it."""
    ins, gain_at = spec.view_inputs(params)
    inputs, mid = ins if inputs is None else inputs, gain_at[1]
    if mid not in inputs:
        raise VamatchError(f"cell bench: the gain error's input {label(mid)}A is not among the bench inputs")
    cint = params["inputs"]["cint"]
    win = window(params, tedge)
    v0 = res["v_0"]
    i = np.array(inputs)
    v = np.array([res[f"v_{k + 1}"] - res[f"vs_{k + 1}"] for k in range(len(inputs))])
    ideal = i * win / cint
    gain_err = v / ideal - 1.0
    fit = np.polyfit(i, v, 1)
    inl = np.max(np.abs(v - np.polyval(fit, i)))
    isup = max(abs(res[f"isup_{k}"]) for k in range(len(inputs) + 1))
    return {
        "v0_v": float(v0),
        "vint_v": [float(x) for x in v],
        "inject_v": float(res["vs_0"]),
        "gain_error": {label(x): float(g) for x, g in zip(inputs, gain_err)},
        "gain_error_mid": float(gain_err[list(inputs).index(mid)]),
        "gain_error_mid_at": label(mid),
        "nonlinearity_v": float(inl),
        "supply_a": float(isup),
        # V(det) at zero light and at each input: the detector's bias. At the end of reset it is the
        # loop's operating point (systematic); at the end of the window the out ramp's coupling into
        # g and det adds C dV/dt, a term in proportion to the signal that the gain error holds
        "det_bias_v": {label(x): float(res[f"vdet_{k}"]) for k, x in enumerate([0.0] + list(inputs))},
        "det_bias_end_v": {label(x): float(res[f"vdete_{k}"]) for k, x in enumerate([0.0] + list(inputs))},
    }


def run(kit, params, netlist, corners, run_root, kind="schematic"):
    """Run the bench at each corner (one run folder and one ngspice a corner, in parallel)."""
    for c in corners:
        kits.corner(kit, c)
    netlist = Path(netlist).resolve()
    if not netlist.exists():
        raise VamatchError(f"netlist not found: {netlist}")

    def one(c):
        out = ngspice.run(kit, deck(kit, params, netlist, c, kind), Path(run_root) / f"{kind}_{c}", "bench", corner=c)
        res = ngspice.results(out)
        if "v_0" not in res or any(np.isnan(v) for v in res.values()):
            raise VamatchError(f"bench at {c} gave no readings; run folder kept: {Path(run_root) / f'{kind}_{c}'}")
        # the corner proof's readings (ngspice.run: the kit's devices at fixed bias under this deck's models)
        return c, figures(res, params) | {"corner_probe": ngspice.probed(out)}

    with ThreadPoolExecutor(workers(len(corners))) as ex:
        return dict(ex.map(one, corners))
