"""The input loop's noise: an ngspice .noise bench of the CMI cell with its detector shunt (issue 13).

One ngspice process a corner (templates/bench_cell_noise.sp.j2) runs every current by alterparam + reset:
op, ac (|i_out / i_det|: the loop's bandwidth) and .noise of the output current with the shunt noiseless
(the cell's own noise) and noisy (the shunt's 4kT/R as the loop passes it). The cell sits in its
integration state, `out` held at mid-swing by a 0 V source whose current is the output.

Figures (figures()): the output charge noise over the integration window, Q_cell^2 = integral of
S_iout(f) |H_tint(f)|^2 from fmin (1 Hz for the spec's row; others asked, e.g. 1/T of a transient of span
T), in electrons; the loop's -3 dB bandwidth; the detector's own noise over the same window, by hand
(2qI + 4kT/R) tint / 2 and from .noise (the shunt's share of the noisy run, with the photocurrent's shot
noise 2qI through the same transfer), reported beside Q_cell, never added to it."""
import math
from pathlib import Path

import numpy as np
from spicelib import RawRead

from vamatch import VamatchError, kits, spec, templates
from vamatch.benches import ngspice
from vamatch.models import noise

_BENCH = spec.bench()
INPUTS = [0.0] + list(_BENCH["inputs"])     # zero input and the table's bench inputs, A
RDET = _BENCH["rdet"]                       # the detector's shunt, Ohm
TINT = _BENCH["tint"]                       # the integration window, s
Q, K_B = spec.Q, noise.K_B
FNOISE, FAC, FMAX, PPD = 1.0, 1e-3, 1e8, 40  # .noise from the row's 1 Hz; ac lower (zero input's loop: Hz)
FINE_PPD = 400                              # the window's grid: 0.6 of a sinc^2 period at 100 / tint
SPAN = 40 * 15e-6                           # the transient's span T (40 frames of 15 us): fmin = 1 / T
FMINS = (1.0, 10.0, 1 / SPAN)
LOOP = ("MN1", "MN2", "MP1", "MP2", "MP3", "MN1C", "MN2C", "MP1C", "MP2C", "MP3C")
# op-point names of the loop's values, by model (BSIM4 on SKY130, PSP on IHP): gmb the body
# transconductance, csb the intrinsic source-bulk and cj the source junction capacitance
_BSIM4 = dict(id="id", gm="gm", gmb="gmbs", gds="gds", vds="vds", cgg="cgg", cgs="cgs", csb="csb", cj="capbs")
_PSP = dict(id="ids", gm="gm", gmb="gmb", gds="gds", vds="vds", cgg="cgg", cgs="cgs", csb="csb", cj="cjs")
OPNAMES = {"sky130_fd_pr__nfet_g5v0d10v5": _BSIM4, "sky130_fd_pr__pfet_g5v0d10v5": _BSIM4,
           "sg13_hv_nmos": _PSP, "sg13_hv_pmos": _PSP}


def label(i):
    """A current as the figures key it: 0, 1.2n, 12.3n ..."""
    return f"{i * 1e9:g}n" if i else "0"


def op_vectors(kit, params):
    """{(device, quantity): op vector} of the loop's devices inside the bench's Xcell."""
    out = {}
    for name in LOOP:
        d = kit["devices"][params["devices"][name]["dev"]]
        names = OPNAMES.get(d["model"])
        if names is None:
            raise VamatchError(f"cell noise: no op-point names for model {d['model']}")
        for q, p in names.items():
            out[(name, q)] = d["op"].format(name=f"cell.x{name.lower()}", param=p).lower()
    return out


def vout_mid(params):
    """Mid-swing of out: half the integrated swing the sizing allows."""
    return round(params["predicted"]["vout_max_v"] / 2, 3)


def deck(kit, params, corner, netlist, currents=INPUTS, ppd=PPD):
    return templates.render(
        "bench_cell_noise.sp.j2", corner=corner, models=ngspice.models(kit, corner), netlist=str(netlist),
        vdd=kit["vdd"], bias=params["bias"], rdet=f"{RDET:g}", vout=vout_mid(params), temp_c=noise.TEMP_C,
        saves=sorted(set(op_vectors(kit, params).values())), currents=[f"{i:g}" for i in currents],
        ppd=int(ppd), fac=f"{FAC:g}", fnoise=f"{FNOISE:g}", fmax=f"{FMAX:g}")


def _wave(path):
    r = RawRead(str(path), verbose=False)
    return {n.lower(): np.asarray(r.get_wave(n)) for n in r.get_trace_names()}


def read(kit, params, run_dir, k):
    """The raw files of current k: f [Hz], s_out / s_noisy [A^2/Hz] (the output current noise with the shunt
    quiet / noisy), s_in [A^2/Hz] (input-referred), fa [Hz] and h (complex i_out / i_det) from ac, v_det [V],
    i_out [A] and op {device: {quantity: magnitude}}."""
    run_dir = Path(run_dir)
    try:
        op, ac, nz, ny = (_wave(run_dir / f"{t}_{k}.raw") for t in ("op", "ac", "noise", "noisy"))
        f = np.abs(np.real(nz["frequency"]))
        if not np.allclose(np.abs(np.real(ny["frequency"])), f, rtol=1e-9):
            raise VamatchError(f"cell noise: the quiet and noisy sweeps differ; run folder kept: {run_dir}")
        dev = {}
        for (name, q), v in op_vectors(kit, params).items():
            dev.setdefault(name, {})[q] = abs(float(np.real(op[v][0])))
        return dict(f=f, s_out=np.real(nz["onoise_spectrum"]) ** 2, s_noisy=np.real(ny["onoise_spectrum"]) ** 2,
                    s_in=np.real(nz["inoise_spectrum"]) ** 2, fa=np.abs(np.real(ac["frequency"])), h=ac["v(nout)"],
                    v_det=float(np.real(op["v(det)"][0])), i_out=abs(float(np.real(op["v(nout)"][0]))), op=dev)
    except (KeyError, IndexError, FileNotFoundError) as e:
        raise VamatchError(f"cell noise: missing result ({e}); run folder kept: {run_dir}") from e


def window_q2(f, s, tint=TINT, fmin=FNOISE, fmax=None):
    """Charge variance [C^2] of a current noise density s [A^2/Hz] on the log sweep f through an integration
    over tint: integral of s |H|^2, |H|^2 = tint^2 sinc^2(f tint) (models/noise.box). The sweep's grid is too
    coarse for sinc^2 above 1 / tint (its period): s is interpolated in log-log onto FINE_PPD points a
    decade and the window taken exactly there (noise.integral)."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    hi = f[-1] if fmax is None else fmax
    if not (f[0] * (1 - 1e-9) <= fmin < hi <= f[-1] * (1 + 1e-9)):
        raise VamatchError(f"window from {fmin:g} to {hi:g} Hz outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    n = max(2, int(math.ceil(math.log10(hi / fmin) * FINE_PPD)) + 1)
    ff = np.geomspace(fmin, hi, n)
    sf = np.exp(np.interp(np.log(ff), np.log(f), np.log(np.maximum(s, 1e-300))))
    return noise.integral(ff, sf * noise.box(ff, tint))


def electrons(q2):
    return math.sqrt(max(q2, 0.0)) / Q


def bandwidth(fa, h):
    """-3 dB frequency of |h| against its value at the sweep's lowest frequency (log interpolation); None
    when it does not fall that far in the sweep."""
    m = np.abs(h)
    ref = m[0] / math.sqrt(2)
    below = np.nonzero(m < ref)[0]
    if not len(below) or below[0] == 0:
        return None
    i = below[0]
    x = (math.log(ref) - math.log(m[i - 1])) / (math.log(m[i]) - math.log(m[i - 1]))
    return float(math.exp(math.log(fa[i - 1]) + x * (math.log(fa[i]) - math.log(fa[i - 1]))))


def detector_hand(i, tint=TINT, rdet=RDET, temp_k=None):
    """The detector's own noise over the window by hand [e-]: white 2qI + 4kT/R through the box, S tint / 2."""
    t = temp_k or noise.temp_k()
    return math.sqrt((2 * Q * i + 4 * K_B * t / rdet) * tint / 2) / Q


def figures(r, i, tint=TINT, fmins=FMINS):
    """One current's figures from read(): q_e {fmin: Q_cell [e-]} (the cell's own output charge noise), bw_hz,
    h0 (|i_out / i_det| at the ac sweep's start), det_hand_e and det_e (the detector's own noise through the
    window: by hand, and from .noise: the shunt's share of the noisy run plus 2qI through the same transfer,
    from 1 Hz), det_shunt_ratio (the shunt's share at the sweep's start against 4kT/R |h|^2: 1 when the
    noisy run holds the shunt's thermal noise as ac has it), density_1hz / density_10khz [A/rtHz]."""
    f, s = r["f"], r["s_out"]
    shunt = np.maximum(r["s_noisy"] - s, 0.0)
    fourktr = 4 * K_B * noise.temp_k() / RDET
    det = shunt * (1 + 2 * Q * i / fourktr)
    h2 = np.interp(np.log(f[0]), np.log(r["fa"]), np.abs(r["h"]) ** 2)
    return {
        "q_e": {f"{fm:g}": electrons(window_q2(f, s, tint, fm)) for fm in fmins},
        "bw_hz": bandwidth(r["fa"], r["h"]),
        "h0": float(np.abs(r["h"][0])),
        "det_hand_e": detector_hand(i, tint),
        "det_e": electrons(window_q2(f, det, tint, FNOISE)),
        "det_shunt_ratio": float(shunt[0] / (fourktr * h2)),
        "density_1hz": float(np.sqrt(s[0])),
        "density_10khz": float(np.sqrt(np.exp(np.interp(np.log(1e4), np.log(f), np.log(s))))),
        "v_det": r["v_det"], "i_out": r["i_out"],
    }


def run_dir(corner, run_root=None):
    """A fresh numbered folder under run_root (default $VAMATCH_RUNS)."""
    return spec.fresh_run(f"cell_noise_{corner}", run_root)


def run(kit, params, corner="tt", run_root=None, currents=INPUTS, tint=None, fmins=FMINS, ppd=PPD):
    """The bench at one corner (one ngspice process, every current): {"run_dir", "currents", "raw":
    [read() per current], "figs": {label: figures()}}. tint defaults to the cell's sized window."""
    kits.corner(kit, corner)
    if any(not (i >= 0) for i in currents):
        raise VamatchError(f"cell noise: currents must be >= 0 A (got {list(currents)})")
    tint = tint or params["inputs"]["tint"]
    d = run_dir(corner, run_root)
    net = d / "cmi_cell.sp"
    net.write_text(templates.cell_netlist(kit, params))
    said = ngspice.run(kit, deck(kit, params, corner, net, currents, ppd), d, "cell_noise", corner=corner)
    raws = [read(kit, params, d, k) for k in range(len(currents))]
    return {"run_dir": str(d), "corner": corner, "currents": list(currents), "tint": tint, "raw": raws,
            "corner_probe": ngspice.probed(said),         # the corner proof's readings (ngspice.run)
            "figs": {label(i): figures(r, i, tint, fmins) for i, r in zip(currents, raws)}}
