"""The channel's amplifiers' noise by ngspice .noise in the loops they close (issue 13).

One ngspice process a corner (templates/bench_amp_noise.sp.j2): the view's tdi_amp in six loops, each an island
of its own with the view's capacitors (ideal C, bench elements): the TDI amplifier in az (a), in a transfer (t),
in the hold (h); the subtraction's in az3 (z) and in the read (r), and the read driven from V_replica (g, ac
only); per input case (zero, and 1.2 nA on all four: the outputs' DC moved by 4 I tint / C_TDI). `ac` gives
each loop's complex gain from its input source, `noise` its output spectrum (onoise) and the amplifier's
input-referred one (inoise), each written to a binary raw (ac.raw, noise_<loop><case>.raw) and read with
spicelib.

The figures compose the samples as sizing/channel_noise.py states (the offset storage's correlated double
sampling of the low frequencies, each loop's bandwidth above): |n_i| the loop's onoise, its phase the ac
gain's, w_i the loops' own low-frequency gains (NG read from h, 1 + C_in / C_OS from t, NG3 from r). kT/C is
by hand (channel_noise.ktc_terms)."""
import json
import math
from pathlib import Path

import numpy as np
from spicelib import RawRead

from vamatch import VamatchError, kits, spec, templates
from vamatch.benches import ngspice
from vamatch.models import noise
from vamatch.sizing import channel_noise as cn

FMIN, FMAX, PPD = cn.FMIN, cn.FMAX, 20
LOOPS = {"a": "outa", "t": "islt", "h": "outh", "z": "outz", "r": "outr"}     # noise loops: output node
CASES = {"z": 0.0, "l": cn.LIT}                                               # tag: input on all four


def netlist(kit):
    from vamatch import flow
    p = flow.view_dir(kit) / "channel.sp"
    if not p.exists():
        raise VamatchError(f"no channel netlist at {p}: run `vamatch size channel --kit {kit['name']}` first")
    return p


def deck(kit, chan, corner, net, cases=CASES, fmin=FMIN, fmax=FMAX, ppd=PPD):
    c = cn.caps(chan)
    iref = chan["bias"]["iref_a"] * chan["predicted"].get("bias_copy_ratio", 1.0)   # what chan_bias sinks
    cl = []
    for tag, i in cases.items():
        dv = cn.shift(chan, i)
        cl.append(dict(tag=tag, shift=f"{dv:.6g}", shift_t=f"{dv:.6g}",
                       what="zero input" if not i else f"{i:g} A on all four"))
    return templates.render(
        "bench_amp_noise.sp.j2", corner=corner, models=ngspice.models(kit, corner), netlist=str(net),
        temp_c=cn.TEMP_C, vdd=kit["vdd"], vref=chan["inputs"]["vref"], vro=chan["inputs"]["vro"],
        iref=f"{iref:.6g}", ctdi=f"{c['ctdi']:.6g}", cos=f"{c['cos']:.6g}", cs=f"{c['cs']:.6g}",
        cint=f"{c['cint']:.6g}", cp=f"{c['cp']:.6g}", cload=f"{c['cload']:.6g}", cases=cl,
        fmin=f"{fmin:g}", fmax=f"{fmax:g}", ppd=int(ppd))


def _wave(path):
    r = RawRead(str(path), verbose=False)
    return {n.lower(): np.asarray(r.get_wave(n)) for n in r.get_trace_names()}


def read(run_dir, cases=CASES):
    """The raws of one run: {tag: {loop: dict(f, onoise [V/rtHz], inoise [V/rtHz], fa, gain (complex))}}, the
    subtraction's gain from V_replica under 'g' (fa, gain only)."""
    run_dir = Path(run_dir)
    try:
        ac = _wave(run_dir / "ac.raw")
        fa = np.abs(np.real(ac["frequency"]))
        out = {}
        for tag in cases:
            d = {}
            for lp, node in LOOPS.items():
                nz = _wave(run_dir / f"noise_{lp}{tag}.raw")
                f = np.abs(np.real(nz["frequency"]))
                if len(f) != len(fa) or not np.allclose(f, fa, rtol=1e-9):
                    raise VamatchError(f"amp noise: ac and noise sweeps differ; run folder kept: {run_dir}")
                d[lp] = dict(f=f, onoise=np.abs(np.real(nz["onoise_spectrum"])),
                             inoise=np.abs(np.real(nz["inoise_spectrum"])), fa=fa, gain=ac[f"v({node}{tag})"])
            d["g"] = dict(fa=fa, gain=ac[f"v(outg{tag})"])
            out[tag] = d
    except (KeyError, FileNotFoundError) as e:
        raise VamatchError(f"amp noise: missing result ({e}); run folder kept: {run_dir}") from None
    return out


def loops(raw):
    """The loops of one case as channel_noise.samples takes them: (|n| = onoise, phase of the ac gain, the
    real low-frequency gain)."""
    out = {lp: (r["onoise"], np.angle(r["gain"]), float(np.real(r["gain"][0]))) for lp, r in raw.items() if lp != "g"}
    g = raw["g"]["gain"]
    out["g"] = (np.abs(g), np.angle(g), float(np.real(g[0])))
    return out


def run_dir_for(kit, corner):
    return spec.fresh_run(f"amp_noise_{kit['name']}_{corner}")


def run(kit, chan, corner="tt", run_dir=None, fmin=FMIN, fmax=FMAX, net=None):
    """One corner: the deck in one ngspice process, then every term. Returns dict(corner, run_dir, raw (read()),
    op (the loops' DC outputs), times, terms {iin: [amplifier terms + kT/C terms]}, total_e {iin}, loop_gains
    (the low-frequency gains NG, 1 + a, NG3 and the subtraction's from V_replica), inoise_1k / inoise_1m
    {loop: V/rtHz} (the amplifier's input-referred noise in each loop, which should agree))."""
    kits.corner(kit, corner)
    net = Path(net) if net else netlist(kit)
    run_dir = Path(run_dir).resolve() if run_dir else run_dir_for(kit, corner)
    for f in run_dir.glob("*.raw") if run_dir.exists() else []:
        f.unlink()                   # a re-used folder never hands back an old run's results
    text = ngspice.run(kit, deck(kit, chan, corner, net, fmin=min(fmin, FMIN), fmax=fmax), run_dir, "amp_noise",
                       corner=corner)
    op = ngspice.results(text)
    raw = read(run_dir)
    f = raw["z"]["h"]["f"]
    lps = {CASES[t]: loops(raw[t]) for t in CASES}
    amps = cn.amp_terms(f, lps, chan, fmin, fmax)
    ktc = cn.ktc_terms(chan)
    z = raw["z"]

    def at(r, fx):
        return float(np.exp(np.interp(math.log(fx), np.log(r["f"]), np.log(r["inoise"]))))

    out = dict(corner=corner, run_dir=str(run_dir), raw=raw, op=op, times=cn.times(chan),
               terms={i: amps[i] + ktc for i in amps}, band=[fmin, fmax],
               loop_gains={k: float(np.real(z[k]["gain"][0])) for k in ("a", "t", "h", "z", "r")}
               | {"g": float(np.real(z["g"]["gain"][0]))},
               inoise_1k={k: at(z[k], 1e3) for k in LOOPS}, inoise_1m={k: at(z[k], 1e6) for k in LOOPS},
               corner_probe=ngspice.probed(text))            # the corner proof's readings (ngspice.run)
    out["total_e"] = {i: cn.total(t) for i, t in out["terms"].items()}
    summary = {str(i): [{k: v for k, v in t.items()} for t in ts] for i, ts in out["terms"].items()}
    (run_dir / "terms.json").write_text(json.dumps(dict(corner=corner, terms=summary, times=out["times"],
                                                        loop_gains=out["loop_gains"], total_e=out["total_e"]),
                                                   indent=1, default=float))
    return out


def agreement(measured, predicted, name="amp_tdi_signal"):
    """(predicted / measured - 1) in % of one amplifier term, measured and predicted at one input."""
    m = next(t["e"] for t in measured if t["name"] == name)
    p = next(t["e"] for t in predicted if t["name"] == name)
    return 100 * (p / m - 1)
