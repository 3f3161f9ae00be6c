"""Sizing of the CMI unit cell by gm/ID and Pelgrom.

Hand analysis behind the rules (thesis 3.3.1.1; the bench checks every figure):
- The mirror gate nodes (vm: MP1..MP3, g: MN1, MN2) are driven by one diode
  device whose gm at the smallest current sets the pole: tau = C_node / gm(Imin).
  The detector current must settle well inside one integration, tau <= tint/ntau,
  which caps the gate area a device may have (in weak inversion gm does not grow with W).
- For that area, current-mirror mismatch sigma(dI/I) = (gm/ID) * AVT / sqrt(WL) falls
  with gm/ID, so the longest L whose width still splits into `units` devices of at
  least Wmin is taken (longest L = lowest gm/ID at the same area).
- Cascode gates (weak inversion saturates at |VDS| ~ 4 kT/q): the matched devices need |VDS| >= vds_min at the largest current,
  the cascodes need |VDS| >= vds_min at the smallest; the bias is the centre of that window.
- The smallest current the loop carries is not Imin but the zero-light one (issue 6): with no
  light the MN1/MN2 loop self-biases at I0 = V(det)/Rdet, about 0.1 nA for the 100 uV the detector
  may sit off ground. There the diode-side cascodes (MN2C's drain is the gate node g, MP1C's is vm)
  have the least |VDS|; in triode they need more |VGS|, their sources (q, a) move against their
  partners' (p, b), and the pair's VDS difference becomes detector bias. So the bias is the centre
  of the window from I0 to Imax, and the NMOS length is the one whose window at I0 is widest (a
  longer L raises VGS(I0) while the cascode's VGS span, n kT/q ln(Imax/I0), stays). The cascode
  takes the matched device's length: its DIBL turns the 2 V between vm and g into p - q (10 mV
  at L = 1 um measured on SKY130, under 1 mV at 8 um; at 2 um the SKY130 ss corner lost the
  window at 55 nA). The signal range [Imin, Imax] must still have vds_min on both sides.
- That window is short of 2 x 4 kT/q at I0 (n kT/q ln(Imax/I0) of cascode VGS against a pair VGS
  of about 0.45 V), and the two sides do not weigh alike: a cascode in triode at I0 moves p - q by
  tens of mV while the pair, far in saturation there (|VDS| ~ 0.4 V), turns that into little
  current; at Imax the pair's |VDS| is smallest and the detector-bias error goes as
  e^(-VDS/UT)/UT times p - q. So the matched device gets at least vds_pair = 6.5 kT/q at Imax
  (0.06 /V of that sensitivity) and the zero-light cascode what remains; measured on SKY130 at
  ff/ss, this took the worst |V(det)| from 199 uV (the centre) to 73 uV.
"""
import math

from vamatch import VamatchError, kits
from vamatch.models import gmid

Q = 1.602176634e-19

DEFAULTS = dict(iin=(1.2e-9, 55e-9), tint=10e-6, cint=(460e-15, 920e-15), ntau=5.0,
                units=2, vds_min=4 * 0.02585, vds_pair=6.5 * 0.02585, cap_unit=115e-15)


def snap(x, grid=0.01, up=False):
    n = x / grid
    return round((math.ceil(n - 1e-9) if up else round(n)) * grid, 6)


def mirror(kit, dev, imin, imax, i0, gates, tau, units, avt_pair, tables, key, vds_min, vds_pair, casc):
    """Size one mirror: returns dict(w total, l, unit w, cascode l) and its predicted figures.

    `key` is the figure the mirror is chosen by: "sigma_i" (current copy error) for the
    PMOS that carries the signal, "window" (widest cascode window at the zero-light current
    i0, then the lowest offset) for the NMOS pair that holds the detector bias. The shortest
    bin is left out: its DIBL spoils any mirror.
    """
    d = kits.device(kit, dev)
    tab = tables(dev)
    best = None
    for l in sorted(gmid.lengths(kit, dev))[1:]:
        # gate capacitance one device may have; gm moves a little with W, so iterate (by count)
        w = units * d["wmin"] * 4
        for _ in range(6):
            small = gmid.at_current(tab, l, w, imin)
            w_new = w * tau / (gates * small["cgg"] / small["gm"])
            wu = snap(w_new / units, up=False)
            w_new = wu * units
            if abs(w_new - w) < 1e-9:
                break
            w = w_new
        small = gmid.at_current(tab, l, w, imin)
        while gates * small["cgg"] / small["gm"] > tau and wu >= d["wmin"]:
            wu = snap(wu - 0.01)
            w = wu * units
            small = gmid.at_current(tab, l, w, imin)
        if wu < d["wmin"]:
            continue
        big = gmid.at_current(tab, l, w, imax)
        sig = big["gmid"] * avt_pair / math.sqrt(w * l)   # sigma(dI/I) of a pair at Imax
        cand = dict(w=w, l=l, wu=wu, lc=l, gmid_max=big["gmid"], gmid_min=small["gmid"],
                    vgs_max=big["vgs"], vgs_min=small["vgs"],
                    tau=gates * small["cgg"] / small["gm"], sigma_i=sig,
                    sigma_vt=avt_pair / math.sqrt(w * l))
        # the signal range must hold vds_min on both sides; the bias serves the zero-light current too
        # the cascode is one unit wide: its drain junction leaks at the loop's high-voltage nodes
        # (vm, g), and the imbalance dI of those leaks holds the detector at about
        # sqrt(n kT/q dI Rdet) with no light (0.4 pA -> 120 uV measured on IHP at ff)
        cand["wc"] = wc = wu
        _, cand["vb_margin"] = cascode_bias(casc, l, wc, imin, imax, cand["vgs_min"], vds_min)
        vgs0 = gmid.at_current(tab, l, w, i0)["vgs"]
        cand["vb"], cand["vb_margin_i0"] = cascode_bias(casc, l, wc, i0, imax, vgs0, vds_min, vds_pair)
        if cand["vb_margin"] < 0:
            continue
        rank = (-cand["vb_margin_i0"], cand["sigma_vt"]) if key == "window" else (cand[key],)
        if best is None or rank < best[0]:
            best = (rank, cand)
    if best is None:
        raise VamatchError(f"no length of {dev} meets tau <= {tau:.3g} s at {imin:.3g} A with {units} "
                           f"units of Wmin and a cascode bias window")
    return best[1]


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


def zero_light_current():
    """The loop current with no light: the detector-bias limit (spec row cell_det_bias) driven
    through the detector's shunt (the table's bench rdet)."""
    from vamatch import spec
    lim = next(r["limit"] for r in spec.rows() if r["id"] == "cell_det_bias") * 1e-6
    return lim / spec.bench()["rdet"]


def avt_pairs(kit):
    """Pair AVT (V um) of the matched devices, from the kit's committed Pelgrom fits
    (views/<kit>/pelgrom_<dev>.yaml, written by `vamatch pelgrom`)."""
    from vamatch.models import pelgrom
    return {t: pelgrom.load(kit, kit[f"mirror_{t}"])["avt"] for t in ("n", "p")}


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
    tau = p["tint"] / p["ntau"]
    n, pdev, sw = kit["mirror_n"], kit["mirror_p"], kit["switch_n"]
    mn = mirror(kit, n, imin, imax, p["i0"], 2, tau, p["units"], p["avt_pair"]["n"], tables, "window", p["vds_min"], p["vds_pair"], cn)
    mp = mirror(kit, pdev, imin, imax, p["i0"], 3, tau, p["units"], p["avt_pair"]["p"], tables, "sigma_i", p["vds_min"], p["vds_pair"], cp)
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
    # the cell's matching from the Pelgrom fits and the devices' gm/ID (sizing/matching.py): what
    # `vamatch bench cell --mc` holds its Monte Carlo against
    from vamatch.sizing import matching
    mp_ = matching.predict(kit, out, matching.pelgrom_fits(kit), tables=tables)
    out["predicted"]["matching"] = {c: {"vdet_sigma_v": float(f"{f['vdet_sigma_v']:.5g}"),
                                        "gain_sigma": float(f"{f['gain_sigma']:.5g}")}
                                    for c, f in mp_["currents"].items()}
    return out
