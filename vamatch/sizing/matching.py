"""The unit cell's matching by hand: sigma of the detector-node bias V(det) and of the current gain.

Cell (thesis Fig. 3.6): MN1 (source det) and MN2 (source vss) share gate g; MN1 carries
I1 = I_det + V(det)/Rdet up through MN1C into the PMOS diode MP1; MP2 copies it, I2 = I1 (1 + e21),
into the diode MN2 (through MP2C into g); MP3 copies it out, I3 = I1 (1 + e31).

Pair terms. For a pair A, B at one gate voltage, with dVT = |VT_B| - |VT_A| and
dbeta = beta_B/beta_A - 1: I_B/I_A - 1 = dbeta - (gm/ID) dVT (any inversion, first order). With
PAIR Pelgrom constants, sigma(dVT) = AVT/sqrt(WL) and sigma(dbeta) = Abeta/sqrt(WL):

    gain I3/I1 - 1 = e31:   sigma^2 = ((gm/ID)_p s_p,vt)^2 + s_p,b^2          (MP1 -> MP3)

V(det). MN2 carries I2 at VGS = VG. MN1 carries I1 at VG - V(det), and its SOURCE is det while its
bulk is vss: a source step moves its current by gms = gm + gmb = n gm, not by gm. Linearising both
(relative current change = dbeta + (gm/ID)(dVG - dVT) - n (gm/ID) dVS) and subtracting:

    e21 = (b2 - b1) - (gm/ID)_n (VT2 - VT1) + n (gm/ID)_n V(det)
    V(det) = [ (VT2 - VT1) + (ID/gm)_n (e21 - (b2 - b1)) ] / n

A higher MN2 threshold or a stronger MP2 copy raises V(det), a stronger MN2 lowers it; the terms are
independent, so the signs drop out of the variance:

    sigma^2(V(det)) = ( s_n,vt^2 + (s_n,b / (gm/ID)_n)^2
                        + ((gm/ID)_p s_p,vt / (gm/ID)_n)^2 + (s_p,b / (gm/ID)_n)^2 ) / n^2

i.e. the brief's form over n^2; MN's Abeta term does enter divided by (gm/ID)_n. Without 1/n the
prediction is 1.25 (SKY130) to 1.5 (IHP) times the Monte Carlo on these thick-oxide HV devices
(test_cell_mc's 40 runs). n is read from the gm/ID tables as the gate-voltage shift at fixed current
per volt of source-bulk bias,
n - 1 = (VGS(VSB) - VGS(0)) / VSB, VSB the sizing's cascode back bias (a table it sweeps anyway):
a chord of the concave body-effect curve, so n comes out 1 to 3 % (measured once, not re-run) below the op point's
1 + gmb/gm and sigma(V(det)) as much above. gm/ID of MN1/MN2 and MP1..MP3 at I1 = I_det from
the tt tables, at W = w m of one matched device (the nominal V(det)/Rdet, tens of pA, is a few %
of 1.2 nA, where gm/ID hardly moves with current).

Cascodes: a cascode's dVT moves the drain of its matched device by as much, which moves the
current by gds dVT_c, a gate-referred dVT_c / (gm ro). Measured once (not re-run): gm ro of the matched devices in
the cell is 24 to 300 (SKY130, MN1 lowest at 55 nA) and 200 to 4000 (IHP): the cascode terms stay
below 0.1 % of either variance. Left out.

What the kit draws (draws="kit", the default; "silicon" is the design intent). The matched devices
are instances of m units. IHP's models divide delvto and factuo by sqrt(m l w): an m-unit instance
draws as one device of area m W L, as m units average in silicon. SKY130's divide by
sqrt(l w mult), and the instance's `m=` does not set `mult` (ngspice multiplies the subckt
instead): ONE draw of one unit's area, copied m times, sqrt(m) above silicon. Measured once (not re-run) on the
nfet W 3.18 L 2 (300 runs, a device): m=2 3.24 mV, m=1 3.14, W 6.36 2.29, `m=2 mult=2` 2.43 mV.
shared() reads which multiplier the kit's model divides by and whether the instance line sets it
(the netlist's, or the kit's `inst`; the kit file now passes `mult={m}` too, and views rendered
from it draw as silicon). IHP also draws W and L once an instance by an absolute dW, dL (3 nm a
device): a beta term sqrt(2) dW/W of the pair that does not scale with area; fits may carry it
as `dw`, `dl` (um, a device).

Starvation. Where mismatch asks for V(det) < -I_det Rdet there is no operating point with I1 > 0:
the detector's shunt takes the whole photocurrent and the mirror starves (V(det) sits at
-I_det Rdet). At 1.2 nA on 1 MOhm that is -1.2 mV, 0.8 sigma on SKY130 and 1.6 on IHP
(views/<kit>/cell_params.yaml): `starved` is the fraction a zero-mean normal V(det) of the predicted
sigma puts there (benches.cell_mc counts them).
"""
import math
import re
from pathlib import Path

from vamatch import VamatchError, kits, spec
from vamatch.models import gmid

VSB = 2 * (4 * 0.02585)      # V: the sizing's cascode back bias (2 vds_min), a table swept anyway
SQRT2 = math.sqrt(2)


def _phi(x):
    return 0.5 * math.erfc(-x / SQRT2)


def _tables(kit):
    return lambda dev, vsb=0.0: gmid.table(kit, dev, "tt", vsb=vsb)


def model(kit, dev, corner="tt"):
    """The text of the .subckt of `dev` in the kit's mismatch sections (benches.cell_mc.sections)."""
    from vamatch.benches import cell_mc
    name = kits.device(kit, dev)["model"]
    for f, _, t in cell_mc.sections(kit, corner):
        p = cell_mc.lib_path(kit, f)
        body = cell_mc.section(p, t)
        for inc in re.findall(r"^\s*\.include\s+[\"']?([^\s\"']+)", body, re.M | re.I):
            m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends", cell_mc.read(p.parent / inc),
                          re.M | re.I | re.S)
            if m:
                return m.group(0), p, t
    raise VamatchError(f"{name} not found in the kit's mismatch sections")


def shared(kit, dev, line=None):
    """True when ONE mismatch is drawn for all m units of an instance: the multiplier the model's
    delvto divides by (`mult`, `m`) is not set by the instance `line` (default: the kit's `inst`)."""
    text, _, _ = model(kit, dev)
    live = "\n".join(l for l in text.splitlines() if not l.lstrip().startswith("*"))
    term = re.search(r"\bdelvto\s*=\s*(\{[^}]*\}|'[^']*')", live, re.I)
    if not term:
        raise VamatchError(f"{dev}: no delvto mismatch term in the kit's model")
    args = {a.lower() for s in re.findall(r"sqrt\(([^)]*)\)", term.group(1), re.I)
            for a in re.findall(r"(?<![\w.])[A-Za-z_]\w*", s)}
    sets = {k.lower() for k in re.findall(r"(\w+)\s*=", line or kits.device(kit, dev)["inst"])}
    return not (args & {"m", "mult"} & sets)


def instance(netlist, name):
    """The line of instance X<name> in a netlist file (continuation lines joined)."""
    text = re.sub(r"\n\s*\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\s*x{re.escape(name)}\s.*$", text, re.M | re.I)
    if not m:
        raise VamatchError(f"no instance X{name} in {netlist}")
    return m.group(0)


def area(kit, d, draws="kit", line=None):
    """Mismatch area (um^2) of one instance d of cell_params["devices"]: W L m, or W L where one
    draw serves all m units (draws="kit" and shared(): SKY130 without `mult`)."""
    one = draws == "kit" and shared(kit, d["dev"], line)
    return d["w"] * d["l"] * (1 if one else d["m"])


def kit_fits(kit):
    """Pair constants the kit's model files imply: AVT from the delvto term, Abeta from the model's
    mobility factor (IHP factuo; SKY130 none), sqrt(2) x a device's; plus a device's absolute
    dW, dL (IHP), in um."""
    from vamatch.benches import cell_mc
    from vamatch.models import pelgrom
    out = {}
    for t, dev in (("n", kit["mirror_n"]), ("p", kit["mirror_p"])):
        mm = pelgrom.model_mismatch(kit, dev)
        text, p, sec = model(kit, dev)
        glob = cell_mc.lib_params(p, sec)
        edge = {}
        for k in ("w", "l"):
            m = re.search(rf"\b{k}\s*=\s*'agauss\(\s*{k}\s*,\s*(\w+)", text, re.I)
            edge["d" + k] = float(glob.get(m.group(1).lower(), 0)) * 1e6 if m else 0.0
        out[t] = dict(avt=SQRT2 * mm["avt"], abeta=SQRT2 * mm["abeta"], **edge)
    return out


def pelgrom_fits(kit, folder=None):
    """Pair constants of the committed Pelgrom fits (views/<kit>/pelgrom_<dev>.yaml, or those of the view
    folder `folder`)."""
    from vamatch.models import pelgrom
    return {t: {"avt": f["avt"], "abeta": f["abeta"]}
            for t, f in (("n", pelgrom.load(kit, kit["mirror_n"], folder)), ("p", pelgrom.load(kit, kit["mirror_p"], folder)))}


def body(kit, tables, dev, l, w, i):
    """n = gms/gm of an NMOS at current i: 1 + its VGS shift at fixed current per volt of VSB."""
    v0 = gmid.at_current(tables(dev), l, w, i)["vgs"]
    vb = gmid.at_current(tables(dev, VSB), l, w, i)["vgs"]
    return 1 + (vb - v0) / VSB


def predict(kit, params, fits, tables=None, currents=None, draws="kit", netlist=None, rdet=None):
    """Predicted sigma of V(det) and of the current gain at each current, with the terms.

    fits: {"n": {"avt": V*um, "abeta": 1*um[, "dw": um, "dl": um]}, "p": {...}}, PAIR constants.
    tables(dev, vsb=0.0): the tt gm/ID table (default gmid.table). draws: "kit", what the Monte
    Carlo draws for the instance lines of `netlist` (XMN1, XMP1; default the kit's `inst`), or
    "silicon" (m units average)."""
    from vamatch.benches import cell_mc
    tables = tables or _tables(kit)
    currents = list(currents or spec.view_inputs(params)[1])
    rdet = rdet or cell_mc.RDET
    devs = params["devices"]
    mn, mp = devs["MN1"], devs["MP1"]
    for name, d in (("MN1", mn), ("MP1", mp)):
        if d["l"] not in gmid.lengths(kit, d["dev"], long=True):
            raise VamatchError(f"{name}: L = {d['l']} um is not a length of the gm/ID table "
                               f"{gmid.lengths(kit, d['dev'], long=True)}")
    for a, b in (("MN1", "MN2"), ("MP1", "MP2"), ("MP1", "MP3")):
        if {k: devs[a][k] for k in ("dev", "w", "l", "m")} != {k: devs[b][k] for k in ("dev", "w", "l", "m")}:
            raise VamatchError(f"{a} and {b} differ: the analysis is of matched pairs")

    def pair(f, name):
        """(sigma dVT, sigma dbeta) of a pair of instance `name`."""
        d = devs[name]
        r = math.sqrt(area(kit, d, draws, instance(netlist, name) if netlist else None))
        # absolute edges: one draw an instance in the kit, one a unit in silicon
        units = 1 if draws == "kit" else d["m"]
        edge = math.hypot(f.get("dw", 0.0) / d["w"], f.get("dl", 0.0) / d["l"]) * SQRT2 / math.sqrt(units)
        return f["avt"] / r, math.hypot(f["abeta"] / r, edge)

    sn_vt, sn_b = pair(fits["n"], "MN1")
    sp_vt, sp_b = pair(fits["p"], "MP1")
    out = {}
    for i in currents:
        gn = gmid.at_current(tables(mn["dev"]), mn["l"], mn["w"] * mn["m"], i)["gmid"]
        gp = gmid.at_current(tables(mp["dev"]), mp["l"], mp["w"] * mp["m"], i)["gmid"]
        n = body(kit, tables, mn["dev"], mn["l"], mn["w"] * mn["m"], i)
        terms = {"mn_vt": sn_vt / n, "mn_beta": sn_b / gn / n,
                 "mp_vt": gp * sp_vt / gn / n, "mp_beta": sp_b / gn / n}
        sv = math.sqrt(sum(x * x for x in terms.values()))
        sg = math.hypot(gp * sp_vt, sp_b)
        out[cell_mc.label(i)] = {
            "idet_a": i, "gmid_n": gn, "gmid_p": gp, "n_body": n,
            "vdet_sigma_v": sv, "vdet_terms_v": terms,
            "gain_sigma": sg, "gain_terms": {"mp_vt": gp * sp_vt, "mp_beta": sp_b},
            "dark_3sigma_a": 3 * sv / rdet,
            # a zero-mean normal V(det) below -I_det Rdet: no operating point with I1 > 0
            "starved": _phi(-i * rdet / sv),
        }
    return {"kit": kit["name"], "draws": draws, "fits": fits,
            "pairs": {"n": {"vt_v": sn_vt, "beta": sn_b}, "p": {"vt_v": sp_vt, "beta": sp_b}},
            "currents": out}


TARGET = 0.25                # measured sigma within 25 % of the predicted one (spec: mc_offset_agreement)
Z95 = 1.959963984540054


def band(n, target=TARGET):
    """(low, high) of measured / predicted sigma that `target` allows with n runs: the 95 % interval
    of a sample sigma is about sigma (1 +- 1.96/sqrt(2n)), multiplied onto 1 -+ target. n = 200:
    0.75 x 0.902 .. 1.25 x 1.098 = 0.68 .. 1.37; n = 40: 0.75 x 0.781 .. 1.25 x 1.219 = 0.59 .. 1.52
    (25 % widens to about -41 % / +52 %)."""
    w = Z95 / math.sqrt(2 * n)
    return (1 - target) * (1 - w), (1 + target) * (1 + w)


def compare(mc, pred, target=TARGET):
    """Measured (benches.cell_mc.run) against predicted (predict) sigma of V(det) and of the gain at
    each current: ratio, error %, the band of band(n) with n the live runs (a starved run carries no
    gain, and tells V(det) only as a bound), and the verdict. Records nothing."""
    out, ok = {}, True
    for c, m in mc["figures"].items():
        p = pred["currents"][c]
        live = m["n"] - m["starved"]
        lo, hi = band(live, target)
        row = {"runs": m["n"], "live": live, "band": [lo, hi],
               "starved": m["starved"] / m["n"], "starved_predicted": p["starved"]}
        for key in ("vdet_sigma_v", "gain_sigma"):
            r = m[key] / p[key]
            row[key] = {"measured": m[key], "predicted": p[key], "ratio": r, "error_pct": 100 * (r - 1),
                        "agree": lo <= r <= hi}
            ok = ok and row[key]["agree"]
        out[c] = row
    return {"kit": mc["kit"], "runs": mc["runs"], "seed": mc["seed"], "agree": ok, "currents": out}
