"""The readout channel's benches (thesis Fig. 3.8 and 3.12): transient, through the subtraction's output.

One deck a corner runs every case in one ngspice process (alterparam + reset); each case writes its
waveform (`chan_<k>.raw`) beside the deck and `cases.json` lists the cases and the timing, so the
figures can be recomputed from the raws. The Monte Carlo deck runs the same cases on the kits'
local-mismatch sections, a draw a run: every case of run j calls `setseed seed + j` before its reset,
so the cases of one run share one draw (ngspice's reset re-draws from the seed; measured: the same
seed gives the same output to the last digit, another seed another).

Figures of a corner:
- offset: V_out - V_ro at zero input, each input held by its 0 A source alone (no shunt), as the
  replica's inputs are: what switching, parasitics and the amplifiers leave after the subtraction;
- dV(case) = V_out(case) - V_out(zero input with the detectors' shunts), at 460 fF and at 920 fF;
- TDI gain error at I = dV(all four at I) / (4 dV(cell 1 alone at I)) - 1, at 1.2, 12.3 and 55 nA;
- nonlinearity: the largest deviation of dV(all four at I) over the bench inputs from its least-squares
  line, at 460 fF (the row) and 920 fF (reported); the gain ratio of the 920 fF setting: the ratio of
  the two lines' slopes;
- supply: the mean current of each supply over the frame (cells, TDI amplifiers, subtraction, bias:
  the reference current flows from the bias block's supply into the iref pin, so it is in there).
"""
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vamatch import VamatchError, kits, spec, templates
from vamatch.benches import cell_mc, ngspice, tdi_stage
from vamatch.benches.cell import label, workers

_BENCH = spec.bench()
# the bench currents of a channel: its view's range (inputs.iin) through spec.bench_inputs / gain_inputs
# (the table's range: 1.2, 12.3, 25, 55 nA, the gain error at 1.2, 12.3, 55 nA)
RDET = _BENCH["rdet"]
OPEN = 1e15                                # a "shunt" that is an open input: 1 fA at a volt
STARVED = 0.1                              # a cell carrying less than this share of its charge is starved
RAW = "chan_{k}.raw"
SUPPLIES = ["dd", "dda", "dds", "ddb"]     # cells, TDI amplifiers, subtraction, bias
BLOCKS = {"dd": "cells", "dda": "tdi_amplifiers", "dds": "subtraction", "ddb": "bias"}
# p2 moves C_S's input plate from V_TDI down to V_replica, up to 2 V at 4 x 55 nA, and the subtraction's
# virtual ground takes about half of it until the amplifier answers: in earlier runs (not re-measured) with a
# 5 ns edge it fell to -0.56 V on IHP tt (a junction conducts: gain error -1.2 % at 55 nA, nonlinearity
# 6.6 mV, 15 mV at ff); over 200 ns the amplifier follows it (-0.33 V, +0.01 %, 0.14 mV). The output is read
# two windows after p2 starts.
P2_EDGE = 200e-9
P2_READ = 2.0
TSTEP = 10e-9
TMAX = 20e-9                               # largest step of the corner benches
TMAX_MC = 50e-9                            # the Monte Carlo's
# ngspice tolerances. The stage bench's (tdi_stage.OPTIONS: abstol 1e-14, chgtol 1e-17) cost 4x the time
# on IHP here; these moved the offset by 2 uV (IHP) and 7 uV (SKY130) and dV(four at 12.3 nA) by 1 uV
# (tt, 50 ns steps against 10 ns at the tight tolerances; earlier runs, not re-measured), against an offset
# sigma of 65-151 uV (reports/<kit>/channel.md); reltol 1e-3 moved the offset by 45 uV (SKY130) and, with
# 100 ns steps, a Monte Carlo run's gain error at 12.3 nA by 11 % (IHP): too coarse for either, though twice
# as fast.
OPTIONS = "reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16"
SEED = 20261216                            # fixed Monte Carlo seed: run j draws with setseed SEED + j
MC_RUNS = 40                               # the brief's short form; the agreement figure takes 200
MC_CHUNK = 20                              # offset runs a process
LIT_CHUNK = 5                              # gain runs a process (four transients a run): chunks of about
                                           # one cost, so two cores finish together (40 + 40 runs: 10 chunks)
WAVES = ["v(out)", "v(xc.vtdi)", "v(xc.vrep)", "v(xc.xs.isl)", "v(xc.xr.isl)", "v(xc.xs.ina)", "v(xc.xd.sg)",
         "i(vdd)", "i(vdda)", "i(vdds)", "i(vddb)"]


def timing(tdi_params):
    """The stage's timing (benches/tdi_stage.timing: cells, S1/S2, C_TDI reset -> az) and the subtraction's
    phases after the last window: p1 samples V_TDI for one window (the stage settles from the last S2),
    az3 opens one gap before p1, then p2 for one window, and the output is read at its end."""
    t = tdi_stage.timing(tdi_params)
    r, tw, te, tg = tdi_stage._r, t["tw"], t["tedge"], t["tgap"]
    tp1 = r(t["tend"] + tw)
    sub = {"tazb": r(t["trt_e"] + tg), "tazb_e": r(t["trt_e"] + tg + te),
           "taz3": r(tp1 - tg - te), "taz3_e": r(tp1 - tg), "taz3b": r(tp1), "taz3b_e": r(tp1 + te),
           "tp1": tp1, "tp1_e": r(tp1 + te), "tp2": r(tp1 + te + tg), "tp2_e": r(tp1 + te + tg + P2_EDGE)}
    sub["tread"] = r(sub["tp2"] + P2_READ * tw)
    return t, sub


def cases(chan, keys=None, mc=False):
    """The runs of a corner: zero input open (the offset) and with the shunts (the reference of every
    dV), cell 1 alone at the gain inputs, all four at every bench input, at 460 fF and (all four, and
    the zero reference) at 920 fF. mc=True: the Monte Carlo's: the offset, the zero reference and all four
    at the gain inputs, each lit case reading V_TDI before and after every transfer (`steps`): each cell's
    own charge is its step, so one run gives the sum of four AND cell 1 alone (step_k(I) - step_k(0): the
    brief's four-against-one without a run of cell 1 alone, whose other cells add only their zero-light
    steps, the same as in the zero case). `keys` keeps those named. The currents are the channel's own
    (spec.view_inputs: its range's ends and points between)."""
    inputs, gain_at = spec.view_inputs(chan)
    out = [dict(key="zero_open", what="zero input, inputs open (0 A sources): the offset", i=[0.0] * 4, rsh=OPEN, g2=0),
           dict(key="zero", what="zero input with the detectors' shunts", i=[0.0] * 4, rsh=RDET, g2=0)]
    for i in ([] if mc else gain_at):
        out.append(dict(key=f"one_{label(i)}", what=f"cell 1 alone at {label(i)}A", i=[i, 0.0, 0.0, 0.0], rsh=RDET, g2=0))
    for i in (gain_at if mc else inputs):
        out.append(dict(key=f"four_{label(i)}", what=f"all four at {label(i)}A", i=[i] * 4, rsh=RDET, g2=0,
                        det=bool(mc and i == min(inputs))))
    if not mc:
        out.append(dict(key="zero_920", what="zero input with the shunts, 920 fF", i=[0.0] * 4, rsh=RDET, g2=1))
        for i in inputs:
            out.append(dict(key=f"four_{label(i)}_920", what=f"all four at {label(i)}A, 920 fF", i=[i] * 4,
                            rsh=RDET, g2=1))
    if keys is not None:
        out = [c for c in out if c["key"] in keys]
    for c in out:
        c.setdefault("det", False)
        c.setdefault("steps", bool(mc and c["rsh"] != OPEN))
        c.setdefault("params", {})
    return out


SEED_DECK = """* start-up operating points of one unit cell in reset with its shunt (the channel's lit cases hold their
* cells' loop nodes at these while ngspice solves the operating point)
{models}
.include {netlist}
.option gmin=1e-15
X1 vdd 0 det out vbp vbn rst rstb 0 cmi_cell
* a cell whose input is open (0 A, no shunt): the replica's, and any signal cell's with an open input
X2 vdd 0 deto out2 vbp vbn rst rstb 0 cmi_cell
Vdd vdd 0 {vdd}
Vbp vbp 0 {vbp}
Vbn vbn 0 {vbn}
Vrst rst 0 {vdd}
Vrstb rstb 0 0
Idet det 0 0
Rdet det 0 {rdet}
.control
{sweeps}
.endc
.end
"""


def start_points(kit, chan, corner, netlist, currents, run_dir):
    """{current: {node: V}} of one cell's loop at each current (a lit operating point is unique; at 0 A a
    sweep from SEED_ZERO down in SEED_STEPS steps follows the biased branch), and under "open" the loop of a
    cell whose input is open (zero current, no shunt: its off state), one small ngspice run. Held (.ic) while
    the channel's operating point is solved: without them ngspice fails to solve it with the replica's open
    inputs (IHP: gmin and source stepping fail, and the pseudo-transient start leaves the lit cells starved)."""
    sw = ["op"] + [f'echo "RES o_{nd} $&v({"deto" if nd == "det" else "x2." + nd})"' for nd in tdi_stage.SEED_NODES]
    for j, i in enumerate(currents):
        if i:
            sw.append(f"dc Idet {i:g} {i:g} 1")
            idx = ""
        else:
            z, n = tdi_stage.SEED_ZERO, tdi_stage.SEED_STEPS
            sw.append(f"dc Idet {z:g} 0 {-z / n:g}")
            idx = f"[{n}]"
        for nd in tdi_stage.SEED_NODES:
            v = "v(det)" if nd == "det" else f"v(x1.{nd})"
            sw += [f"let s = {v}{idx}", f'echo "RES s_{nd}_{j} $&s"']
    text = SEED_DECK.format(models=ngspice.models(kit, corner), netlist=netlist, vdd=kit["vdd"],
                            vbp=chan["cell"]["bias"]["vbp"], vbn=chan["cell"]["bias"]["vbn"], rdet=f"{RDET:g}",
                            sweeps="\n".join(sw))
    res = _check(ngspice.run(kit, text, run_dir, "start", corner=corner), run_dir, "start-up points")
    out = {i: {nd: res[f"s_{nd}_{j}"] for nd in tdi_stage.SEED_NODES} for j, i in enumerate(currents)}
    out["open"] = {nd: res[f"o_{nd}"] for nd in tdi_stage.SEED_NODES}
    return out


def deck(kit, chan, corner, netlist, case_list, kind="schematic", seeds=None, seed0=SEED, mismatch=False,
         start=None, probe=None, hold=None):
    """The bench deck; `start` ({current: {node: V}}, start_points) holds the cells while ngspice solves the
    operating point: as .nodeset where a case has lit inputs (a guess, released before the operating point
    is final: with mismatch each cell finds its own; .ic held them at the nominal cell's, and the loop, 150-270
    Hz at 1.2 nA (reports/<kit>/noise.md), drifted from there for the whole run), as .ic where every input is
    open (the open state is the nominal one, and only .ic made IHP's operating point converge there)."""
    tdi = chan["tdi"]
    t, sub = timing(tdi)
    # each signal cell held at the operating point of its input: its current with the shunt, or open
    cl = [dict(c, g2=kit["vdd"] if c["g2"] else 0, seed=["open" if c["rsh"] == OPEN else i for i in c["i"]])
          for c in case_list]
    sd = {"nodes": tdi_stage.SEED_NODES, "at": start}
    models = cell_mc.models(kit, corner) if mismatch else ngspice.models(kit, corner)
    return templates.render(
        "bench_channel.sp.j2", corner=corner, netlist_kind=kind, models=models, netlist=str(netlist),
        vdd=kit["vdd"], vref=chan["inputs"]["vref"], vro=chan["inputs"]["vro"], iref=f"{chan['bias']['iref_a']:g}",
        cload=f"{tdi['inputs']['cload']:g}", rdet=f"{RDET:g}", open=f"{OPEN:g}", t=t, sub=sub, cases=cl,
        seed=sd, seeds=seeds, seed0=seed0, options=OPTIONS, tstep=TSTEP,
        tstop=tdi_stage._r(sub["tread"] + 5 * TSTEP), tmax=TMAX_MC if seeds else TMAX,
        raw=None if (seeds or probe) else RAW, waves=WAVES, supplies=SUPPLIES, supplies_i=[f"i{s}" for s in SUPPLIES],
        probe=probe, hold=hold or ("ic" if sd is None or all(c["rsh"] == OPEN for c in cl) else "nodeset"))


def line(x, y):
    """Least-squares line through (x, y): (slope, largest |deviation|)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    c = np.polyfit(x, y, 1)
    return float(c[0]), float(np.max(np.abs(y - np.polyval(c, x))))


def figures(get, case_list, chan):
    """Figures of one corner (or one Monte Carlo run) from get(name) -> the reading of a case, name
    'v' (the output), 'vt', 'vr' ... and the case's key; at the channel's own inputs (spec.view_inputs)."""
    inputs, gain_at = spec.view_inputs(chan)
    keys = [c["key"] for c in case_list]
    v = {k: get("v", k) for k in keys}
    out = {"v_out_v": v, "v_tdi_v": {k: get("vt", k) for k in keys}, "v_rep_v": {k: get("vr", k) for k in keys}}
    if "zero_open" in v:
        out["offset_v"] = float(v["zero_open"] - chan["inputs"]["vro"])
        out["offset_tdi_v"] = float(out["v_tdi_v"]["zero_open"] - out["v_rep_v"]["zero_open"])
    if "zero" not in v:
        return out
    dv = {k: x - v["zero"] for k, x in v.items() if k in keys and not k.endswith("_920") and k.startswith(("one", "four"))}
    if "zero_920" in v:
        dv |= {k: x - v["zero_920"] for k, x in v.items() if k.endswith("_920") and k != "zero_920"}
    out["dv_v"] = dv
    out["gain_error"] = {label(i): float(dv[f"four_{label(i)}"] / (4 * dv[f"one_{label(i)}"]) - 1.0)
                         for i in gain_at if f"one_{label(i)}" in dv and f"four_{label(i)}" in dv}
    ins = [i for i in inputs if f"four_{label(i)}" in dv]
    if len(ins) > 2:
        s, nl = line(ins, [dv[f"four_{label(i)}"] for i in ins])
        out["slope_v_per_a"], out["nonlinearity_v"] = s, nl
        ins9 = [i for i in inputs if f"four_{label(i)}_920" in dv]
        if len(ins9) > 2:
            s9, nl9 = line(ins9, [dv[f"four_{label(i)}_920"] for i in ins9])
            out["nonlinearity_920_v"] = nl9
            out["gain_ratio_920"] = s9 / s
    return out


def corner_figures(res, case_list, chan):
    n = {c["key"]: i for i, c in enumerate(case_list)}
    f = figures(lambda m, k: float(res[f"{m}_{n[k]}"]), case_list, chan)
    cases = range(len(case_list))

    def ext(m, how):                   # over the cases, by spec.pick: a reading not parsed (NaN) gives NaN
        return float(spec.pick({i: res.get(f"{m}_{i}") for i in cases}, how)[0])
    sup = {BLOCKS[s]: abs(ext(f"i{s}", "abs")) for s in SUPPLIES}
    f["supply_a"] = sup
    # the reference current is drawn from vddb through the bias block's PMOS diode into the iref pin: it is
    # in the bias block's supply already
    f["supply_total_a"] = float(sum(sup.values()))
    f["vmax_v"] = ext("vmax", "max")
    f["vtdi_max_v"] = ext("vtmax", "max")
    f["visl_min_v"] = ext("vislmin", "min")
    f["vsg_min_v"] = ext("vsgmin", "min")
    f["v_start_v"] = {"tdi": float(res[f"vt0_{n['zero_open']}"]), "replica": float(res[f"vr0_{n['zero_open']}"])} \
        if "zero_open" in n else {}
    return f


def readings(res, case_list):
    """{case key: {name: value}} of a corner's reading table (`name_j`: case j's reading)."""
    out = {c["key"]: {} for c in case_list}
    for k, v in res.items():
        name, _, j = k.rpartition("_")
        if j.isdigit() and int(j) < len(case_list):
            out[case_list[int(j)]["key"]][name] = float(v)
    return out


def from_readings(read, case_list, chan):
    """A corner's figures (corner_figures) from {case key: {name: value}}, in the order of `case_list`."""
    res = {f"{name}_{j}": v for j, c in enumerate(case_list) for name, v in read[c["key"]].items()}
    return corner_figures(res, case_list, chan)


def _check(out, d, what):
    bad = tdi_stage.control_errors(out)
    if bad:
        raise VamatchError(f"channel bench {what}: ngspice control error '{bad[0]}'; run folder kept: {d}")
    return ngspice.results(out)


def netlist_file(d, text):
    d.mkdir(parents=True, exist_ok=True)
    p = d / "channel.sp"
    p.write_text(text)
    return p.resolve()


def run(kit, chan, netlist_text, corners, run_root, kind="schematic", case_list=None, name="chan", cases_at=None):
    """The corner benches: one run folder and one ngspice a corner, corners in parallel (never more
    workers than cores). `cases_at`: {corner: case list} where a corner runs other cases than `case_list`
    (CI's short form, flow.bench_channel). Returns {corner: figures}, each with its cases' readings
    (`readings`: {case key: {name: value}})."""
    for c in corners:
        kits.corner(kit, c)
    cl = case_list or cases(chan)
    at = {c: (cases_at or {}).get(c) or cl for c in corners}

    def groups(cl):     # two decks a corner: the open-input cases (no start-up hold) and the lit ones (held)
        return [g for g in ([c for c in cl if c["rsh"] == OPEN], [c for c in cl if c["rsh"] != OPEN]) if g]

    def one(job):
        c, g = job
        d = Path(run_root) / f"{name}_{kind}_{c}" / ("open" if g[0]["rsh"] == OPEN else "lit")
        net = netlist_file(d, netlist_text)
        t, sub = timing(chan["tdi"])
        (d / "cases.json").write_text(json.dumps({"timing": t, "sub": sub, "cases": g, "raw": RAW}, indent=1))
        st = start_points(kit, chan, c, net, sorted({i for case in g for i in case["i"]}), d / "start")
        said = ngspice.run(kit, deck(kit, chan, c, net, g, kind, start=st), d, "bench", corner=c)
        res = _check(said, d, f"at {c}")
        need = [f"v_{i}" for i in range(len(g))]
        if any(k not in res or np.isnan(res[k]) for k in need):
            raise VamatchError(f"channel bench at {c} gave no readings; run folder kept: {d}")
        return c, g, res, ngspice.probed(said)

    jobs = [(c, g) for c in corners for g in groups(at[c])]
    with ThreadPoolExecutor(workers(len(jobs))) as ex:
        done = list(ex.map(one, jobs))
    out = {}
    for c in corners:
        res, cc, probe = {}, [], {}
        for cn, g, r, p in done:       # one reading table a corner: the cases renumbered in order
            if cn != c:
                continue
            probe = probe or p         # every deck of the corner was proven (ngspice.run); the first's readings
            for i, case in enumerate(g):
                j = len(cc)
                cc.append(case)
                res |= {k.rsplit("_", 1)[0] + f"_{j}": v for k, v in r.items() if k.rsplit("_", 1)[-1] == str(i)}
        f = corner_figures(res, cc, chan)
        f["readings"] = readings(res, cc)
        f["run_dir"] = str(Path(run_root) / f"{name}_{kind}_{c}")
        f["corner_probe"] = probe
        out[c] = f
    return out


def mc(kit, chan, netlist_text, run_root, runs=MC_RUNS, seed=SEED, gain_runs=MC_RUNS, corner="tt", name="mc", short=None):
    """The Monte Carlo: `runs` draws of the offset (run j: setseed seed + j), the first `gain_runs` of them
    with the gain cases too; in processes of MC_CHUNK runs, in parallel. Returns a dict: per run the
    offset and (gain runs) the TDI gain error at 12.3 nA, the nonlinearity and the detector nodes at 1.2 nA;
    the statistics (the short form's offset over the first `short` runs, default gain_runs); the per-run CSV in
    the run folder."""
    if int(runs) != runs or runs < 2:
        raise VamatchError(f"Monte Carlo runs must be an integer >= 2, got {runs}")
    full = cases(chan, mc=True)
    inputs, gain_at = spec.view_inputs(chan)
    off = [c for c in full if c["rsh"] == OPEN]
    lit = [c for c in full if c["rsh"] != OPEN]
    # the offset of every run (open inputs, no start-up hold) in processes of MC_CHUNK runs; the gain
    # cases of the first gain_runs runs (lit, held) in processes of their own
    chunks = [(a, min(runs, a + MC_CHUNK), off) for a in range(0, runs, MC_CHUNK)]
    chunks = [(a, min(gain_runs, a + LIT_CHUNK), lit) for a in range(0, min(runs, gain_runs), LIT_CHUNK)] + chunks

    def one(ch):
        a, b, cl = ch
        d = Path(run_root) / f"{name}_{'open' if cl is off else 'lit'}_{a:03d}_{b - 1:03d}"
        net = netlist_file(d, netlist_text)
        seeds = [seed + j for j in range(a, b)]
        st = start_points(kit, chan, corner, net, sorted({i for case in cl for i in case["i"]}), d / "start")
        res = _check(ngspice.run(kit, deck(kit, chan, corner, net, cl, "schematic", seeds, seed, True, st), d, "mc",
                                     corner=corner),
                     d, f"Monte Carlo runs {a}..{b - 1}")
        rows = []
        for jl, j in enumerate(range(a, b)):
            n = {c["key"]: i for i, c in enumerate(cl)}
            try:
                f = figures(lambda m, k: float(res[f"{m}_{jl}_{n[k]}"]), cl, chan)
            except KeyError:
                raise VamatchError(f"Monte Carlo run {j} gave no reading; run folder kept: {d}")
            row = {"run": j, "seed": seed + j}
            if "offset_v" in f:
                row |= {"offset_v": f["offset_v"], "offset_tdi_v": f["offset_tdi_v"]}
            if "zero" in n:
                def steps(key):
                    w = [float(res[f"vw{k}_{jl}_{n[key]}"]) for k in range(5)]
                    return np.diff(w)
                z = steps("zero")
                for i in gain_at:
                    d = steps(f"four_{label(i)}") - z
                    row[f"step1_{label(i)}"] = float(d[0])
                    row[f"gain_error_{label(i)}"] = float(d.sum() / (4 * d[0]) - 1) if d[0] else float("nan")
                row["nonlinearity_v"] = f["nonlinearity_v"]
                k4 = n[f"four_{label(min(inputs))}"]
                row |= {f"vdet{k}_v": float(res[f"vd{k}_{jl}_{k4}"]) for k in range(1, 5)}
            rows.append(row)
        return rows

    with ThreadPoolExecutor(workers(len(chunks))) as ex:
        got = [r for rs in ex.map(one, chunks) for r in rs]
    merged = {}
    for r in got:                    # a run's offset row and its gain row, one row
        merged.setdefault(r["run"], {}).update(r)
    import pandas as pd
    df = pd.DataFrame([merged[j] for j in sorted(merged)])
    Path(run_root).mkdir(parents=True, exist_ok=True)
    csv = Path(run_root) / "channel_mc.csv"
    df.to_csv(csv, index=False, float_format="%.10g")
    return {"kit": kit["name"], "seed": seed, "runs": runs, "gain_runs": gain_runs, "corner": corner,
            "csv": str(csv), **stats(df, gain_runs, chan, short)}


def stats(df, gain_runs, chan, short=None):
    """The Monte Carlo's figures from its per-run frame: offset mean, sigma, |mean| + 3 sigma over all runs
    and over the first `short` runs (default gain_runs; the brief's short form); gain error and nonlinearity |mean| + 3 sigma;
    starved inputs at the smallest current (V(det) below -0.9 x I Rdet: the mirror carries < 10 %); the
    currents are the channel's own (spec.view_inputs)."""
    inputs, gain_at = spec.view_inputs(chan)
    def ms(x):
        x = np.asarray(x, float)
        return float(x.mean()), float(x.std(ddof=1)), float(abs(x.mean()) + 3 * x.std(ddof=1))
    out = {}
    m, s, t = ms(df.offset_v)
    out["offset"] = {"mean_v": m, "sigma_v": s, "mean_3sigma_v": t, "n": int(len(df))}
    short = df[df.run < (gain_runs if short is None else short)]
    m, s, t = ms(short.offset_v)
    out["offset_short"] = {"mean_v": m, "sigma_v": s, "mean_3sigma_v": t, "n": int(len(short))}
    cols = [f"gain_error_{label(i)}" for i in gain_at]
    if all(c in df for c in cols) and df[cols[0]].notna().sum() > 1:
        g = df[df[f"step1_{label(gain_at[0])}"].notna()]
        out["gain_error"] = {}
        for i, col in zip(gain_at, cols):
            # a run whose cell 1 gives less than a tenth of the median charge is starved there: its
            # four-against-one is a ratio over nothing (the dead zone, counted), not a gain error
            step = g[f"step1_{label(i)}"]
            live = g[step > STARVED * float(np.median(step))]
            m, s, t = ms(live[col]) if len(live) > 1 else (float("nan"),) * 3
            out["gain_error"][label(i)] = {"mean": m, "sigma": s, "mean_3sigma": t, "n": int(len(live)),
                                           "starved_runs": int(len(g) - len(live))}
        m, s, t = ms(g.nonlinearity_v)
        out["nonlinearity"] = {"mean_v": m, "sigma_v": s, "mean_3sigma_v": t, "n": int(len(g))}
        i = min(inputs)
        vd = g[[f"vdet{k}_v" for k in range(1, 5)]].values
        out["starved"] = {"cells": int((vd < -(1 - STARVED) * i * RDET).sum()), "of": int(vd.size), "at_a": i}
    return out
