"""Pelgrom fit: AVT and Abeta of a kit's device from a fixed-seed local-mismatch Monte Carlo.

One ngspice process runs everything (KITNOTES' recipe): the kit's mismatch section (`tt_mm`,
`mos_tt_mismatch`), one matched pair A/B a geometry (binned SKY130 models: one instance per L,
never `alter`), `setseed`, `mc_source`, then per draw one two-point `dc` that puts every pair at
its weak- and its strong-inversion gate voltage, `wrdata` (appended) and `mc_source` again.

Extraction. For a pair at one gate voltage, with r = ln(I_A / I_B) and g the pair's gm/ID,

    r = ln(beta_A / beta_B) - g (|VT_A| - |VT_B|)

holds in weak inversion (I ~ beta exp((|VGS| - |VT|) / (n UT)), g = 1 / (n UT)) and in strong
inversion (I ~ beta f(|VGS| - |VT|), g = f'/f). Two biases far apart in g give two equations in
the two unknowns of each draw:

    dVT      = (r_weak - r_strong) / (g_strong - g_weak)
    dbeta/b  = r_weak + g_weak dVT

Why the log ratio and this g: r is the integral of gm/ID over the gate voltage between the two
devices' effective overdrives, so the trapezoid g = (gm_A/I_A + gm_B/I_B) / 2 of THIS draw makes
the relation exact to third order in dVT; a plain dI/I with the nominal gm/ID is off by the
second-order term (a 10 mV dVT at gm/ID 25 is a 28 % current step, 25 % linearised). A pure
current factor (W, mobility) leaves gm/ID alone, so dbeta/beta = ln(beta_A/beta_B) exactly. A
test plants a known gate offset and W ratio and recovers both, so a sign or a factor of 2 shows.

Biases: |VDS| = VDD/2, source and bulk at the rail (PMOS at VDD, as models/gmid.py sweeps).
Weak: gm/ID at WEAK x its subthreshold plateau; strong: gm/ID = STRONG /V; both read from the
kit's gm/ID table at that L (cached; one sweep a kit).

Fit. sigma(dVT) = AVT / sqrt(WL) and sigma(dbeta/beta) = Abeta / sqrt(WL), WL the area of ONE
device, by weighted least squares over the geometries with weight 1/var(s_i), var(s_i) =
sigma_i^2 / (2 (n_i - 1)) the variance of a sample sigma, sigma_i the fitted one (iterated; it
converges in one step to the (n_i - 1)-weighted mean of s_i sqrt(WL_i)). The 95 % interval is
+-1.96 standard errors, widened by the reduced chi-square when the 1/sqrt(WL) law fits worse
than the sampling noise allows (IHP's absolute dW/dL terms do not scale with area).
"""
import math
import os
import re
from pathlib import Path

import numpy as np
import pandas as pd
import yaml

from vamatch import VamatchError, kits, templates
from vamatch.benches import ngspice
from vamatch.models import gmid

ROOT = Path(__file__).resolve().parents[2]
RUNS = 200                 # draws a geometry
SEED = 130813              # fixed default seed (printed with every fit)
SEED_MAX = 2 ** 31 - 1     # ngspice's setseed takes an int
# W x L (um) of ONE device: 1 to 100 um2, plus the unit cell's matched device (cell_params)
SIZES = [(1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (12.5, 8.0)]
WEAK = 0.9                 # weak-inversion bias: gm/ID at this fraction of its subthreshold plateau
DIP = 0.005                # knee(): a fall of gm/ID past the plateau (SKY130 HV nfet L=20 dips 1.9 %)
STRONG = 5.0               # strong-inversion bias: gm/ID in 1/V (|VGS - VT| ~ 0.35 V)
Z95 = 1.959963984540054
TOL = 0.15                 # fitted pair AVT against sqrt(2) x the model file's per-device value
DATA = "pelgrom.txt"       # the deck's wrdata file
CELL_DEVICES = ("MN1", "MP1")
COLUMNS = ["geom", "w", "l", "run", "vgs_w", "vgs_s", "ia_w", "ib_w", "gma_w", "gmb_w",
           "ia_s", "ib_s", "gma_s", "gmb_s", "dvt", "dbeta"]


def mm_corner(kit, corner="tt"):
    """The kit's local-mismatch twin of a corner (`tt_mm`, `tt_mismatch` -> mos_tt_mismatch)."""
    return kit["mismatch_corner"].format(corner=corner)


def cell_size(kit, dev):
    """(W*m, L) of the unit cell's matched device of this type (views/<kit>/cell_params.yaml), or None."""
    p = ROOT / "views" / kit["name"] / "cell_params.yaml"
    if not p.exists():
        return None
    devs = yaml.safe_load(p.read_text())["devices"]
    for name in CELL_DEVICES:
        d = devs.get(name)
        if d and d["dev"] == dev:
            return (round(d["w"] * d["m"], 6), float(d["l"]))
    return None


def geometries(kit, dev):
    """The fitted sizes, smallest area first: SIZES plus the cell's device. The cell's device is the
    sizing's (views/<kit>/cell_params.yaml), so a resized cell moves a geometry of the fit: the
    committed fits (views/<kit>/pelgrom_<dev>.yaml, tests/cases/pelgrom_*) must then be made again by
    their own `command` (tests/test_pelgrom.py fails on a stale one) and the sizing re-run on them."""
    out = list(SIZES)
    cell = cell_size(kit, dev)
    if cell and cell not in out:
        out.append(cell)
    return sorted(out, key=lambda g: (g[0] * g[1], g[1]))


def knee(t):
    """gm/ID of the weak-inversion plateau: the first maximum met walking down in VGS from strong
    inversion. Not the global maximum: SKY130's HV nfet (L >= 2) climbs again below ~0.4 V, away
    from its 17-19 /V subthreshold plateau, to 27-34 /V at VGS = 0. The dip between the two is
    shallow (1.9 % at L = 20: 18.25 -> 17.91 /V), so the walk stops at the first fall of DIP; the
    tables are smooth (no fall of even 0.1 % before the plateau on either kit, any corner)."""
    g = t.gmid.values[::-1]                       # from the top of the sweep down
    top = 0.0
    for x in g:
        if x < (1 - DIP) * top:                   # past the maximum, not a ripple
            break
        top = max(top, x)
    return top


def crossing(t, target, start):
    """|VGS| where gm/ID, walking down from |VGS| = start, first reaches `target` (t: one L, sorted by VGS)."""
    t = t[t.vgs <= start]
    g, v = t.gmid.values[::-1], t.vgs.values[::-1]
    hit = np.nonzero(g >= target)[0]
    if not len(hit) or hit[0] == 0:
        raise VamatchError(f"gm/ID {target:.3g} /V not reached below |VGS| = {start} V at L={t.l.iloc[0]} um")
    j = int(hit[0])
    return float(np.interp(target, [g[j - 1], g[j]], [v[j - 1], v[j]]))


def biases(kit, dev, ls, run_root=None):
    """{L: (|VGS| weak, |VGS| strong)} from the kit's gm/ID table (nominal tt, W = 10 um): strong
    where gm/ID falls to STRONG, weak at WEAK x the subthreshold plateau's gm/ID (knee()).
    An L between the table's lengths is interpolated on log L."""
    tab = gmid.table(kit, dev, "tt", run_root)
    tab = tab[tab.id > 1e-15]
    known = sorted(tab.l.unique())
    at = {}
    for l in known:
        t = tab[tab.l == l].sort_values("vgs")
        vs = crossing(t, STRONG, float(t.vgs.max()))
        at[l] = (crossing(t, WEAK * knee(t[t.vgs <= vs]), vs), vs)
    out = {}
    for l in ls:
        x = np.log(np.clip(l, known[0], known[-1]))
        xs = np.log(known)
        out[l] = tuple(round(float(np.interp(x, xs, [at[k][i] for k in known])), 4) for i in (0, 1))
    return out


def vectors(dev, n):
    """The saved op-point vectors, in the deck's column order: per geometry id A, id B, gm A, gm B."""
    name = dev.get("op_names", {})
    out = []
    for i in range(1, n + 1):
        for p in ("id", "gm"):
            out += [dev["op"].format(name=f"{s}{i}", param=name.get(p, p)) for s in ("a", "b")]
    return out


def sizes(geometry):
    """One (W, L) or a list of them -> a list."""
    g = list(geometry)
    return [tuple(map(float, g))] if g and not isinstance(g[0], (tuple, list)) else [tuple(map(float, x)) for x in g]


def pairs(kit, dev, geometry, run_root=None):
    """One row a geometry: W, L, A's W (wa: W), |VGS| weak/strong, the gate voltages and A's gate source
    (goff: 0 V; A and B alike)."""
    d = kits.device(kit, dev)
    gs = sizes(geometry)
    pmos = d["type"] == "p"
    rail = kit["vdd"] if pmos else 0.0
    sign = 1.0 if pmos else -1.0              # gate = rail - |VGS| (PMOS), rail + |VGS| (NMOS)
    bias = biases(kit, dev, sorted({l for _, l in gs}), run_root)
    return [dict(w=w, l=l, wa=w, vw=bias[l][0], vs=bias[l][1],
                 gw=round(rail - sign * bias[l][0], 6), gs=round(rail - sign * bias[l][1], 6), goff=0.0) for w, l in gs]


def mc_loop_deck(kit, dev, geometry, runs, seed, corner=None, run_root=None, rows=None):
    """The Monte Carlo deck: every geometry's pair, `runs` draws, one ngspice process.

    geometry: (W, L) in um or a list of them. corner: a model section (default the kit's `tt`
    mismatch twin; a plain corner such as `tt` has no mismatch). rows: the deck's rows (default pairs())."""
    d = kits.device(kit, dev)
    rows = rows or pairs(kit, dev, geometry, run_root)
    rail = kit["vdd"] if d["type"] == "p" else 0.0
    corner = corner or mm_corner(kit)
    return templates.render("pelgrom_pair.sp.j2", dev=d, models=ngspice.models(kit, corner), models_note=corner,
                            geoms=rows, runs=int(runs), seed=int(seed), vd=kit["vdd"] / 2, vs=rail, out=DATA,
                            vectors=vectors(d, len(rows)))


def extract(df):
    """dVT (V, |VT_A| - |VT_B|) and dbeta/beta (ln beta_A/beta_B) of each draw (see the docstring)."""
    r = {k: np.log(df[f"ia_{k}"] / df[f"ib_{k}"]) for k in ("w", "s")}
    g = {k: (df[f"gma_{k}"] / df[f"ia_{k}"] + df[f"gmb_{k}"] / df[f"ib_{k}"]) / 2 for k in ("w", "s")}
    out = df.copy()
    out["dvt"] = (r["w"] - r["s"]) / (g["s"] - g["w"])
    out["dbeta"] = r["w"] + g["w"] * out["dvt"]
    return out


def run_mc(kit, dev, geometry, runs, seed, run_dir, corner=None, rows=None):
    """Run the deck in run_dir (kept on failure); one row a draw and geometry: currents, gm, dVT, dbeta.
    rows: the deck's rows (default pairs())."""
    rows = rows or pairs(kit, dev, geometry)
    deck = mc_loop_deck(kit, dev, geometry, runs, seed, corner, rows=rows)
    run_dir = Path(run_dir)
    (run_dir / DATA).unlink(missing_ok=True)   # wrdata appends
    ngspice.run(kit, deck, run_dir, "pelgrom", corner=corner or mm_corner(kit))
    n = len(rows)
    try:
        raw = np.loadtxt(run_dir / DATA, ndmin=2)
    except (OSError, ValueError) as e:
        raise VamatchError(f"no Monte Carlo data in {run_dir / DATA} ({e}); run folder kept: {run_dir}")
    if raw.shape != (2 * runs, 1 + 4 * n) or not np.allclose(raw[:, 0], np.tile([0.0, 1.0], runs)):
        raise VamatchError(f"{run_dir / DATA}: {raw.shape[0]}x{raw.shape[1]} values, expected {2 * runs} rows of "
                           f"{1 + 4 * n} (weak, strong a draw); run folder kept: {run_dir}")
    frames = []
    for i, g in enumerate(rows):
        cols = {}
        for k, row in (("w", 0), ("s", 1)):
            blk = np.abs(raw[row::2, 1 + 4 * i: 5 + 4 * i])     # SKY130's PMOS id is negative
            cols.update({f"ia_{k}": blk[:, 0], f"ib_{k}": blk[:, 1], f"gma_{k}": blk[:, 2], f"gmb_{k}": blk[:, 3]})
        frames.append(pd.DataFrame({"geom": i + 1, "w": g["w"], "l": g["l"], "run": np.arange(1, runs + 1),
                                    "vgs_w": g["vw"], "vgs_s": g["vs"], **cols}))
    return extract(pd.concat(frames, ignore_index=True))[COLUMNS]


def pelgrom_fit(area, sigma, n):
    """A of sigma = A / sqrt(area) by weighted least squares: (A, 95 % low, high, reduced chi2).

    Weights 1/var(s_i), var(s_i) = (A x_i)^2 / (2 (n_i - 1)), x_i = 1/sqrt(area_i), with A the
    fitted value (so it converges at once to the (n_i - 1)-weighted mean of s_i sqrt(area_i))."""
    x = 1 / np.sqrt(np.asarray(area, float))
    s, dof = np.asarray(sigma, float), np.asarray(n, float) - 1
    a = float(np.sum(dof * s / x) / np.sum(dof))
    if a <= 0:                                  # no mismatch at all (a nominal corner)
        return 0.0, 0.0, 0.0, 0.0
    w = 2 * dof / (a * x) ** 2
    chi2 = float(np.sum(w * (s - a * x) ** 2) / max(len(s) - 1, 1))
    se = math.sqrt(max(chi2, 1.0) / np.sum(w * x ** 2))
    return a, a - Z95 * se, a + Z95 * se, chi2


def fit(df):
    """Per-geometry sample sigmas and the Pelgrom fits: AVT (mV*um), Abeta (%*um), and Abeta of
    the part of dbeta/beta not explained by dVT (rho: their correlation in each geometry).

    Why the last one: BSIM4's mobility reads the threshold (its effective field has a Vth term), so
    SKY130's delvto-only mismatch moves the strong-inversion current factor with dVT (rho = -1): a
    fitted Abeta that is not an independent beta mismatch and must not be added in quadrature."""
    geo, s = [], {"avt": [], "abeta": [], "abeta_indep": []}
    for (i, w, l), g in df.groupby(["geom", "w", "l"], sort=True):
        gm = {k: float(((g[f"gma_{k}"] / g[f"ia_{k}"] + g[f"gmb_{k}"] / g[f"ib_{k}"]) / 2).mean()) for k in ("w", "s")}
        sv, sb = float(g.dvt.std(ddof=1)), float(g.dbeta.std(ddof=1))
        rho = float(np.corrcoef(g.dvt, g.dbeta)[0, 1])
        s["avt"].append(1e3 * sv)
        s["abeta"].append(1e2 * sb)
        s["abeta_indep"].append(1e2 * sb * math.sqrt(max(1 - rho ** 2, 0.0)))
        geo.append(dict(w=float(w), l=float(l), area_um2=round(float(w * l), 6), n=int(len(g)),
                        vgs_weak=float(g.vgs_w.iloc[0]), vgs_strong=float(g.vgs_s.iloc[0]),
                        gmid_weak=sig(gm["w"]), gmid_strong=sig(gm["s"]),
                        sigma_dvt_mV=sig(1e3 * sv), sigma_dbeta_pct=sig(1e2 * sb), rho=sig(rho, 4)))
    area = [g["area_um2"] for g in geo]
    n = [g["n"] for g in geo]
    out = {}
    for key, vals in s.items():
        a, lo, hi, chi2 = pelgrom_fit(area, vals, n)
        out[key] = dict(value=sig(a), ci95=[sig(lo), sig(hi)], chi2_red=sig(chi2))
    return out, geo


def sig(x, digits=6):
    """A float rounded to `digits` significant digits (the YAML's numbers)."""
    return float(f"{float(x):.{digits}g}")


# The per-device mismatch terms of the kits' own model files (delvto, and IHP's mobility factor
# factuo). SKY130: `<p>*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)` with l, w in
# um (SCALE 1e-6); IHP: `agauss(0|1, <p>/sqrt(m*l*w*1e12), ...)` with l, w in metres. Both give V*um.
NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
TERMS = {
    "delvto": [re.compile(r"(\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\(\s*0\s*,\s*1(?:\.0*)?\s*,"
                          r"\s*1\s*\)\s*/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*mult\s*\)", re.I),
               re.compile(r"agauss\(\s*0\s*,\s*(\w+)\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)", re.I)],
    "factuo": [re.compile(r"agauss\(\s*1\s*,\s*(\w+)\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)", re.I)],
}


def lib_files(kit, corner):
    """(section, its text, [files it includes]) of each `.lib FILE SECTION` line of the kit's models."""
    out = []
    for f, name in re.findall(r"^\s*\.lib\s+(\S+)\s+(\S+)", ngspice.models(kit, corner), re.M | re.I):
        p = ngspice.lib_path(kit, f)
        body = ngspice.section(p, name)
        if body is None:
            raise VamatchError(f"section {name} not found in {p}")
        inc = re.findall(r"^\s*\.include\s+[\"']?([^\s\"']+)", body, re.M | re.I)
        out.append((name, body, [p.parent / i for i in inc]))
    return out


def model_mismatch(kit, dev, corner="tt"):
    """Per-device AVT (V*um) and Abeta (1*um) that the kit's mismatch section draws for `dev`, read
    from its own model files, the file that holds the device (relative to $PDK_ROOT) and the
    model section: {"avt", "abeta", "file", "section"}."""
    d = kits.device(kit, dev)
    for name, section, files in lib_files(kit, mm_corner(kit, corner)):
        texts = {f: f.read_text() for f in files}
        for f, text in texts.items():
            m = re.search(rf"^\s*\.subckt\s+{re.escape(d['model'])}\s.*?^\s*\.ends", text, re.M | re.I | re.S)
            if not m:
                continue
            pool = section + "\n" + "\n".join(texts.values())
            factor = re.search(rf"\bmismatch_factor\s*=\s*{NUM}", section, re.I)
            out = {"file": str(f.relative_to(kits.pdk_root())) if f.is_relative_to(kits.pdk_root()) else str(f)}
            # the live lines only (SKY130 keeps a commented-out deltox mismatch term), and only
            # the parameter's own expression
            live = "\n".join(l for l in m.group(0).splitlines() if not l.lstrip().startswith("*"))
            for key, pats in TERMS.items():
                exprs = re.findall(rf"\b{key}\s*=\s*(\{{[^}}]*\}}|'[^']*')", live, re.I)
                names = {n for e in exprs for p in pats for n in p.findall(e)}
                if len(names) > 1:
                    raise VamatchError(f"{d['model']} in {f}: more than one {key} mismatch parameter {sorted(names)}")
                if not names:
                    out[key] = 0.0
                    continue
                v = re.search(rf"\b{next(iter(names))}\s*=\s*{NUM}", pool, re.I)
                if not v:
                    raise VamatchError(f"{d['model']}: mismatch parameter {next(iter(names))} has no value in {files}")
                out[key] = float(v.group(1)) * (float(factor.group(1)) if factor and key == "delvto" and
                                                "mismatch_factor" in m.group(0) else 1.0)
            if not out["delvto"]:
                raise VamatchError(f"{d['model']} in {f}: no area-scaled delvto mismatch term found")
            return {"avt": out["delvto"], "abeta": out["factuo"], "file": out["file"], "section": name}
    raise VamatchError(f"{d['model']} not found in the files of section {mm_corner(kit, corner)}")


def whole(text, what, low, high=None):
    """An integer option in [low, high], or a one-line error."""
    try:
        v = int(str(text).strip())
    except ValueError:
        v = None
    if v is None or v < low or (high is not None and v > high):
        rng = f">= {low}" if high is None else f"in {low}..{high}"
        raise VamatchError(f"{what} must be an integer {rng}: '{text}'")
    return v


def writable(out):
    """Raise unless `out` is, or can be made, a folder we can write (probed with a temporary folder
    in its nearest existing ancestor, so no permission model is guessed: root, read-only mounts)."""
    p = Path(out).absolute()
    q = p
    while not q.exists() and q != q.parent:
        q = q.parent
    if not q.is_dir():
        raise VamatchError(f"cannot write to {out}: {q} is not a folder")
    try:
        (q / f".pelgrom-probe-{os.getpid()}").mkdir()
        (q / f".pelgrom-probe-{os.getpid()}").rmdir()
    except OSError as e:
        raise VamatchError(f"cannot write to {out}: {e.strerror} ({q})")


def publish(out, files):
    """Write {name: text} into `out` through temporary files renamed at the end: a failure leaves
    none of them half-written."""
    out = Path(out)
    done = []
    try:
        out.mkdir(parents=True, exist_ok=True)
        for name, text in files.items():
            tmp = out / f".{name}.{os.getpid()}.tmp"
            done.append((tmp, out / name))
            tmp.write_text(text)
        for tmp, dst in done:
            tmp.replace(dst)
    except OSError as e:
        for tmp, _ in done:
            tmp.unlink(missing_ok=True)
        raise VamatchError(f"cannot write to {out}: {e.strerror} ({e.filename})")
    return [dst for _, dst in done]


def names(kit, dev):
    """File names: (CSV, YAML) in an --out folder, and the YAML view the sizing reads."""
    stem = f"pelgrom_{kit['name']}_{dev}"
    return f"{stem}.csv", f"{stem}.yaml", ROOT / "views" / kit["name"] / f"pelgrom_{dev}.yaml"


def document(kit, dev, df, runs, seed):
    """The fit as the YAML writes it."""
    fitted, geo = fit(df)
    model = model_mismatch(kit, dev)
    csv, _, _ = names(kit, dev)
    return {
        "kit": kit["name"], "dev": dev, "section": model["section"], "seed": seed, "runs": runs,
        "command": f"vamatch pelgrom --kit {kit['name']} --dev {dev} --runs {runs} --seed {seed}",
        "convention": "pair A, B of one area WL each; dVT = |VT_A| - |VT_B|, dbeta = ln(beta_A / beta_B); "
                      "sigma = A / sqrt(WL); 95 % intervals",
        "avt_mV_um": fitted["avt"],
        "abeta_pct_um": fitted["abeta"],
        # dbeta/beta less its part correlated with dVT (see fit())
        "abeta_indep_pct_um": fitted["abeta_indep"],
        "model": {"file": model["file"],
                  "avt_device_mV_um": sig(1e3 * model["avt"]),
                  "avt_pair_mV_um": sig(1e3 * model["avt"] * math.sqrt(2)),
                  "abeta_device_pct_um": sig(1e2 * model["abeta"]),
                  "abeta_pair_pct_um": sig(1e2 * model["abeta"] * math.sqrt(2))},
        "geometries": geo,
        "csv": csv,
    }


def agrees(doc, tol=TOL):
    """True when the fitted pair AVT is within tol of sqrt(2) x the model file's per-device value."""
    return abs(doc["avt_mV_um"]["value"] / doc["model"]["avt_pair_mV_um"] - 1) <= tol


def summary(doc):
    a, b = doc["avt_mV_um"], doc["abeta_pct_um"]
    return (f"pelgrom {doc['kit']} {doc['dev']}: AVT {a['value']:.2f} mV*um [{a['ci95'][0]:.2f}, {a['ci95'][1]:.2f}], "
            f"Abeta {b['value']:.3f} %*um [{b['ci95'][0]:.3f}, {b['ci95'][1]:.3f}] (95 %), "
            f"seed {doc['seed']}, runs {doc['runs']} x {len(doc['geometries'])} geometries")


def run(kit, dev, out=None, runs=RUNS, seed=SEED, runs_root=None):
    """The command: Monte Carlo, fit, files. Returns (document, written files, run folder).

    out: a folder for pelgrom_<kit>_<dev>.csv and .yaml; None writes the view the sizing reads,
    views/<kit>/pelgrom_<dev>.yaml (the CSV stays in the run folder). Everything is checked
    before ngspice starts, and `out` gets its files only once all of them are ready."""
    from vamatch import flow      # here, not at the top: the sizing (imported by flow) reads load()
    kits.device(kit, dev)
    runs = whole(runs, "--runs (draws a geometry)", 2, 100000)
    seed = whole(seed, "--seed", 0, SEED_MAX)
    csv, yml, view = names(kit, dev)
    target = Path(out) if out is not None else view.parent
    writable(target)
    kits.require(kit)
    run_dir = flow.new_run(runs_root, f"pelgrom_{kit['name']}_{dev}")
    df = run_mc(kit, dev, geometries(kit, dev), runs, seed, run_dir)
    doc = document(kit, dev, df, runs, seed)
    files = {csv: df.to_csv(index=False, float_format="%.10g"), yml: yaml.safe_dump(doc, sort_keys=False)}
    publish(run_dir, files)                   # the run's own record
    if out is None:
        files = {view.name: files[yml]}
    return doc, publish(target, files), run_dir


def load(kit, dev, folder=None):
    """The committed fit of views/<kit>/pelgrom_<dev>.yaml (or of the view folder `folder`), plus for the
    sizing the pair's `avt` (V*um) and `abeta` (1*um, the fitted total: see fit() on SKY130's)."""
    kit = kits.load(kit) if isinstance(kit, str) else kit
    kits.device(kit, dev)
    p = names(kit, dev)[2]
    p = Path(folder) / p.name if folder else p
    if not p.exists():
        raise VamatchError(f"no Pelgrom fit for {dev} on {kit['name']}: {p} missing "
                           f"(run `vamatch pelgrom --kit {kit['name']} --dev {dev}`)")
    doc = yaml.safe_load(p.read_text())
    return dict(doc, avt=doc["avt_mV_um"]["value"] * 1e-3, abeta=doc["abeta_pct_um"]["value"] * 1e-2)
