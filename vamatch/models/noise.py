"""Device noise: drain-current noise density of one biased transistor, the noise counterpart of the
gm/ID tables (models/gmid.py).

One ngspice process runs every point (templates/noise_device.sp.j2). A point is ONE instance of a
kit device (W, L, m), bulk on source (PMOS: source and bulk at VDD, magnitudes in the API), |VDS|
held by an ideal source whose current is the drain current. The gate source is set by a bisection
on that measured current (`op` after `op`, all points at once), so at the analyses the gate sees
an ideal voltage source: zero impedance to AC, no noise added, no servo loop in the small-signal
circuit. A current-controlled voltage source (H, 1 V/A) turns the drain current into v(n<i>);
`noise v(n<i>) vg<i>` gives its density (onoise, V/sqrt(Hz) = A/sqrt(Hz)).

Gate referral. svg = sid / gm^2 with the op's gm (the gm/ID convention). ngspice's own inoise
divides by |H(f)|^2, H the gate-to-drain transfer: the terminal gm at low frequency (SKY130's op gm
lies up to 0.7 % above it in an earlier run, not re-measured, 0.06 % (nfet) / 0.15 % (pfet) at
tests/test_noise.py's 2 uA point; IHP's equals it), gm - j w Cgd higher up, where the gate drive feeds
through Cgd and inoise falls below sid / gm^2 (1 % off from 70-160 MHz at 2 uA, from 1.4-8 MHz at
20 nA, W/L = 5/1: tests/test_noise.py's POINT and WEAK). It is returned beside svg as `svg_in`, with
`gain` = |H(f)| from an `ac` run of the same deck.

Results are read from binary raw files with spicelib's RawRead (bias.raw, plus.raw, minus.raw,
ac.raw, noise<i>.raw in the run folder)."""
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

from vamatch import VamatchError, kits, spec, templates
from vamatch.benches import ngspice

K_B = 1.380649e-23          # J/K
TEMP_C = 27.0               # ngspice's default temperature, set explicitly in the deck
GMIN = 1e-15                # as every bench (README: GMIN across junctions is pA at volts)
STEPS = 40                  # bisection steps on |VGS|: VDD / 2^40 ~ 3e-12 V
DV = 1e-3                   # V, the finite-difference step of gm
OP = ("gm", "gds", "id")    # op-point vectors read per point
ID_TOL = 1e-3               # the bisection lands within ~1e-9 of ID; a miss this large means out of range


def temp_k():
    return TEMP_C + 273.15


def _points(kit, points, ops=()):
    vdd = kit["vdd"]
    out = []
    for i, p in enumerate(points, start=1):
        d = kits.device(kit, p["dev"])
        try:
            w, l, m = float(p["w"]), float(p["l"]), int(p.get("m", 1))
            ids, vds = float(p["id"]), float(p["vds"])
        except (KeyError, TypeError, ValueError) as e:
            raise VamatchError(f"noise point {i}: need dev, w, l, m, id, vds ({e}): {p}") from None
        if not (w > 0 and l > 0 and m >= 1 and ids > 0 and 0 < vds <= vdd):
            raise VamatchError(f"noise point {i}: need W, L > 0, m >= 1, ID > 0 and 0 < |VDS| <= {vdd} V: {p}")
        pmos = d["type"] == "p"
        name = f"m{i}"
        op = {q: d["op"].format(name=name, param=d.get("op_names", {}).get(q, q)) for q in OP + tuple(ops)}
        out.append(dict(dev=p["dev"], w=w, l=l, m=m, id=ids, vds=vds, sign=-1 if pmos else 1,
                        vs=vdd if pmos else 0.0, op=op,
                        inst=d["inst"].format(name=name, d=f"d{i}", g=f"g{i}", s=f"s{i}", b=f"s{i}",
                                              w=w, l=l, m=m)))
    return out


def deck(kit, points, corner="tt", fmin=1e3, fmax=1e9, ppd=20):
    """The deck of every point at one corner (points as prepared by _points)."""
    saves = []
    for i, p in enumerate(points, start=1):
        saves += [f"vd{i}#branch"] + list(p["op"].values())
    return templates.render(
        "noise_device.sp.j2", corner=corner, models=ngspice.models(kit, corner), points=points,
        saves=saves, vmax=kit["vdd"], steps=STEPS, dv=DV, gmin=GMIN, temp_c=TEMP_C,
        fmin=f"{fmin:g}", fmax=f"{fmax:g}", ppd=int(ppd))


def _wave(path):
    raw = RawRead(str(path), verbose=False)
    # ngspice writes some vectors as v(...) or i(...) by their type, a branch as i(vd1) or vd1#branch
    return {re.sub(r"^[vi]\((.*)\)$|^(.*)#branch$", lambda m: m[1] or m[2], n.lower()): np.asarray(raw.get_wave(n))
            for n in raw.get_trace_names()}


def _scalar(wave, name):
    return float(np.real(wave[name.lower()][0]))


def _run_dir(kit, corner):
    """A fresh numbered folder under $VAMATCH_RUNS (default ./runs), as flow.new_run makes them."""
    return spec.fresh_run(f"noise_{kit['name']}_{corner}")


def device_noise(kit, points, corner="tt", run_dir=None, fmin=1e3, fmax=1e9, ppd=20, ops=()):
    """Drain-current noise of each point (dicts dev, w [um], l [um], m, id [A], vds [V], magnitudes),
    all in ONE ngspice process, `ppd` points a decade from fmin to fmax.

    Per point: f [Hz], sid [A^2/Hz], svg = sid / gm^2 [V^2/Hz], gm, gds [S], vgs [V] and id [A]
    (the drain terminal's current) as measured, magnitudes. Beside them: gm_fd (finite difference of
    the terminal current over |VGS| +- DV), id_op (the model's own channel current), gain (|i_d / v_g|
    from `ac`, A/V), svg_in (ngspice's inoise^2 = sid / gain^2: includes the Cgd feed-through) and
    op: {name: value} of any extra op-point parameters asked for in `ops` (e.g. PSP's sid, fknee).
    The run folder (default: a numbered one under $VAMATCH_RUNS) keeps the deck, log and raws."""
    kits.corner(kit, corner)
    if not points:
        return []
    if not (0 < fmin < fmax) or int(ppd) < 1:
        raise VamatchError(f"noise sweep needs 0 < fmin < fmax and ppd >= 1 (got {fmin}, {fmax}, {ppd})")
    pts = _points(kit, points, ops)
    run_dir = Path(run_dir).resolve() if run_dir else _run_dir(kit, corner)
    for f in run_dir.glob("*.raw") if run_dir.exists() else []:
        f.unlink()                  # a re-used folder never hands back an old run's results
    ngspice.run(kit, deck(kit, pts, corner, fmin, fmax, ppd), run_dir, "noise", corner=corner)
    try:
        bias, plus, minus, ac = (_wave(run_dir / f"{t}.raw") for t in ("bias", "plus", "minus", "ac"))
        fa = np.abs(np.real(ac["frequency"]))
        out = []
        for i, p in enumerate(pts, start=1):
            nz = _wave(run_dir / f"noise{i}.raw")
            op = {q: abs(_scalar(bias, v)) for q, v in p["op"].items()}
            meas = abs(_scalar(bias, f"vd{i}"))
            ip, im = (abs(_scalar(w, f"vd{i}")) for w in (plus, minus))
            vp, vm = (_scalar(w, f"vgs_{i}") for w in (plus, minus))
            f = np.abs(np.real(nz["frequency"]))
            sid = np.real(nz["onoise_spectrum"]) ** 2
            svg_in = np.real(nz["inoise_spectrum"]) ** 2
            if len(fa) != len(f) or not np.allclose(fa, f, rtol=1e-9):
                raise VamatchError(f"ac and noise frequencies differ; run folder kept: {run_dir}")
            if abs(meas - p["id"]) > ID_TOL * p["id"]:
                raise VamatchError(f"noise point {i} ({p['dev']} W={p['w']:g} L={p['l']:g} m={p['m']}): "
                                   f"|ID| {p['id']:g} A not reached within |VGS| <= {kit['vdd']} V at "
                                   f"|VDS| = {p['vds']:g} V (got {meas:g} A); run folder kept: {run_dir}")
            out.append(dict(f=f, sid=sid, svg=sid / op["gm"] ** 2, gm=op["gm"], gds=op["gds"],
                            vgs=_scalar(bias, f"vgs_{i}"), id=meas, id_op=op["id"],
                            gm_fd=(ip - im) / (vp - vm), gain=np.abs(ac[f"n{i}"]), svg_in=svg_in,
                            op={q: op[q] for q in ops}))
    except (KeyError, IndexError, FileNotFoundError) as e:
        raise VamatchError(f"noise run: missing result ({e}); run folder kept: {run_dir}") from e
    return out


def fit(res):
    """Per point of device_noise: white [A^2/Hz], kf_corner_hz, gamma = white / (4 k T gm), and
    f_white (where the floor lies), slope_db_dec (the steepest one-decade slope below the corner:
    -10 for 1/f; None without a full decade of flicker in the sweep).

    white is the floor of the spectrum (its minimum): flicker falls into it from below, and the
    density rises out of it again near 1 GHz on both kits (IHP +10 % (nmos) / +26 % (pmos) from 100 MHz
    to 1 GHz at 2 uA, tests/test_noise.py's point; the cause is not traced). The corner is where the
    flicker part equals it, sid = 2 white (log-log interpolation below the floor); None when sid lies
    below 2 white already at fmin."""
    out = []
    for r in res:
        f, s = np.asarray(r["f"]), np.asarray(r["sid"])
        j = int(np.argmin(s))
        white = float(s[j])
        corner = None
        low = np.nonzero(s[:j + 1] >= 2 * white)[0]
        if len(low):
            k = int(low[-1])            # last point at or above 2 white; the next is below
            x = np.log(f[k:k + 2])
            y = np.log(s[k:k + 2])
            corner = float(np.exp(np.interp(np.log(2 * white), y[::-1], x[::-1])))
        slope = None
        if corner is not None:
            dec = decade_slopes(f, s)
            sel = [d for fa, d in dec if fa * 10 <= corner * (1 + 1e-9)]
            slope = min(sel) if sel else None
        out.append(dict(white=white, kf_corner_hz=corner, gamma=white / (4 * K_B * temp_k() * r["gm"]),
                        f_white=float(f[j]), slope_db_dec=slope))
    return out


def decade_slopes(f, s):
    """[(f_a, dB/decade from f_a to 10 f_a)] wherever the sweep holds 10 f_a (log-log interpolation)."""
    lf, ls = np.log10(np.asarray(f)), 10 * np.log10(np.asarray(s))
    return [(float(10 ** a), float(np.interp(a + 1, lf, ls) - b)) for a, b in zip(lf, ls) if a + 1 <= lf[-1] + 1e-9]


def box(f, tint):
    """|H(f)|^2 of an integration over tint (charge per ampere, C^2/A^2): tint^2 sinc^2(f tint). A current
    noise density S_i [A^2/Hz] through it integrates to the window's charge variance [C^2]."""
    return (tint * np.sinc(np.asarray(f) * tint)) ** 2


def integral(f, s, fmin=None, fmax=None):
    """Integral of a density s over f on a log-spaced sweep (trapezoids in ln f: s f dln f), between fmin and
    fmax (the sweep's ends by default; a limit inside the sweep interpolates the point in log-log)."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    lo = f[0] if fmin is None else fmin
    hi = f[-1] if fmax is None else fmax
    if not (f[0] * (1 - 1e-9) <= lo < hi <= f[-1] * (1 + 1e-9)):
        raise VamatchError(f"integral from {lo:g} to {hi:g} Hz outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    lf, ls = np.log(f), np.log(np.maximum(s, 1e-300))
    x = np.concatenate(([np.log(lo)], lf[(lf > np.log(lo)) & (lf < np.log(hi))], [np.log(hi)]))
    y = np.exp(np.interp(x, lf, ls)) * np.exp(x)
    return float(np.trapezoid(y, x))
