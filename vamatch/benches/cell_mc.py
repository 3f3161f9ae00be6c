"""The unit cell's matching: a fixed-seed local-mismatch Monte Carlo of its DC operating point.

One ngspice process a kit (KITNOTES' recipe: `setseed`, `mc_source`, loop { op ...; mc_source })
on the kit's local-mismatch sections. Per run and input current: V(det), the detector-node bias
that MN1/MN2 hold, and the current gain I_out / (I_det + V(det)/Rdet), the PMOS copy MP1 -> MP3 of
the current that actually enters the mirror (a mV of V(det) drives nA through the detector's shunt:
that is the detector interface, not the copy). Records nothing but a CSV in its run folder; returns
a dict (vamatch.sizing.matching predicts the same sigmas by hand analysis).
"""
import math
import re
from pathlib import Path

import numpy as np
import pandas as pd
from scipy import optimize, stats

from vamatch import VamatchError, kits, spec, templates
from vamatch.benches import ngspice
from vamatch.benches.ngspice import lib_path, read, section     # the kits' .lib files, as ngspice finds them
from vamatch.benches.cell import label      # one key for a current in every bench's figures

_BENCH = spec.bench()
RDET = _BENCH["rdet"]
RUNS = 40                    # CI's short form; 200 for the figures quoted
SEED = 20240611              # fixed default seed
CSV = "cell_mc.csv"
STARVED = 0.1                # a run is starved when the mirror carries < 10 % of I_det
DATA = "cell_mc.txt"         # the deck's MC lines (appended: removed before each run)
LINE = re.compile(r"^MC\s+(ref|run)\s+(\d+)\s+(\S+)\s+(\S+)\s*$", re.M)
LIB = ngspice.LIB
# the currents: the cell's gain inputs (spec.view_inputs: its range's smallest, middle and largest bench input,
# 1.2n, 12.3n, 55n on the table's range; the others add runs, no news)


def suffix(kit):
    """What the kit's mismatch twin adds to a section name: `_mm` (SKY130), `_mismatch` (IHP)."""
    return kit["mismatch_corner"].format(corner="")


def sections(kit, corner="tt"):
    """[(file, nominal section, mismatch section)] of the kit's `models:` line. Sections that follow
    the corner take the kit's mismatch corner (tt_mm, mos_tt_mismatch); a section that does not
    (IHP's cap_typ) takes its mismatch twin when the file has one (cap_typ_mismatch)."""
    nom = LIB.findall(ngspice.models(kit, corner))
    mm = LIB.findall(ngspice.models(kit, kit["mismatch_corner"].format(corner=corner)))
    out = []
    for (f, s), (_, t) in zip(nom, mm):
        p = lib_path(kit, f)
        if t == s and section(p, s + suffix(kit)) is not None:
            t = s + suffix(kit)
        for name in (s, t):
            if section(p, name) is None:
                raise VamatchError(f"section {name} not found in {p}")
        out.append((f, s, t))
    return out


def models(kit, corner="tt"):
    """The `.lib` lines of the mismatch sections, in the place of the kit's models line."""
    return "\n".join(f".lib {f} {t}" for f, _, t in sections(kit, corner))


PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\"[^\"]*\"|[^\s'\"{}]+)")


def lib_params(path, name):
    """Global .param values (lower-case name -> text) a section sets: its body and the files it
    includes, outside any .subckt (those are the instance's own)."""
    p = Path(path)
    body = section(p, name)
    texts = [body] + [read(p.parent / i) for i in
                      re.findall(r"^\s*\.include\s+[\"']?([^\s\"']+)", body, re.M | re.I)]
    out = {}
    for t in texts:
        t = re.sub(r"^\s*\.subckt\b.*?^\s*\.ends\b", "", t, flags=re.M | re.I | re.S)
        t = re.sub(r"\n\s*\+", " ", t)                         # continuation lines
        for line in re.findall(r"^\s*\.param\s+(.*)$", t, re.M | re.I):
            for k, v in PARAM.findall(line):
                out[k.lower()] = v
    return out


def switches(kit, corner="tt"):
    """(nominal, mismatch): the `alterparam` pairs that turn the mismatch sections' draws off and
    back on, read from the kit's own files: a parameter both sections set but to different values
    takes the nominal section's (SKY130: MC_MM_SWITCH 1 -> 0); one only the mismatch section sets
    is a mismatch magnitude and goes to 0 (IHP: *_delvto_mm, *_factuo_mm, *_dw_mm, *_dl_mm).
    IHP's cap_typ_mismatch draws inside the cap subckt and stays on: a capacitor is open at DC."""
    nom, mm = [], []
    for f, s, t in sections(kit, corner):
        p = lib_path(kit, f)
        a, b = lib_params(p, s), lib_params(p, t)
        for k, v in b.items():
            if a.get(k) != v:
                nom.append((k, a.get(k, "0")))
                mm.append((k, v))
    return nom, mm


def deck(kit, params, netlist, runs=RUNS, seed=SEED, currents=None, vout=None, corner="tt", mismatch=True):
    """The Monte Carlo deck; mismatch=False: the kit's nominal sections and the reference alone."""
    currents = list(currents or spec.view_inputs(params)[1])
    if mismatch:
        nom, mm = switches(kit, corner)
        secs, text = [t for _, _, t in sections(kit, corner)], models(kit, corner)
    else:
        nom, mm, runs = [], [], 0
        secs, text = [s for _, s, _ in sections(kit, corner)], ngspice.models(kit, corner)
    return templates.render(
        "bench_cell_mc.sp.j2", runs=runs, seed=seed, sections=secs, models=text, netlist=str(netlist),
        vdd=kit["vdd"], bias=params["bias"], rdet=f"{RDET:g}",
        vout=f"{vout if vout is not None else mid(params):.4g}", currents=currents,
        nominal=nom, mismatch=mm, out=DATA)


def mid(params):
    """The middle of the integration ramp: from the reset level (vss) to the largest swing."""
    return params["predicted"]["vout_max_v"] / 2


def parse(text, currents):
    """The MC lines as a frame: run (-1: the mismatch-free reference), k (current index), idet,
    vdet, iout, gain."""
    got = LINE.findall(text)
    ref = [g for g in got if g[0] == "ref"]
    mc = [g for g in got if g[0] == "run"]
    nk = len(currents)
    # lines come in run order, currents in order within a run: the run is the line's index // nk
    rows = [(-1, int(k), float(v), float(i)) for _, k, v, i in ref]
    rows += [(j // nk, int(k), float(v), float(i)) for j, (_, k, v, i) in enumerate(mc)]
    if any(r[1] != j % nk for j, r in enumerate(rows)):
        raise VamatchError("Monte Carlo lines out of order (a failed operating point?)")
    df = pd.DataFrame(rows, columns=["run", "k", "vdet", "iout"])
    df["idet"] = [currents[k] for k in df.k]
    # the copy MP1 -> MP3: I_out over MN1's current, which is I_det plus what V(det) drives into Rdet
    df["gain"] = df.iout / (df.idet + df.vdet / RDET)
    return df[["run", "k", "idet", "vdet", "iout", "gain"]]


def censored(x, c):
    """Mean and sigma of a normal sample whose values below c are known only to lie below c
    (maximum likelihood; sigma scaled by sqrt(n / (n - 1)) to match the plain sample sigma)."""
    x = np.asarray(x, float)
    live, k, n = x[x >= c], int((x < c).sum()), len(x)
    if k == 0:
        return float(x.mean()), float(x.std(ddof=1))
    if len(live) < 2:
        raise VamatchError(f"{k} of {n} runs starved: no sigma to estimate")
    s0 = float(live.std(ddof=1)) or 1e-12
    z, zc = (live - live.mean()) / s0, (c - live.mean()) / s0      # in units of the live sample

    def nll(p):
        mu, s = p[0], math.exp(p[1])
        return -(stats.norm.logpdf(z, mu, s).sum() + k * stats.norm.logcdf((zc - mu) / s))

    r = optimize.minimize(nll, [0.0, 0.0], method="Nelder-Mead",
                          options=dict(xatol=1e-9, fatol=1e-12, maxiter=2000))
    return float(live.mean() + s0 * r.x[0]), float(s0 * math.exp(r.x[1]) * math.sqrt(n / (n - 1)))


def figures(df, currents):
    """Per current: mean and sigma of V(det) and of the gain, 3 sigma of V(det), the dark current
    3 sigma / Rdet, and the mismatch-free reference.

    Starved runs: where mismatch asks for V(det) below -I_det Rdet, no operating point has
    I1 = I_det + V(det)/Rdet > 0; the shunt takes the photocurrent and V(det) sits at -I_det Rdet
    (at 1.2 nA on 1 MOhm, -1.2 mV: 0.7 sigma on SKY130, 1.9 on IHP in test_cell_mc's 40 runs). A run counts
    as starved when I1 < STARVED I_det. V(det)'s mean and sigma are then those of a normal sample censored
    there (the starved runs tell only that V(det) would lie below); `vdet_sigma_raw_v` is the plain sigma
    over every run.
    The gain is the copy of a live mirror: its figures skip the starved runs."""
    out = {}
    for k, i in enumerate(currents):
        g = df[(df.k == k) & (df.run >= 0)]
        ref = df[(df.k == k) & (df.run < 0)].iloc[0]
        c = -(1 - STARVED) * i * RDET
        live = g[g.vdet >= c]
        mu, s = censored(g.vdet, c)
        out[label(i)] = {
            "idet_a": i, "n": int(len(g)), "starved": int(len(g) - len(live)),
            "vdet_mean_v": mu, "vdet_sigma_v": s, "vdet_3sigma_v": 3 * s,
            "vdet_sigma_raw_v": float(g.vdet.std(ddof=1)),
            "dark_3sigma_a": 3 * s / RDET,
            "gain_mean": float(live.gain.mean()), "gain_sigma": float(live.gain.std(ddof=1)),
            "vdet_nominal_v": float(ref.vdet), "gain_nominal": float(ref.gain),
        }
    return out


def _simulate(kit, params, netlist, run_dir, runs, seed, currents, vout, mismatch=True):
    if int(runs) != runs or runs < (2 if mismatch else 0):
        raise VamatchError(f"runs must be an integer >= 2, got {runs}")
    if any(i <= 0 for i in currents):
        raise VamatchError(f"detector currents must be positive, got {currents}")
    kits.require(kit)
    netlist = Path(netlist).resolve()
    if not netlist.exists():
        raise VamatchError(f"netlist not found: {netlist}")
    run_dir = Path(run_dir)
    data = run_dir / DATA
    data.unlink(missing_ok=True)
    ngspice.run(kit, deck(kit, params, netlist, runs, seed, currents, vout, corner="tt", mismatch=mismatch), run_dir,
                "cell_mc", corner="tt")
    df = parse(data.read_text() if data.exists() else "", currents)
    want = ((runs if mismatch else 0) + 1) * len(currents)
    if len(df) != want or not np.isfinite(df[["vdet", "iout"]].values).all():
        raise VamatchError(f"Monte Carlo gave {len(df)} of {want} operating points; run folder kept: {run_dir}")
    return df


def run(kit, params, netlist, run_dir, runs=RUNS, seed=SEED, currents=None, vout=None):
    """Monte Carlo of the cell (`netlist`: the cmi_cell subckt, schematic or extracted) in ONE
    ngspice process; the per-run data go to <run_dir>/cell_mc.csv. Returns a dict of figures."""
    currents = list(currents or spec.view_inputs(params)[1])
    df = _simulate(kit, params, netlist, run_dir, runs, seed, currents, vout)
    df.to_csv(Path(run_dir) / CSV, index=False, float_format="%.10g")
    return {
        "kit": kit["name"], "seed": seed, "runs": runs, "rdet_ohm": RDET,
        "vout_v": float(vout if vout is not None else mid(params)),
        "sections": [t for _, _, t in sections(kit)], "starved_below": STARVED,
        "currents": currents, "figures": figures(df, currents), "csv": str(Path(run_dir) / CSV),
    }


def nominal(kit, params, netlist, run_dir, currents=None, vout=None):
    """The same operating points on the kit's NOMINAL sections: {label: (vdet, gain)}. The Monte
    Carlo's mismatch-free reference (its switches turned off) must equal it."""
    currents = list(currents or spec.view_inputs(params)[1])
    df = _simulate(kit, params, netlist, run_dir, 0, SEED, currents, vout, mismatch=False)
    return {label(i): (float(r.vdet), float(r.gain)) for i, (_, r) in zip(currents, df.iterrows())}
