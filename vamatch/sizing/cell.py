"""Sizing of the CMI unit cell by gm/ID and Pelgrom.

Hand analysis behind the rules (thesis 3.2, 3.3.1.1; the benches check every figure):
- Noise sets the mirror gate area (issue 13). The input loop MN1/MN2 holds the detector node `det`;
  the noise voltage of its devices at `det` drives a noise current through the detector's 1 MOhm
  shunt, and at the frame's frequencies that is the loop's own flicker: with the shunt noiseless
  the cell's output current, integrated through the 10 us window's sinc^2 from 1 Hz, carried
  2792 e- rms at 1.2 nA (SKY130 tt; IHP 2847) when settling capped the area (tau <= tint/5),
  mostly flicker of MN1, MN2, MP1, MP2 (7.6 pA/rtHz at 1 Hz; earlier sizings' runs, not re-measured).
  Flicker charge goes as 1/(W L): gate area x4 gave 1415 / 1502 e-, x8 1023 / 1084 e- then, where
  the channel needs about 1000-1200 e- a cell (the committed views give 901 / 1168 e- at tt,
  reports/<kit>/noise.md). So the rule keeps the settling form, tau = C_gate/gm(Imin) = tint/ntau, but
  with ntau = 0.625 (about 8x the area of ntau = 5): the gate area is as large as that tau allows.
- What it costs: with the shunt the loop's bandwidth at Imin is set by gm Rdet << 1, not by tau
  (about 1.5 kHz at 1.2 nA before, an earlier run; 150-250 Hz at tt in the committed views,
  reports/<kit>/noise.md), so the loop lags a step of light by more frames (the lag row); the cell
  grows (area), and the long mirror rows are folded in the layout to keep every diffusion within the
  kit's latch-up distance of a tap.
- Where no length of a mirror holds its cascode bias window at that tau (a wider device has less
  VGS at Imin, and the window is VGS(Imin) minus the cascode's VGS span), its tau is relaxed in
  steps (ntau x 1.25, at most `relax_steps`) until one does; each mirror's ntau is recorded
  (predicted.ntau_n, ntau_p).
- For that area, current-mirror mismatch sigma(dI/I) = (gm/ID) * AVT / sqrt(WL) falls
  with gm/ID, so the longest L whose width still splits into `units` devices of at
  least Wmin is taken (longest L = lowest gm/ID at the same area). The mirrors may take the long
  lengths of the gm/ID tables (16, 20 um; gmid.LONG): at 8x the area and L = 8 um the zero-light
  detector bias broke 100 uV at ff (below); a small W/L keeps VGS(I0) up.
- Cascode gates (weak inversion saturates at |VDS| ~ 4 kT/q): the matched devices need |VDS| >= vds_min at the largest current,
  the cascodes need |VDS| >= vds_min at the smallest; the bias is the centre of that window.
- The smallest current the loop carries is not Imin but the zero-light one (issue 6): with no
  light the MN1/MN2 loop self-biases at I0 = V(det)/Rdet, about 0.1 nA for the 100 uV the detector
  may sit off ground. There the diode-side cascodes (MN2C's drain is the gate node g, MP1C's is vm)
  have the least |VDS|; in triode they need more |VGS|, their sources (q, a) move against their
  partners' (p, b), and the pair's VDS difference becomes detector bias. So the bias is the centre
  of the window from I0 to Imax, and the NMOS length is the one whose window at I0 is widest (a
  longer L raises VGS(I0) while the cascode's VGS span, n kT/q ln(Imax/I0), stays). The cascode
  takes the matched device's length: its DIBL turns the 2 V between vm and g into p - q (in an
  earlier sizing's run, not re-measured: 10 mV at L = 1 um measured on SKY130, under 1 mV at 8 um;
  at 2 um the SKY130 ss corner lost the window at 55 nA). The signal range [Imin, Imax] must still
  have vds_min on both sides.
- That window is short of 2 x 4 kT/q at I0 (n kT/q ln(Imax/I0) of cascode VGS against a pair VGS
  of about 0.45 V), and the two sides do not weigh alike: a cascode in triode at I0 moves p - q by
  tens of mV while the pair, far in saturation there (|VDS| ~ 0.4 V), turns that into little
  current; at Imax the pair's |VDS| is smallest and the detector-bias error goes as
  e^(-VDS/UT)/UT times p - q. So the matched device gets at least vds_pair = 6.5 kT/q at Imax
  (0.06 /V of that sensitivity) and the zero-light cascode what remains; measured on SKY130 at
  ff/ss in an earlier sizing's run (not re-measured), this took the worst |V(det)| from 199 uV (the
  centre) to 73 uV.
- With no light the loop's imbalance dI holds V(det) = sqrt(n kT/q dI Rdet) (0.3 pA is 100 uV), and
  wider pairs make it larger: their VGS(I0) is lower, so vm (vdd - VSG of the PMOS diode) rises and
  g falls. Measured in an earlier sizing's run, not re-measured (ngspice op, IHP ff, 8x the area at
  L = 8 um): MN1C's avalanche current at VDS = vm - p = 2.6 V takes 0.28 pA out of vm, MP2C's
  gate-induced drain leakage puts 0.09 pA a 0.7 um into g, MP1C in triode leaves MP1/MP2 0.12 V apart
  in VDS (0.09 pA): 130 uV; on SKY130 p - q through the pairs' DIBL held 110 uV at ff. None of it is
  in the gm/ID tables, so the cascode gates are trimmed by measurement: ngspice operating points of
  the cell in reset with the shunt (the bench's reading), vbn x vbp on a grid around the tables' bias
  (TRIM_N x TRIM_P), at every bench corner, zero light and every bench current; the pair with the
  smallest worst |V(det)| is taken. Where that worst stays above det_target x the row's limit (0.9 x
  100 uV, a margin for the extracted cell), ntau is relaxed one step for both mirrors and the cell
  sized again.
"""
import math
import re
import shutil
from pathlib import Path

from vamatch import VamatchError, kits
from vamatch.models import gmid

Q = 1.602176634e-19

DEFAULTS = dict(iin=(1.2e-9, 55e-9), tint=10e-6, cint=(460e-15, 920e-15), ntau=0.625, relax=1.25, relax_steps=12, trim=True, det_target=0.9,
                units=2, vds_min=4 * 0.02585, vds_pair=6.5 * 0.02585, cap_unit=115e-15,
                # um, the widest mirror unit (as the stage's, sizing/tdi.py): at large currents tau asks for mm-wide
                # units (66 mm at 0.9 uA on SKY130, past its models' 100 um bins: ngspice found no model)
                unit_w_max=10.0)


def snap(x, grid=0.01, up=False):
    n = x / grid
    return round((math.ceil(n - 1e-9) if up else round(n)) * grid, 6)


def unit_width(tab, l, tau, gates, units, imin, wmin, wmax=None):
    """Width of one unit (of `units`) at length l whose diode node settles with tau = gates Cgg/gm at
    imin, at most `wmax` (a wider unit would settle faster still: the widest the layout takes); None when even
    Wmin is slower."""
    # gate capacitance one device may have; gm moves a little with W, so iterate (by count)
    w = units * wmin * 4
    wu = snap(w / units)
    for _ in range(6):
        small = gmid.at_current(tab, l, w, imin)
        w_new = w * tau / (gates * small["cgg"] / small["gm"])
        wu = snap(w_new / units, up=False)
        if wu < wmin:        # tau asks for a unit under Wmin (a small imin: gm falls with it): none is fast enough
            return None
        w_new = wu * units
        if wmax and wu >= wmax:  # large currents ask for wider units than a unit may be: the widest meets tau
            wu, w_new = snap(wmax), snap(wmax) * units
        if abs(w_new - w) < 1e-9:
            break
        w = w_new
    small = gmid.at_current(tab, l, w, imin)
    while gates * small["cgg"] / small["gm"] > tau and wu >= wmin:
        wu = snap(wu - 0.01)
        w = wu * units
        small = gmid.at_current(tab, l, w, imin)
    return wu if wu >= wmin else None


def mirror(kit, dev, imin, imax, i0, gates, tau, units, avt_pair, tables, key, vds_min, vds_pair, casc, wmax=None):
    """Size one mirror: returns dict(w total, l, unit w, cascode l) and its predicted figures.

    `key` is the figure the mirror is chosen by: "sigma_i" (current copy error) for the
    PMOS that carries the signal, "window" (widest cascode window at the zero-light current
    i0, then the lowest offset) for the NMOS pair that holds the detector bias. The shortest
    bin is left out: its DIBL spoils any mirror.
    """
    d = kits.device(kit, dev)
    tab = tables(dev)
    best, why = None, {"slow": [], "window": [], "off": []}
    for l in sorted(gmid.lengths(kit, dev, long=True))[1:]:
        try:
            cand = candidate(tab, casc, l, tau, gates, units, imin, imax, i0, d["wmin"], avt_pair, vds_min, vds_pair,
                             wmax)
        except gmid.OffTable:            # the table holds no operating point at this length: no candidate
            why["off"].append(l)
            continue
        if cand is None or cand["vb_margin"] < 0:
            why["slow" if cand is None else "window"].append(l)
            continue
        rank = (-cand["vb_margin_i0"], cand["sigma_vt"]) if key == "window" else (cand[key],)
        if best is None or rank < best[0]:
            best = (rank, cand)
    if best is None:
        said = {"slow": f"even {units} units of Wmin settle slower than tau", "window": "no cascode bias window "
                f"holds both {imin:.3g} and {imax:.3g} A", "off": "the gm/ID table holds no operating point"}
        raise VamatchError(f"no length of {dev} meets tau <= {tau:.3g} s at {imin:.3g} A with a cascode bias window: "
                           + "; ".join(f"{said[k]} at L = {', '.join(f'{l:g}' for l in ls)} um"
                                       for k, ls in why.items() if ls))
    return best[1]


def candidate(tab, casc, l, tau, gates, units, imin, imax, i0, wmin, avt_pair, vds_min, vds_pair, wmax=None):
    """One length's mirror: its unit width, operating points and cascode bias window (vb_margin: negative where
    none holds the range); None where no unit width meets tau."""
    wu = unit_width(tab, l, tau, gates, units, imin, wmin, wmax)
    if wu is None:
        return None
    w = wu * units
    small = gmid.at_current(tab, l, w, imin)
    big = gmid.at_current(tab, l, w, imax)
    sig = big["gmid"] * avt_pair / math.sqrt(w * l)   # sigma(dI/I) of a pair at Imax
    cand = dict(w=w, l=l, wu=wu, lc=l, gmid_max=big["gmid"], gmid_min=small["gmid"],
                vgs_max=big["vgs"], vgs_min=small["vgs"],
                tau=gates * small["cgg"] / small["gm"], sigma_i=sig,
                sigma_vt=avt_pair / math.sqrt(w * l))
    # the signal range must hold vds_min on both sides; the bias serves the zero-light current too
    # the cascode is one unit wide: its drain junction leaks at the loop's high-voltage nodes
    # (vm, g), and the imbalance dI of those leaks holds the detector at about
    # sqrt(n kT/q dI Rdet) with no light (0.4 pA -> 120 uV measured on IHP at ff in an earlier sizing's
    # run, not re-measured)
    cand["wc"] = wc = wu
    _, cand["vb_margin"] = cascode_bias(casc, l, wc, imin, imax, cand["vgs_min"], vds_min)
    vgs0 = gmid.at_current(tab, l, w, i0)["vgs"]
    cand["vb"], cand["vb_margin_i0"] = cascode_bias(casc, l, wc, i0, imax, vgs0, vds_min, vds_pair)
    return cand


def cascode_bias(tab_c, lc, w, imin, imax, vgs_m, vds_min, vds_pair=None):
    """Gate bias (magnitude from the rail) of a cascode over a matched device of gate voltages vgs_m,
    and the window's margin: (bias, margin). The bias is the centre of the window, but with
    `vds_pair` never less than that on the matched device at imax (the cascode at imin takes
    what remains)."""
    vc_max = gmid.at_current(tab_c, lc, w, imax)["vgs"]
    vc_min = gmid.at_current(tab_c, lc, w, imin)["vgs"]
    lo = vds_min + vc_max                      # matched device saturated at Imax
    hi = vgs_m - vds_min + vc_min       # cascode saturated at Imin
    vb = (lo + hi) / 2
    if vds_pair is not None:
        vb = max(vb, vc_max + vds_pair)
    return vb, (hi - lo) / 2


def cap_value(cap, w, l):
    """The kit's MIM model: density on (W + edge)(L + edge) plus perimeter on 2 (W + L), in F."""
    return cap["density"] * (w + cap["edge"]) * (l + cap["edge"]) + cap.get("perimeter", 0.0) * 2 * (w + l)


def cap_side(cap, c):
    """Side of a square unit of capacitance c (the root of cap_value(s, s) = c), snapped to the grid."""
    a, e, p = cap["density"], cap["edge"], cap.get("perimeter", 0.0)
    b, k = 2 * a * e + 4 * p, a * e * e - c
    return snap((-b + math.sqrt(b * b - 4 * a * k)) / (2 * a), cap["grid"])


def det_bias_limit():
    """The detector-bias limit (spec row cell_det_bias), V."""
    from vamatch import spec
    return next(r["limit"] for r in spec.rows() if r["id"] == "cell_det_bias") * 1e-6


def zero_light_current():
    """The loop current with no light: the detector-bias limit (spec row cell_det_bias) driven
    through the detector's shunt (the table's bench rdet)."""
    from vamatch import spec
    return det_bias_limit() / spec.bench()["rdet"]


# cascode gate trims tried around the tables' bias (V): zero light favours a lower vbn (p - q), the
# largest current at ss a lower vbp (the PMOS pair's VDS)
TRIM_N = (-0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15)
TRIM_P = (-0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1)
_OPS = {}


def det_bias_ops(kit, netlist, corner, grid, currents):
    """|V(det)| at the end of reset (rst high, the bench's operating point) for each (vbn, vbp) of grid
    and each detector current, shunt in place: one ngspice process of op points. {(vbn, vbp): [V]}."""
    import tempfile
    from vamatch import spec
    from vamatch.benches import ngspice
    # the key leaves out the kit's MIM lines: a capacitor is open at the operating point (both kits' MIM models
    # are a C, IHP's behind a series R), so a cell differing only in its capacitors (a --cint pair's C2, the
    # range's C_int) has the same points; those sizings share one trim a process
    cap = re.compile(rf"^\S+ .*\b{re.escape(kit['cap']['model'])}\b.*$", re.M)
    key = (kit["name"], cap.sub("", netlist), corner, grid, currents)
    if key in _OPS:
        return _OPS[key]
    loop = "\n".join(f"alter vbn dc = {a}\nalter vbp dc = {b}\nalter idet dc = {i:g}\nop\n"
                     f"echo \"RES {k} {j} $&v(det)\" >> trim.txt" for k, (a, b) in enumerate(grid) for j, i in enumerate(currents))
    deck = (f"* cell operating points for the cascode trim, {corner}\n{ngspice.models(kit, corner)}\n{netlist}\n"
            f".option gmin=1e-15\nX1 vdd 0 det out vbp vbn vdd 0 0 cmi_cell\nVdd vdd 0 {kit['vdd']}\n"
            f"Vbp vbp 0 {grid[0][1]}\nVbn vbn 0 {grid[0][0]}\nIdet det 0 dc 0\nRdet det 0 {spec.bench()['rdet']:g}\n"
            f".control\n{loop}\n.endc\n.end\n")
    # the readings go to a file: on stdout ngspice's gmin-stepping notes (stderr) cut into the lines. The run
    # folder is a run folder (removed when every point is read): a failed trim keeps it, as its error says
    base = spec.runs_dir(None).resolve()
    base.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix=f"{kit['name']}-cell-trim-{corner}-", dir=base))
    ngspice.run(kit, deck, d, "trim", corner=corner)
    res = d / "trim.txt"
    text = res.read_text() if res.exists() else ""
    out = {g: [None] * len(currents) for g in grid}
    for line in text.splitlines():
        f = line.split()
        if len(f) == 4 and f[0] == "RES":
            out[grid[int(f[1])]][int(f[2])] = abs(float(f[3]))
    if any(v is None for vs in out.values() for v in vs):
        raise VamatchError(f"cascode trim: ngspice left operating points unsolved at {corner}; run folder kept: {d}")
    shutil.rmtree(d, ignore_errors=True)
    _OPS[key] = out
    return out


def trim_bias(kit, params, target):
    """Trim the cascode gates (vbn, vbp) on the grid TRIM_N x TRIM_P around the tables' bias to the
    smallest worst |V(det)| over the bench corners and currents (zero light too), measured by ngspice.
    Writes params' bias and predicted det-bias figures; True when that worst is within target."""
    from concurrent.futures import ThreadPoolExecutor
    from vamatch import spec, templates
    from vamatch.benches.cell import workers
    b0 = params["bias"]
    grid = tuple((round(b0["vbn"] + a, 3), round(b0["vbp"] + b, 3)) for a in TRIM_N for b in TRIM_P)
    # zero light and the cell's own bench currents (its range's ends and points between)
    currents = (0.0,) + tuple(spec.bench_inputs(params["inputs"]["iin"]))
    corners = spec.bench()["corners"][kit["name"]]
    net = templates.cell_netlist(kit, params)
    with ThreadPoolExecutor(workers(len(corners))) as ex:
        ops = dict(zip(corners, ex.map(lambda c: det_bias_ops(kit, net, c, grid, currents), corners)))
    worst = {g: max(max(ops[c][g]) for c in corners) for g in grid}
    # the smallest worst; among equals (0.5 uV) the one nearest the tables' bias
    best = min(grid, key=lambda g: (round(worst[g] * 2e6), abs(g[0] - b0["vbn"]) + abs(g[1] - b0["vbp"])))
    params["bias"] = {"vbn": best[0], "vbp": best[1]}
    pr = params["predicted"]
    pr["bias_tables"] = dict(b0)
    pr["det_bias_op_v"] = float(f"{worst[best]:.4g}")
    pr["det_bias_op_at"] = {c: [float(f"{v:.4g}") for v in ops[c][best]] for c in corners}
    pr["det_bias_target_v"] = float(f"{target:.4g}")
    return worst[best] <= target


def avt_pairs(kit, folder=None):
    """Pair AVT (V um) of the matched devices, from the kit's committed Pelgrom fits
    (views/<kit>/pelgrom_<dev>.yaml, written by `vamatch pelgrom`; or those of the view folder `folder`)."""
    from vamatch.models import pelgrom
    return {t: pelgrom.load(kit, kit[f"mirror_{t}"], folder)["avt"] for t in ("n", "p")}


def size(kit, iin=None, tint=None, cint=None, tables=None, cpar=0.0, **kw):
    """Size the cell. `cpar` is the out-node parasitic capacitance measured on the extracted
    layout (back-annotation): the MIM array is drawn for cint - cpar, so the node integrates
    on cint in silicon, not on cint plus the drains and wiring."""
    p = dict(DEFAULTS, avt_pair=avt_pairs(kit), i0=zero_light_current())
    p.update({k: v for k, v in dict(iin=iin, tint=tint, cint=cint, **kw).items() if v is not None})
    imin, imax = min(p["iin"]), max(p["iin"])
    if imin <= 0:
        raise VamatchError(f"detector current must be positive, got {imin:g} A")
    if p["tint"] <= 0:
        raise VamatchError(f"integration time must be positive, got {p['tint']:g} s")
    c0 = p["cint"][0] if isinstance(p["cint"], (list, tuple)) else p["cint"]
    if c0 <= 0:
        raise VamatchError(f"integration capacitor must be positive, got {c0:g} F")
    tables = tables or (lambda dev, vsb=0.0: gmid.table(kit, dev, "tt", vsb=vsb))
    # cascode tables at the back bias the cascode source sits at (about 2 vds_min)
    cn, cp = (tables(d, 2 * p["vds_min"]) for d in (kit["mirror_n"], kit["mirror_p"]))
    n, pdev, sw = kit["mirror_n"], kit["mirror_p"], kit["switch_n"]

    def relaxed(dev, gates, t, key, casc, start):
        """The mirror at the largest area (tau = tint/ntau) that still holds its cascode window:
        ntau grows by `relax` a step, by count, until a length does. Returns (mirror, ntau)."""
        nt = start
        for k in range(p["relax_steps"] + 1):
            try:
                return mirror(kit, dev, imin, imax, p["i0"], gates, p["tint"] / nt, p["units"], p["avt_pair"][t],
                              tables, key, p["vds_min"], p["vds_pair"], casc, p["unit_w_max"]), nt
            except VamatchError:
                if k == p["relax_steps"]:
                    raise
                nt *= p["relax"]

    if p["ntau"] <= 0:
        raise VamatchError(f"ntau must be positive, got {p['ntau']:g}")

    def build(nt):
        """The cell with both mirrors sized from ntau = nt (each relaxed further where its window asks)."""
        (mn, ntau_n), (mp, ntau_p) = relaxed(n, 2, "n", "window", cn, nt), relaxed(pdev, 3, "p", "sigma_i", cp, nt)
        lcn, lcp = mn["lc"], mp["lc"]
        vbn, mbn, vbp_mag, mbp = mn["vb"], mn["vb_margin"], mp["vb"], mp["vb_margin"]
        dn = kits.device(kit, n)
        wsw = snap(2 * dn["wmin"], up=True)
        # unit MIM capacitors of about cap_unit; side from C = density (s + edge)^2
        cap = kit["cap"]
        cmim = c0 - cpar
        if cmim <= 0:
            raise VamatchError(f"out-node parasitic {cpar:g} F leaves no room for a {c0:g} F integration capacitor")
        m = max(1, round(cmim / p["cap_unit"]))
        side = cap_side(cap, cmim / m)
        c_drawn = m * cap_value(cap, side, side)

        def unit(dev, w, l, m):
            return dict(dev=dev, w=w, l=l, m=m)

        u = p["units"]
        devices = {
            "MN1": unit(n, mn["wu"], mn["l"], u), "MN2": unit(n, mn["wu"], mn["l"], u),
            "MN1C": unit(n, mn["wc"], lcn, 1), "MN2C": unit(n, mn["wc"], lcn, 1),
            "MP1": unit(pdev, mp["wu"], mp["l"], u), "MP2": unit(pdev, mp["wu"], mp["l"], u),
            "MP3": unit(pdev, mp["wu"], mp["l"], u),
            "MP1C": unit(pdev, mp["wc"], lcp, 1), "MP2C": unit(pdev, mp["wc"], lcp, 1),
            "MP3C": unit(pdev, mp["wc"], lcp, 1),
            "MR": unit(sw, wsw, dn["lmin"], 1),
            # dummy switch: half the reset switch, so it takes back the half of the channel charge
            "MRD": unit(sw, snap(wsw / 2), dn["lmin"], 1),
            # matching dummies at both ends of each common-centroid row
            "MDN": unit(n, mn["wu"], mn["l"], 2), "MDP": unit(pdev, mp["wu"], mp["l"], 2),
        }
        e = Q
        pred = {
            "tau_n_s": mn["tau"], "tau_p_s": mp["tau"],
            "ntau_n": float(ntau_n), "ntau_p": float(ntau_p),             # tint / tau each mirror was sized to (after relaxing)
            "sigma_mirror_gain": mp["sigma_i"],             # PMOS copy MP1 -> MP3, at Imax
            "sigma_det_bias_v": mn["sigma_vt"],             # MN1/MN2 offset = detector bias
            "gmid_n": [mn["gmid_min"], mn["gmid_max"]], "gmid_p": [mp["gmid_min"], mp["gmid_max"]],
            "vbn_margin_v": mbn, "vbp_margin_v": mbp,
            # the same windows from the zero-light current (negative: each side gets less than vds_min)
            "vbn_margin_i0_v": mn["vb_margin_i0"], "vbp_margin_i0_v": mp["vb_margin_i0"],
            "i0_a": p["i0"],
            "cint_drawn_f": c_drawn,
            "cout_parasitic_f": float(cpar),
            "cint_total_f": c_drawn + cpar,
            "vout_max_v": imax * p["tint"] / (c_drawn + cpar),
            "ktc_e": math.sqrt(1.380649e-23 * 300 * c0) / e,
        }
        out = {
            "kit": kit["name"],
            "inputs": {"iin": [imin, imax], "tint": p["tint"], "cint": c0, "ntau": p["ntau"]},
            "devices": devices,
            "cap": {"w": side, "l": side, "m": m},
            "bias": {"vbn": round(vbn, 3), "vbp": round(kit["vdd"] - vbp_mag, 3)},
            "predicted": {k: (float(f"{v:.5g}") if isinstance(v, float) else [round(x, 3) for x in v]) for k, v in pred.items()},
        }
        return out

    # the largest gate area whose detector bias (measured: zero light is set by leakage and DIBL the
    # tables do not hold) stays within det_target at every bench corner, the cascode gates trimmed
    nt = p["ntau"]
    for k in range(p["relax_steps"] + 1):
        out = build(nt)
        if not p["trim"] or trim_bias(kit, out, p["det_target"] * det_bias_limit()) or k == p["relax_steps"]:
            break
        nt *= p["relax"]
    # the cell's matching from the Pelgrom fits and the devices' gm/ID (sizing/matching.py): what
    # `vamatch bench cell --mc` holds its Monte Carlo against
    from vamatch.sizing import matching
    mp_ = matching.predict(kit, out, matching.pelgrom_fits(kit), tables=tables)
    out["predicted"]["matching"] = {c: {"vdet_sigma_v": float(f"{f['vdet_sigma_v']:.5g}"),
                                        "gain_sigma": float(f"{f['gain_sigma']:.5g}")}
                                    for c, f in mp_["currents"].items()}
    return out
