"""The channel's offset at tt: its systematic part (measured) and its sigma, predicted from the fitted AVT and
the circuit's sensitivities.

With each TDI amplifier's offset stored on C_OS and the subtraction's on C_F (templates/channel.sp.j2),
an amplifier's Vos (2.8-3.0 mV sigma, reports/<kit>/tdi_amp.md) leaves the output: what is left is the charge
the switches leave on the nodes whose charge is the signal (the island, the cells' and C_TDI's plates, the
offset-storage node ina, the subtraction's virtual ground), which the replica reproduces up to the switches'
mismatch and up to a systematic part that it does not take back: -0.49 mV on SKY130's committed view, -0.42 mV
on IHP's (its cause is not analysed here), which `probe` measures (the nominal run) and the prediction adds to
3 sigma.

First try, by hand (every dummy's whole channel charge Cgc dVT on its node, every main switch's taken as
leaving through its driven side, an earlier count no longer in the code): 56 uV on SKY130 against 65 uV
measured over the committed 200 runs, 109 uV on IHP against 151 uV (reports/<kit>/channel.md). The
perturbation runs below (earlier runs, not re-measured) showed why a charge count cannot do it: S1's dummy,
on the floating bottom plate, moves the output by 1/10 of what its charge predicts (its VT-dependent charge
stays on the plate through the transfer), the reset dummy by 1/5 (its reset switch still conducts as it
turns on), while MCR, on C_TDI's plate, moves it as much as MAZD (it opens together with MIS, which still
conducts the kick onto the island). So the prediction propagates the mismatch through the circuit's own
sensitivities, as a designer's mismatch analysis does:

    sigma^2 = sum over switches of n_i [ (dV/dVT_i sigma_VT,i)^2 + (dV/dW_i sigma_W)^2 + (dV/dL_i sigma_L)^2 ]

- dV/dVT_i: one transient of the offset case with a DC source of DV in series with the device's gate
  (a gate shift is a threshold shift of the opposite sign; signs do not matter in the sum of squares);
  dV/dW_i, dV/dL_i: one each with W or L moved by GEO x the kit's per-instance sigma (IHP: 3 nm each;
  SKY130 draws none). Probed on the replica (the signal stage is its twin: same magnitude), on cell 1's
  switches (n_i = 4 cells x 2 stages) and on the subtraction (n_i = 1).
- sigma_VT,i = AVT / sqrt(2 W L m), AVT the pair AVT of the device's type from the committed Pelgrom fit
  (views/<kit>/pelgrom_<dev>.yaml): the one input scaled by the fault fault_avt_x3.
- Left out: the static gain switches (g2/g2b: their charge never moves), the amplifiers and the cells'
  mirrors (their offset is stored; a probe of the amplifier's input device moved the output by < 1 uV a
  10 mV in an earlier run), the MIM mismatch (C_TDI's 0.03 % on the stages' few-mV zero level: uV).
The Monte Carlo (benches/channel.mc) then checks the linear sum and that nothing left out matters.
"""
import math
import re
from concurrent.futures import ThreadPoolExecutor

from vamatch import VamatchError, units
from vamatch.benches import cell_mc, ngspice

DV = 0.1             # V, the gate shift of a probe: 10 mV moved the output by a few uV (earlier runs), the size of
                     # the transient's own numerical scatter (+-3e-4 V/V between two tolerance settings)
GEO = 10.0           # a width or length probe moves it by this many of the kit's sigma
NOMINAL_SPREAD = 2e-6  # V: the chunks' nominal runs (one deck at rest) agree to this
# (device, where, count a stage): the switches whose charge can reach the signal, the replica's copy probed
PROBES = [("MIS", "stage", 1), ("MISD", "stage", 1), ("MAZ", "stage", 1), ("MAZD", "stage", 1),
          ("MCR", "stage", 1), ("MCO", "stage", 1), ("MCOP", "stage", 1),
          ("MS1_1", "stage", 4), ("MD1_1", "stage", 4), ("MS2A_1", "stage", 4), ("MD2A_1", "stage", 4),
          ("MS2B_1", "stage", 4), ("MR", "cell", 4), ("MRD", "cell", 4),
          ("MAZ3", "sub", 1), ("MAZ3D", "sub", 1), ("MI1", "sub", 1), ("MI1P", "sub", 1), ("MI2", "sub", 1),
          ("MI2P", "sub", 1), ("MFR", "sub", 1), ("MFO", "sub", 1), ("MFOP", "sub", 1)]
SECTIONS = {"stage": "tdi_az_rep", "cell": "cmi_cell_rep1", "sub": "chan_sub"}
DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$", re.M)
SIZE = re.compile(r"\b([WwLl])=([0-9.eE+-]+[a-zA-Z]*)")


def geometry_sigma(kit):
    """Absolute per-instance width and length sigma (m) of the kit's NMOS and PMOS in its mismatch section:
    {type: (dW, dL)}, zero where the kit draws none."""
    _, mm = cell_mc.switches(kit)
    vals = {k: float(v) for k, v in mm}
    out = {}
    for t in ("n", "p"):
        out[t] = tuple(next((v for k, v in vals.items() if k.endswith(f"_{x}_mm") and f"_{t}mos_" in k), 0.0)
                       for x in ("dw", "dl"))
    return out


def probed_netlist(kit, params):
    """The channel netlist with the replica stage in a subckt of its own (tdi_az_rep), its cell 1 in another
    (cmi_cell_rep1), and every probed device's gate behind a source of value {dv_<dev>} and its W and L the
    parameters {w_<dev>}, {l_<dev>}. Returns (text, {dev: (type, W um, L um, m, nominal w text, l text)})."""
    from vamatch.blocks import channel as block
    net = block.netlist(kit, params)
    # the replica's copies, so a probe moves one side only: the stage as tdi_az_rep (XR calls it), its cell 1
    # as cmi_cell_rep1
    stage = subckt(net, "tdi_az")
    at = net.index(stage) + len(stage)
    net = net[:at] + "\n\n" + renamed(stage, "tdi_az", "tdi_az_rep") + net[at:]
    net += "\n" + renamed(subckt(net, "cmi_cell"), "cmi_cell", "cmi_cell_rep1")
    xr = re.search(r"^XR .* tdi_az$", net, re.M)
    if xr is None:
        raise VamatchError("offset probe: no replica call `XR ... tdi_az` in the channel netlist")
    net = net[:xr.end() - len("tdi_az")] + "tdi_az_rep" + net[xr.end():]
    a, b = net.index(".subckt tdi_az_rep "), net.index(".ends tdi_az_rep")
    net = net[:a] + re.sub(r" cb1 cmi_cell\n", " cb1 cmi_cell_rep1\n", net[a:b], count=1) + net[b:]
    types = {d["model"]: d["type"] for d in kit["devices"].values()}
    info = {}
    for dev, where, _ in PROBES:
        sec = SECTIONS[where]
        a, b = net.index(f".subckt {sec} "), net.index(f".ends {sec}")
        body = net[a:b]
        m = next((m for m in DEVICE.finditer(body) if m.group(1) == dev), None)
        if m is None:
            raise VamatchError(f"offset probe: device X{dev} not found in {sec}")
        d, g, s, bulk, model, rest = m.group(2, 3, 4, 5, 6, 7)
        sizes = dict((k.lower(), v) for k, v in SIZE.findall(rest))
        mult = re.search(r"\bm=(\d+)", rest)
        rest2 = SIZE.sub(lambda x: f"{x.group(1)}={{{x.group(1).lower()}_{dev}}}", rest)
        line = f"X{dev} {d} gsh_{dev} {s} {bulk} {model} {rest2}\nVsh_{dev} gsh_{dev} {g} {{dv_{dev}}}"
        body = body[:m.start()] + line + body[m.end():]
        net = net[:a] + body + net[b:]
        info[dev] = (types[model], units.um(sizes["w"]), units.um(sizes["l"]), int(mult.group(1)) if mult else 1,
                     sizes["w"], sizes["l"])
    return net, info


def subckt(net, name):
    """The text of `.subckt name ...` through `.ends name` (continuation lines and all)."""
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends {re.escape(name)}$", net, re.M | re.S)
    if m is None:
        raise VamatchError(f"offset probe: no subckt {name} in the channel netlist")
    return m.group(0)


def renamed(text, old, new):
    """A subckt's text under another name (its .subckt and .ends lines)."""
    return re.sub(rf"^(\.subckt|\.ends) {re.escape(old)}\b", rf"\1 {new}", text, flags=re.M)


def scaled(text, by):
    """A W or L as the netlist writes it (0.84, 0.6u), moved by `by` metres."""
    v = units.value(text) if text[-1:].isalpha() else float(text)
    if text[-1:].isalpha():
        return f"{v + by:.6g}"
    return f"{v + by * 1e6:.6g}"                 # bare um (SKY130's SCALE)


def sensitivities(kit, params, run_dir, workers=None, only=None):
    """{dev: {"vt": dV/dVT (V/V), "dw": dV/dW (V/m), "dl": dV/dL (V/m), and the device's type, w, l (um), m}}
    of the channel's offset, by one transient a probe (the offset case: inputs open), in `workers` ngspice
    processes; `only`: those devices."""
    return probe(kit, params, run_dir, workers, only)["sensitivity"]


def probe(kit, params, run_dir, workers=None, only=None):
    """The offset's measured inputs at tt: {"mean_v": the systematic offset (the probes' nominal run, every
    probe at rest: the channel's offset case, V_out - V_ro with the inputs open, as channel_offset_sch reads
    it at tt), "sensitivity": `sensitivities`}. The replica does not cancel the systematic part (-0.49 mV on
    SKY130's committed view), so the target counts it."""
    from vamatch.benches import channel as bc
    from vamatch.benches.cell import workers as share
    net, info = probed_netlist(kit, params)
    geo = geometry_sigma(kit)
    probes = []                                  # (dev, kind, param, nominal text, perturbed text, step)
    for dev, (t, w, l, m, wt, lt) in info.items():
        if only is not None and dev not in only:
            continue
        probes.append((dev, "vt", f"dv_{dev}", "0", f"{DV:g}", DV))
        dw, dl = geo[t]
        if dw:
            probes.append((dev, "dw", f"w_{dev}", wt, scaled(wt, GEO * dw), GEO * dw))
        if dl:
            probes.append((dev, "dl", f"l_{dev}", lt, scaled(lt, GEO * dl), GEO * dl))
    nominal = [f"dv_{d}=0" for d in info] + [f"w_{d}={i[4]}" for d, i in info.items()] + \
              [f"l_{d}={i[5]}" for d, i in info.items()]
    base = bc.cases(params, keys=["zero_open"])[0]
    n = share(max(1, min(workers or 99, len(probes))))      # one run at least: the nominal alone
    chunks = [probes[k::n] for k in range(n)]

    def one(k):
        d = run_dir / f"probe_{k}"
        path = bc.netlist_file(d, net)
        cl, prev = [dict(base, key="nominal", params={})], None
        for dev, kind, par, nom, val, _ in chunks[k]:
            ps = {prev[0]: prev[1]} if prev else {}
            ps[par] = val
            cl.append(dict(base, key=f"{dev}:{kind}", params=ps))
            prev = (par, nom)
        st = bc.start_points(kit, params, "tt", path, [0.0], d / "start")
        res = bc._check(ngspice.run(kit, bc.deck(kit, params, "tt", path, cl, start=st, probe=nominal), d, "probe",
                                          corner="tt"),
                        d, "offset probes")
        v0 = res["v_0"]
        return {c["key"]: res[f"v_{j}"] - v0 for j, c in enumerate(cl) if j}, v0

    with ThreadPoolExecutor(n) as ex:
        got = list(ex.map(one, range(n)))
    dv = {k: v for r, _ in got for k, v in r.items()}
    # every chunk's nominal is the same deck at rest: they must agree (a probe left on would show here)
    v0s = [v0 for _, v0 in got]
    if max(v0s) - min(v0s) > NOMINAL_SPREAD:
        raise VamatchError(f"offset probe: the chunks' nominal runs disagree ({', '.join(f'{v * 1e3:.4f}' for v in v0s)} mV)"
                           f" in {run_dir}")
    out = {}
    for dev, kind, _, _, _, step in probes:
        out.setdefault(dev, {"vt": 0.0, "dw": 0.0, "dl": 0.0})[kind] = float(f"{dv[f'{dev}:{kind}'] / step:.5g}")
    for dev, (t, w, l, m, _, _) in info.items():
        if dev in out:
            out[dev] |= {"type": t, "w": w, "l": l, "m": m}
    # V_out less V_ro, as the benches read the offset (benches/channel.py)
    return {"mean_v": float(f"{sum(v0s) / len(v0s) - params['inputs']['vro']:.5g}"), "sensitivity": out}


def predict(kit, p, avt=None, probed=None, run_dir=None, workers=None):
    """The channel offset at tt: its systematic part (measured, `probe`), its sigma (V) and each switch's share,
    and |mean| + 3 sigma, the quantity the row offset_3sigma_sch holds over the Monte Carlo. avt: {type: pair AVT
    in V um} (default: the committed Pelgrom fits); probed: {"mean_v", "sensitivity"} as `probe` measures them
    (default: measured here)."""
    from vamatch import flow
    from vamatch.sizing.cell import avt_pairs
    avt = avt if avt is not None else avt_pairs(kit)
    if probed is None:
        probed = probe(kit, p, run_dir or flow.new_run(None, f"{kit['name']}-channel-offset-model"), workers)
    if not isinstance(probed.get("mean_v"), (int, float)) or not math.isfinite(probed["mean_v"]):
        raise VamatchError(f"offset prediction: no measured systematic offset (mean_v) in {sorted(probed)}")
    sens, mean = probed["sensitivity"], float(probed["mean_v"])
    geo = geometry_sigma(kit)
    count = {dev: c * (1 if where == "sub" else 2) for dev, where, c in PROBES}
    terms = {}
    for dev, s in sens.items():
        t = s["type"]
        svt = avt[t] / math.sqrt(2 * s["w"] * s["l"] * s["m"])      # V (AVT in V um, W and L in um)
        dw, dl = geo[t]
        terms[dev] = count[dev] * ((s["vt"] * svt) ** 2 + (s["dw"] * dw) ** 2 + (s["dl"] * dl) ** 2)
    var = sum(terms.values())
    sigma = math.sqrt(var)
    return {
        "mean_v": float(f"{mean:.5g}"),
        "sigma_v": float(f"{sigma:.5g}"),
        "mean_3sigma_v": float(f"{abs(mean) + 3 * sigma:.5g}"),
        "share": {d: round(v / var, 4) for d, v in sorted(terms.items(), key=lambda x: -x[1])},
        "avt_v_um": {t: float(f"{v:.6g}") for t, v in avt.items()},
        "geometry_sigma_m": {t: list(v) for t, v in geo.items()},
        "sensitivity": sens,
    }


# The offset target (`vamatch size channel --offset`) sizes what the prediction names. The sigma's terms are
# switches' channel charge landing on nodes: by Pelgrom, sigma(dQ) = C_ox W L sigma_VT = C_ox AVT sqrt(W L / 2)
# (a threshold mismatch moves the whole channel charge), so a larger switch gives MORE offset, never less; the
# switches keep the stage's sizes (the dummies are at the kit's minimum width already). What lowers a term is
# the capacitance its charge lands on, and of those only C_OS is free: ina (MAZ, MAZD) sits between C_OS and
# the amplifier's gate. Measured (SKY130 tt, once, not re-run: `sensitivities` on views/sky130 with cos.m x 2
# and x 4): MAZD's term in the variance went as C_OS^-1.3 and ^-1.15 (sigma 64.0 -> 56.3 -> 53.2 uV), MCR's
# fell too, MIS's rose (0.2 -> 2 % of it); so a step takes the variance of MAZ and MAZD as 1 / C_OS, the slower
# law, and every step is re-measured. C_TDI is set by the swing (sizing/tdi.py: growing it scales the signal down
# with the offset), and C_S = C_F is the load the amplifiers were sized for; the switches on the island, the
# cells' plates, C_TDI's plate and the subtraction's nodes are the floor.
# The systematic part (the mean) is the larger share on both kits (-0.49 mV against 3 sigma 0.19 mV on SKY130's
# committed view) and C_OS moves it too, not all of it (SKY130, `vamatch size channel --offset 0.17m`, a run
# before the mean was counted: -0.494 mV at 10 units, -0.287 mV at 26, where 1 / C_OS would give -0.19): the law
# taken is mean = a + b / C_OS. From one measured point it is taken as all C_OS's (a = 0, the most C_OS can do);
# from two, a and b through the last two (a is then the mean's floor).
KNOB = ("MAZ", "MAZD")     # the terms C_OS divides
GROW_MAX = 8.0             # C_OS grows at most this many times its first size (area: 8 x C_TDI's units)
ATTEMPTS = 3               # resized and re-measured at most this many times
AIM = 0.9                  # a step aims this far from the floor to the target (the re-measure then decides)


def floor_v(pred):
    """3 sigma of the terms C_OS does not divide, V, and its largest term's device."""
    var = pred["sigma_v"] ** 2
    rest = {d: s * var for d, s in pred["share"].items() if d not in KNOB}
    return 3 * math.sqrt(sum(rest.values())), max(rest, key=rest.get)


def mean_law(steps):
    """(a, b) of the systematic offset as a + b / C_OS units, from the steps taken ({cos_units, mean_v}): the last
    two with different C_OS; from one, a = 0. A pair in which the larger C_OS did not bring the mean nearer zero
    gives b = 0 (C_OS is no lever on it: a is the last mean)."""
    m1, v1 = steps[-1]["cos_units"], steps[-1]["mean_v"]
    prev = [s for s in steps[:-1] if s["cos_units"] != m1]
    if not prev:
        return 0.0, v1 * m1
    m0, v0 = prev[-1]["cos_units"], prev[-1]["mean_v"]
    (_, small), (_, large) = sorted([(m0, v0), (m1, v1)])
    if abs(large) >= abs(small):
        return v1, 0.0
    b = (v0 - v1) / (1 / m0 - 1 / m1)
    return v1 - b / m1, b


def mean_floor(steps):
    """The least |systematic offset| C_OS can give by the law (|a|; zero where the law crosses zero)."""
    a, b = mean_law(steps)
    return abs(a) if a * b >= 0 else 0.0


def at_units(pred, steps, units):
    """The predicted |mean| + 3 sigma (V) with C_OS at `units`, by the laws above from the last step."""
    a, b = mean_law(steps)
    m = steps[-1]["cos_units"]
    fl, _ = floor_v(pred)
    var = pred["sigma_v"] ** 2
    knob = sum(s * var for d, s in pred["share"].items() if d in KNOB)
    return abs(a + b / units) + 3 * math.sqrt((fl / 3) ** 2 + knob * m / units)


def fit(kit, p, target, resize, measure, attempts=ATTEMPTS):
    """Size C_OS for the offset target: while the predicted |mean| + 3 sigma exceeds `target` (V), grow C_OS to
    the fewest units whose prediction by the laws above lies `AIM` of the way from the floor to the target,
    resize (`resize(p, units)` -> the channel's parameters with C_OS of that many units) and re-measure
    (`measure(p)` -> `probe`'s {"mean_v", "sensitivity"}); at most `attempts` times. Returns the parameters whose
    prediction meets the target, with the steps taken under predicted.offset.fit. Refuses (VamatchError, one
    line) where the floor alone misses the target (the sigma's terms C_OS does not divide, with the mean's
    floor once two steps give it), where C_OS would pass GROW_MAX, or where the attempts run out."""
    if not target > 0:
        raise VamatchError(f"--offset must be positive, got {target:g}")
    steps, m0 = [], p["cos"]["m"]
    for k in range(attempts + 1):
        pred = p["predicted"]["offset"]
        got = pred["mean_3sigma_v"]
        steps.append({"cos_units": p["cos"]["m"], "mean_v": pred["mean_v"], "mean_3sigma_v": got})
        if got <= target:
            pred["fit"] = {"target_v": target, "steps": steps}
            return p
        fl, dev = floor_v(pred)
        a = mean_floor(steps)
        if fl + a >= target:
            why = (f"the switches whose charge C_OS does not take give 3 sigma {fl * 1e3:.3g} mV alone "
                   f"({fl / target:.2f} x the target; largest {dev}, {pred['share'][dev] * 100:.0f} % of the variance), "
                   f"and a larger switch only adds charge")
            if a:
                why = (f"the systematic offset's floor {a * 1e3:.3g} mV (measured {steps[-2]['mean_v'] * 1e3:+.3g} and "
                       f"{steps[-1]['mean_v'] * 1e3:+.3g} mV at {steps[-2]['cos_units']} and {steps[-1]['cos_units']} units "
                       f"of C_OS) and 3 sigma {fl * 1e3:.3g} mV that C_OS does not divide give "
                       f"{(fl + a) * 1e3:.3g} mV ({(fl + a) / target:.2f} x the target)")
            raise VamatchError(f"offset target {target * 1e3:g} mV not reachable: {why}")
        if k == attempts:
            break
        aim = fl + a + AIM * (target - fl - a)     # between the floor and the target: room below it
        top = int(GROW_MAX * m0)
        units = next((u for u in range(p["cos"]["m"] + 1, top + 1) if at_units(pred, steps, u) <= aim), None)
        if units is None:
            raise VamatchError(
                f"offset target {target * 1e3:g} mV not reachable: C_OS would take more than {top} units, "
                f"{GROW_MAX:g} x its {m0} (predicted {at_units(pred, steps, top) * 1e3:.3g} mV at {top}: systematic "
                f"{pred['mean_v'] * 1e3:+.3g} mV at {p['cos']['m']} units, MAZD and MAZ "
                f"{sum(pred['share'].get(d, 0) for d in KNOB) * 100:.0f} % of the variance)")
        p = resize(p, units)
        p["predicted"]["offset"] = predict(kit, p, probed=measure(p))
    raise VamatchError(f"offset target {target * 1e3:g} mV missed after {attempts} resizings of C_OS: predicted "
                       f"{p['predicted']['offset']['mean_3sigma_v'] * 1e3:.3g} mV with {p['cos']['m']} units "
                       f"(systematic {p['predicted']['offset']['mean_v'] * 1e3:+.3g} mV)")
