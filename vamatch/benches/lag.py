"""The input loop's lag (issue 13, stretch row `lag`): how much of a photocurrent step one unit cell misses in
the first frame after it.

With the detector's 1 MOhm shunt the CMI cell's loop (MN1/MN2 and the PMOS mirror) carries the photocurrent
itself: at 1.2 nA its bandwidth is 150-270 Hz (reports/<kit>/noise.md; rising with the current to a power of
1.65-1.8 in weak inversion: the loop's gm and its gain gm Rdet both follow the current), so a scanning array
smears what its input cannot follow in one frame.

One deck a corner (templates/bench_lag.sp.j2, one ngspice process, one thread):
- ac at 0, 1.2, 12.3 and 55 nA (reset open, out held at mid swing): i_out / i_det and its -3 dB frequency,
  the loop's bandwidth; the operating point of each level (DC runs first) guides the transients' start-up;
- periodic frames in one transient a case: reset TRESET (the channel's: its cells reset until T0), integrate
  tint, v(out) sampled at the frame's end; the photocurrent steps at a frame's start (the start of its reset):
  case `updown` 1.2 -> 12.3 nA after PRE frames, UP frames later back to 1.2 nA, then DOWN frames; case `zero`
  0 -> 1.2 nA after PRE frames, then ZERO frames. Each case starts from the DC operating point of its first
  level, so its first PRE frames read the same (the settled frame before the step).
- lag = 1 - (V_first - V_before) / (V_settled - V_before) of each step, V the sample at the end of a frame's
  integration: V_before of the frame before the step, V_first of the frame the step starts, V_settled of the
  segment's last frame.

Hand check (single pole): a pole f leaves exp(-2 pi f t) of the step missing t after it; over the first window
(TRESET to TRESET + tint after the step) the missing share of the integrated charge is
(tau / tint) exp(-TRESET / tau) (1 - exp(-tint / tau)), tau = 1 / (2 pi f). The pole taken is the loop's
bandwidth at the step's smaller current (the slower end). It holds the rising steps, which start slow; a falling
step moves most of its way while the loop is still fast, so it misses less than that estimate and more than the
one at the faster end's pole (`hand_fast_pct`). From zero light the loop carries only V(det)/Rdet (33-87 pA,
reports/<kit>/unit_cell.md; under 1.4 Hz, reports/<kit>/noise.md): 0 -> 1.2 nA misses the whole first frame and
wakes up over more than the 350 frames it is run (`frames_to` None).
"""
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vamatch import VamatchError, kits, spec, templates
from vamatch.benches import cell, channel, ngspice, tdi_stage
from vamatch.benches.cell import label, workers

_BENCH = spec.bench()
RDET = _BENCH["rdet"]
LEVELS = [0.0, 1.2e-9, 12.3e-9, 55e-9]     # the loop's bandwidth at each
LO, HI = 1.2e-9, 12.3e-9                   # the steps: LO -> HI, back, 0 -> LO (the spec row's text)
TRESET = tdi_stage.T0                      # reset at a frame's start: the channel's cells reset until T0
TEDGE = cell.TEDGE                         # reset and photocurrent edges
PRE = 3                                    # frames before the first step (settled from the DC start)
UP = 60                                    # frames after LO -> HI (the noise-sized loop, this bench at tt:
                                           # 99 % in 19 frames on SKY130, 13 on IHP)
DOWN = 300                                 # frames after HI -> LO: the tail goes with LO's pole (this bench
                                           # at tt: 99 % in 157 frames on SKY130, 95 on IHP)
ZERO = 350                                 # 0 -> LO: the dark loop wakes up over thousands of frames with issue
                                           # 13's cell (half the step after 2000 on SKY130 tt in an earlier long
                                           # run, not re-measured): the settled level is the DC-started one, and
                                           # frames_to reads None past the segment
TMAX = 1e-6                                # largest time step (against 100 ns, an earlier run: lags within
                                           # 0.03 points, 30 % faster)
OPTIONS = channel.OPTIONS                  # the channel's tolerances
FMIN, FMAX, PPD = 0.01, 1e9, 20            # ac sweep, Hz (the loop at zero light: 0.3-1.4 Hz, reports/<kit>/noise.md)
RCLOSE = 1.0                               # Rhold in the ac: out held at mid swing (the cascode: GOhm)
ROPEN = channel.OPEN                       # Rhold in the transient: out free (1 fA at a volt)
AC_RAW = "ac_{k}.raw"
TRAN_RAW = "lag_{k}.raw"


def step_key(a, b):
    return f"{label(a)}->{label(b)}"


def frame(params):
    """The frame: reset TRESET, then tint of integration."""
    return TRESET + params["inputs"]["tint"]


def cases(params):
    """The transients: key, the three levels (ia; ib from frame PRE; ic from frame n2), frame count and the
    steps as (key, first frame after the step, last frame of its segment, from, to)."""
    r = tdi_stage._r
    tf = frame(params)
    n2 = PRE + UP
    out = [dict(key="updown", ia=LO, ib=HI, ic=LO, n2=n2, frames=n2 + DOWN,
                steps=[(step_key(LO, HI), PRE, n2 - 1, LO, HI), (step_key(HI, LO), n2, n2 + DOWN - 1, HI, LO)]),
           dict(key="zero", ia=0.0, ib=LO, ic=LO, n2=PRE + ZERO + 1, frames=PRE + ZERO,
                steps=[(step_key(0.0, LO), PRE, PRE + ZERO - 1, 0.0, LO)])]
    for c in out:
        c["t2"], c["t2e"] = r(c["n2"] * tf), r(c["n2"] * tf + TEDGE)
        c["samples"] = [r((k + 1) * tf) for k in range(c["frames"])]
        c["tstop"] = r(c["frames"] * tf + 2 * TMAX)     # meas at the stop time itself is out of interval
    return out


def resets(frames, tf, vdd):
    """pwl of rst and rstb: rst rises at each frame's start (the previous frame's sample) and has fallen by
    TRESET after it; high from t = 0 (the operating point is solved in reset)."""
    r = tdi_stage._r
    rst, rstb = [(0.0, vdd)], [(0.0, 0.0)]
    for k in range(frames + 1):
        t = k * tf
        if k:
            rst += [(t, 0.0), (t + TEDGE, vdd)]
            rstb += [(t, vdd), (t + TEDGE, 0.0)]
        rst += [(t + TRESET - TEDGE, vdd), (t + TRESET, 0.0)]
        rstb += [(t + TRESET - TEDGE, 0.0), (t + TRESET, vdd)]
    return [" ".join(f"{r(t):.12g} {v:g}" for t, v in w) for w in (rst, rstb)]     # ms: 6 digits lose the 5 ns edges


def mid_swing(params):
    """Half the output's swing: the largest input over tint on C_int."""
    i = params["inputs"]
    return tdi_stage._r(max(i["iin"]) * i["tint"] / i["cint"] / 2)


def deck(kit, params, netlist, corner):
    tf = frame(params)
    cl = cases(params)
    rst, rstb = resets(max(c["frames"] for c in cl), tf, kit["vdd"])
    return templates.render(
        "bench_lag.sp.j2", corner=corner, models=ngspice.models(kit, corner), netlist=str(netlist),
        vdd=kit["vdd"], bias=params["bias"], rdet=f"{RDET:g}", vmid=mid_swing(params),
        cpar=params["predicted"].get("cout_parasitic_f", 0.0), options=OPTIONS,
        rclose=f"{RCLOSE:g}", ropen=f"{ROPEN:g}", fmin=f"{FMIN:g}", fmax=f"{FMAX:g}", ppd=PPD,
        frame=f"{tf:g}", treset=f"{TRESET:g}", tedge=f"{TEDGE:g}", tint=f"{params['inputs']['tint']:g}",
        pre=PRE, rst=rst, rstb=rstb, t1=f"{tdi_stage._r(PRE * tf):g}", t1e=f"{tdi_stage._r(PRE * tf + TEDGE):g}",
        nodes=tdi_stage.SEED_NODES, levels=LEVELS, seed_zero=f"{tdi_stage.SEED_ZERO:g}",
        seed_steps=tdi_stage.SEED_STEPS, seed_step=f"{-tdi_stage.SEED_ZERO / tdi_stage.SEED_STEPS:g}", cases=cl, tstep=f"{TMAX:g}", tmax=f"{TMAX:g}",
        ac_raw=AC_RAW, tran_raw=TRAN_RAW)


def missing(f, tint, treset=TRESET):
    """Single pole f: the share of a step missing from the first window (TRESET to TRESET + tint after it),
    and at the window's start (exp(-2 pi f TRESET))."""
    tau = 1.0 / (2 * np.pi * f)
    return float(tau / tint * np.exp(-treset / tau) * -np.expm1(-tint / tau)), float(np.exp(-treset / tau))


def figures(res, params):
    """A corner's figures from the RES readings."""
    tint, cint = params["inputs"]["tint"], params["inputs"]["cint"]
    bw = {label(i): float(res[f"f3_{j}"]) for j, i in enumerate(LEVELS)}
    out = {"bandwidth_hz": bw,
           "dc_gain": {label(i): float(res[f"m0_{j}"]) for j, i in enumerate(LEVELS)},
           "vdet_v": {label(i): float(res[f"s_det_{j}"]) for j, i in enumerate(LEVELS)},
           "lag_pct": {}, "hand_pct": {}, "hand_start_pct": {}, "hand_pole_hz": {}, "dv_v": {}, "dv_hand_v": {},
           "v_frames_v": {}, "residual_pct": {}, "frames": {}, "frames_to": {}, "hand_fast_pct": {}}
    steady = {}
    for k, c in enumerate(cases(params)):
        v = [res[f"v_{k}_{n}"] for n in range(c["frames"])]
        out["v_frames_v"][c["key"]] = v
        steady.setdefault(c["ia"], v[PRE - 1])      # a DC-started level, settled
        for key, first, last, a, b in c["steps"]:
            # the settled level: the same level started from its DC operating point where a case starts there
            # (a dark loop wakes up over more frames than a case can afford), else the segment's last frame
            before = v[first - 1]
            dv = (steady[b] if b in steady else v[last]) - before
            out["lag_pct"][key] = float(100 * (1 - (v[first] - before) / dv))
            out["dv_v"][key] = float(dv)
            out["dv_hand_v"][key] = float((b - a) * tint / cint)
            out["frames"][key] = last - first + 1
            f = min(bw[label(a)], bw[label(b)])
            m, m0 = missing(f, tint)
            out["hand_pole_hz"][key], out["hand_pct"][key], out["hand_start_pct"][key] = f, 100 * m, 100 * m0
            # the pole of the faster end: a first-order loop whose pole follows its current lies between the two
            out["hand_fast_pct"][key] = 100 * missing(max(bw[label(a)], bw[label(b)]), tint)[0]
            # frames (counted from the first after the step) until the frame holds 50 / 90 / 99 % of the step
            done = (np.array(v[first:last + 1]) - before) / dv
            out["frames_to"][key] = {p: int(np.argmax(done >= p / 100) + 1) if np.any(done >= p / 100) else None
                                     for p in (50, 90, 99)}
            # the segment's last frame against the same level started from its DC operating point (the
            # levels that start a case; HI starts none)
            out["residual_pct"][key] = float(100 * (v[last] - steady[b]) / dv) if b in steady else None
    v, w = spec.pick(out["lag_pct"], "max")          # a step not read: NaN, every limit fails
    out["worst"] = {"step": w, "lag_pct": v}
    return out


def run(kit, params, corners, run_dir):
    """The bench at each corner (one run folder and one ngspice a corner):
    {corner: {"lag_pct": {step: %}, "bandwidth_hz": {current: Hz}, ...}}."""
    for c in corners:
        kits.corner(kit, c)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    net = run_dir / "cmi_cell.sp"
    net.write_text(templates.cell_netlist(kit, params))

    def one(c):
        d = run_dir / c
        out = ngspice.run(kit, deck(kit, params, net.resolve(), c), d, "lag", corner=c)
        res = ngspice.results(out)
        err = [l for l in out.splitlines() if l.startswith("Error")]
        if err:             # a lost .nodeset value or a failed meas: not a reading to trust
            raise VamatchError(f"lag bench at {c}: ngspice said '{err[0].strip()}'; run folder kept: {d}")
        need = [f"f3_{j}" for j in range(len(LEVELS))] + [f"v_{k}_{n}" for k, cs in enumerate(cases(params))
                                                         for n in range(cs["frames"])]
        bad = [n for n in need if n not in res or np.isnan(res[n])]
        if bad:
            raise VamatchError(f"lag bench at {c} gave no reading {bad[0]}; run folder kept: {d}")
        (d / "cases.json").write_text(json.dumps({"frame": frame(params), "treset": TRESET, "tedge": TEDGE,
                                                  "levels": LEVELS, "cases": cases(params)}, indent=1))
        return c, figures(res, params) | {"corner_probe": ngspice.probed(out)}   # the corner proof (ngspice.run)

    with ThreadPoolExecutor(workers(len(corners))) as ex:
        return dict(ex.map(one, corners))


def values(figs):
    """("lag", the largest lag of the steps and corners in %, detail) for spec.record."""
    _, c = spec.pick({k: f["worst"]["lag_pct"] for k, f in figs.items()}, "max")
    detail = {"worst": dict(figs[c]["worst"], corner=c),
              "lag_pct": {k: f["lag_pct"] for k, f in figs.items()},
              "bandwidth_hz": {k: f["bandwidth_hz"] for k, f in figs.items()},
              "hand_pct": {k: f["hand_pct"] for k, f in figs.items()},
              "frames_to": {k: f["frames_to"] for k, f in figs.items()},
              "frames": figs[c]["frames"]}
    return "lag", figs[c]["worst"]["lag_pct"], detail
