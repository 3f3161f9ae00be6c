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
"""
import math

from vamatch import VamatchError, kits
from vamatch.models import gmid

Q = 1.602176634e-19

DEFAULTS = dict(iin=(1.2e-9, 55e-9), tint=10e-6, cint=(460e-15, 920e-15), ntau=5.0,
                units=2, vds_min=4 * 0.02585, cap_unit=115e-15)


def snap(x, grid=0.01, up=False):
    n = x / grid
    return round((math.ceil(n - 1e-9) if up else round(n)) * grid, 6)


def mirror(kit, dev, imin, imax, gates, tau, units, avt_pair, tables, key, lc, vds_min, casc):
    """Size one mirror: returns dict(w total, l, unit w) and its predicted figures.

    `key` is the figure the mirror is chosen by: "sigma_i" (current copy error) for the
    PMOS that carries the signal, "sigma_vt" (offset) for the NMOS pair that holds the
    detector bias. The shortest bin is left out: its DIBL spoils any mirror.
    """
    d = kits.device(kit, dev)
    tab = tables(dev)
    best = None
    for l in sorted(gmid.lengths(kit, dev))[1:]:
        # gm at Imin of a nominal device; it changes little with W in weak inversion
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
        cand = dict(w=w, l=l, wu=wu, gmid_max=big["gmid"], gmid_min=small["gmid"],
                    vgs_max=big["vgs"], vgs_min=small["vgs"],
                    tau=gates * small["cgg"] / small["gm"], sigma_i=sig,
                    sigma_vt=avt_pair / math.sqrt(w * l))
        cand["vb"], cand["vb_margin"] = cascode_bias(casc, lc, w, imin, imax, cand["vgs_min"], vds_min)
        if cand["vb_margin"] < 0:
            continue
        if best is None or cand[key] < best[key]:
            best = cand
    if best is None:
        raise VamatchError(f"no length of {dev} meets tau <= {tau:.3g} s at {imin:.3g} A with {units} "
                           f"units of Wmin and a cascode bias window")
    return best


def cascode_bias(tab_c, lc, w, imin, imax, vgs_m, vds_min):
    """Gate bias (magnitude from the rail) of a cascode over a matched device of gate voltages vgs_m."""
    vc_max = gmid.at_current(tab_c, lc, w, imax)["vgs"]
    vc_min = gmid.at_current(tab_c, lc, w, imin)["vgs"]
    lo = vds_min + vc_max                      # matched device saturated at Imax
    hi = vgs_m - vds_min + vc_min       # cascode saturated at Imin
    return (lo + hi) / 2, (hi - lo) / 2


def cap_value(cap, w, l):
    """The kit's MIM model: density on (W + edge)(L + edge) plus perimeter on 2 (W + L), in F."""
    return cap["density"] * (w + cap["edge"]) * (l + cap["edge"]) + cap.get("perimeter", 0.0) * 2 * (w + l)


def cap_side(cap, c):
    """Side of a square unit of capacitance c (the root of cap_value(s, s) = c), snapped to the grid."""
    a, e, p = cap["density"], cap["edge"], cap.get("perimeter", 0.0)
    b, k = 2 * a * e + 4 * p, a * e * e - c
    return snap((-b + math.sqrt(b * b - 4 * a * k)) / (2 * a), cap["grid"])


def size(kit, iin=None, tint=None, cint=None, tables=None, cpar=0.0, **kw):
    """Size the cell. `cpar` is the out-node parasitic capacitance measured on the extracted
    layout (back-annotation): the MIM array is drawn for cint - cpar, so the node integrates
    on cint in silicon, not on cint plus the drains and wiring."""
    p = dict(DEFAULTS, avt_pair=kit["mismatch"]["avt_pair"])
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
    lc = sorted(gmid.lengths(kit, n))[1]                    # cascodes: short, second-shortest bin
    mn = mirror(kit, n, imin, imax, 2, tau, p["units"], p["avt_pair"]["n"], tables, "sigma_vt", lc, p["vds_min"], cn)
    mp = mirror(kit, pdev, imin, imax, 3, tau, p["units"], p["avt_pair"]["p"], tables, "sigma_i", lc, p["vds_min"], cp)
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
        "MN1C": unit(n, mn["w"], lc, 1), "MN2C": unit(n, mn["w"], lc, 1),
        "MP1": unit(pdev, mp["wu"], mp["l"], u), "MP2": unit(pdev, mp["wu"], mp["l"], u),
        "MP3": unit(pdev, mp["wu"], mp["l"], u),
        "MP1C": unit(pdev, mp["w"], lc, 1), "MP2C": unit(pdev, mp["w"], lc, 1),
        "MP3C": unit(pdev, mp["w"], lc, 1),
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
        "cint_drawn_f": c_drawn,
        "cout_parasitic_f": float(cpar),
        "cint_total_f": c_drawn + cpar,
        "vout_max_v": imax * p["tint"] / (c_drawn + cpar),
        "ktc_e": math.sqrt(1.380649e-23 * 300 * c0) / e,
    }
    return {
        "kit": kit["name"],
        "inputs": {"iin": [imin, imax], "tint": p["tint"], "cint": c0, "ntau": p["ntau"]},
        "devices": devices,
        "cap": {"w": side, "l": side, "m": m},
        "bias": {"vbn": round(vbn, 3), "vbp": round(kit["vdd"] - vbp_mag, 3)},
        "predicted": {k: (float(f"{v:.5g}") if isinstance(v, float) else [round(x, 3) for x in v]) for k, v in pred.items()},
    }
