"""Sizing of the TDI summing stage (thesis 3.3.2, Fig. 3.8, eq. 3.4) and its two-stage amplifier
(Fig. 3.9) by gm/ID.

The stage. Each unit cell integrates on C_int (top plate `out`, bottom plate `cb` held at vss by S1).
Then S1 opens and S2 joins cb to the amplifier's inverting input (the island) and `out` to V+: both
plates end at V+, and the island takes Q = C_int V_int + C_p V+ (C_p: everything on cb to AC
ground), which the amplifier puts on C_TDI:  V_TDI = V+ + (C_p V+ + C_int V_int) / C_TDI  (eq. 3.4).
The four cells transfer one after another, each within its window; C_TDI is reset (shorted)
before the first.

Hand analysis behind the rules (the benches check every figure):
- Swing: four cells at Imax x tint put Q = 4 Imax tint on C_TDI. The output starts at V+ and may rise
  to vdd less the PMOS source's saturation voltage, so C_TDI >= Q (1 + gain_margin) / (vout_max - V+).
- Feedback factor during a transfer: the island holds C_int (its top plate at V+, AC ground), C_p
  and the input pair's gate, against C_TDI:  beta = C_TDI / (C_TDI + C_int + C_p + C_in). At reset
  (C_TDI shorted, out on inn) beta = 1. The load: the next stage's input `cload` plus C_TDI in
  series with the island, C_TDI (1 - beta).
- Settling to eps in a window T: linear settling takes ln(1/eps) closed-loop time constants; it gets
  `settle_frac` of the window (the rest: the slew of the first volts, the switch edges), so
  beta GBW = ln(1/eps) / (2 pi settle_frac T). Slew: one transfer's step, Imax tint / C_TDI, in
  `slew_frac` of the window: I_tail >= C_c step / (slew_frac T).
- Miller: GBW = gm1 / (2 pi C_c); second pole gm6 / C_L, put at `p2_ratio` x the loop's
  crossover beta GBW at reset, where beta = 1 (90 - atan(1 / p2_ratio) = 78 deg with the zero removed,
  before p3). The nulling element is an NMOS in triode, gate at vdd: R_on = 1 / (uCox W/L Vov), which
  is the saturated gm a micron of width has at the same VGS (square law), read from the table; R_z =
  (1 + C_L / C_c) / gm6 moves the zero onto p2.
- Gain: A0 = (gm/ID)1 / ((gds/ID)1 + (gds/ID)3) x (gm/ID)6 / ((gds/ID)6 + (gds/ID)7), from the
  tables at VDS = vdd/2; the shortest length of `lengths` whose A0 clears `gain_min` with
  `gain_margin_db` to spare.
- Offset: the input pair's area holds sigma(Vos) <= offset_sigma (Pelgrom, the committed fit);
  the mirror adds (gm3/gm1) sigma(VT3). Systematic offset: MN6 has MN4's current density
  (W/L)6 / (W/L)4 = I6 / I4, and MP7 is MP5's unit at I7 = I6.
- Supply: I_ref + I_tail + I6, all from one unit current of the PMOS sources.
"""
import math

from vamatch import VamatchError, kits
from vamatch.models import gmid
from vamatch.sizing.cell import cap_side, cap_value, snap

def limit(row_id, scale=1.0):
    """A row's limit from the specification table (one source for the sizing and the check), times
    `scale` (row units to SI), to 12 digits."""
    from vamatch import spec
    return float(f"{next(r['limit'] for r in spec.rows() if r['id'] == row_id) * scale:.12g}")


DEFAULTS = dict(
    n_tdi=4,               # TDI stages summed (the brief's N)
    vref=0.6,              # V+, a pin reference (the chip's bias generator; a bench source here)
    # one transfer's window, s: the table's settling limit (at most 1 us: issue 7). 500 ns: the
    # frame of 10 us holds the C_TDI reset, four transfers and the read-out with half of it free,
    # and 0.05 % (7.6 time constants) in 40 % of it asks a loop bandwidth of 6 MHz, a few uA
    window=limit("tdi_settling", 1e-9),
    settle=5e-4,           # settling error at the end of the window (0.05 %)
    settle_frac=0.4,       # share of the window for linear settling
    slew_frac=0.2,         # share of the window for slewing the largest step
    cload=0.5e-12,         # the next stage's input (replica subtraction), F
    cp_frac=0.05,          # bottom-plate parasitic estimate, of C_int (switch junctions, plate)
    vout_headroom=0.4,     # out stays this far below vdd (MP7 saturation)
    gain_margin=0.10,      # cell gain and C spread kept inside the swing
    # second pole over crossover at beta = 1: 2.5 gave 67 deg (schematic) and 56 (extracted) at
    # tt on SKY130 (an earlier sizing, not re-measured), where the wide input pair's drain junctions
    # sit on x and y (not in the tables)
    p2_ratio=4.5,
    cc_ratio=0.5,          # C_c / C_L
    gmid_mirror=8.0,       # NMOS mirror and PMOS sources: low gm/ID, little noise and offset
    gain_min=60.0,         # dB, the stretch row
    gain_margin_db=10.0,
    # V, sigma(Vos) target (half the variance the pair's, half the mirror's): the table's limit on the
    # systematic offset, so that neither part of the offset hides the other
    offset_sigma=limit("tdi_amp_offset", 1e-3),
    supply_max=limit("tdi_amp_supply", 1e-6),    # A, the amplifier with its reference current
    mirror_pole=6.0,       # the mirror's pole over the unity-gain frequency
    # wiring capacitance on each internal node of the laid-out amplifier (y, x, out): 45-72 fF on
    # x, y and tail in SKY130's extraction of the first layout, whose mirror pole it halved (PM
    # 69 -> 56 deg at tt; first layout, not re-measured); taken into C_c, gm6 and the predicted poles
    cwire=50e-15,
    unit_w_max=10.0,       # um, widest unit a device splits into
    cap_unit=115e-15,      # MIM unit, F
)
TWO_PI = 2 * math.pi
KT = 1.380649e-23 * 300.0


def units_of(w, wmax, wmin):
    """Split a width into m equal units no wider than wmax: (unit w, m)."""
    m = max(1, math.ceil(w / wmax - 1e-9))
    return max(wmin, snap(w / m)), m


def current_for_gm(tab, l, w, gm):
    """The drain current at which a W x L device has transconductance gm (bisection on log I, inside what the
    table holds at that W and L)."""
    t = tab[tab.l == l]
    lo, hi = max(1e-10, float(t.jd.min()) * w), min(1e-3, float(t.jd.max()) * w)
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if gmid.at_current(tab, l, w, mid)["gm"] < gm:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def gds_per_id(tab, l, gm_id):
    r = gmid.at_gmid(tab, l, gm_id)
    return r["gds"] / r["id"]


def gm_per_um_at_vgs(tab, l, vgs):
    """Saturated gm per um of width at a gate voltage: uCox Vov / L for the square law, the
    triode conductance a micron has at that VGS and VDS -> 0."""
    t = tab[tab.l == l].sort_values("vgs")
    import numpy as np
    return float(np.interp(vgs, t.vgs.values, (t.gm / (t.id / t.jd)).values))


def size(kit, cell=None, tables=None, **kw):
    """Size the stage and its amplifier; returns the parameter view (dict)."""
    from vamatch import spec
    p = dict(DEFAULTS)
    p.update({k: v for k, v in kw.items() if v is not None})
    b = spec.bench()
    cint = (cell or {}).get("inputs", {}).get("cint", b["cint"][0])
    tint = (cell or {}).get("inputs", {}).get("tint", b["tint"])
    iin = (cell or {}).get("inputs", {}).get("iin", b["inputs"])
    imax = max(iin)
    if not 0 < p["window"] <= 1e-6:
        raise VamatchError(f"transfer window must be in (0, 1 us], got {p['window']:g} s")
    vdd = kit["vdd"]
    if not 0 < p["vref"] < vdd - p["vout_headroom"]:
        raise VamatchError(f"V+ {p['vref']:g} V leaves no output swing below {vdd - p['vout_headroom']:g} V")
    tables = tables or (lambda dev: gmid.table(kit, dev, "tt"))
    n, pd = kit["mirror_n"], kit["mirror_p"]
    tn, tp = tables(n), tables(pd)
    dn, dp = kits.device(kit, n), kits.device(kit, pd)
    cap = kit["cap"]

    # ---- C_TDI from the swing
    q = p["n_tdi"] * imax * tint
    swing = vdd - p["vout_headroom"] - p["vref"]
    ctdi_min = q * (1 + p["gain_margin"]) / swing
    m_t = max(1, math.ceil(ctdi_min / p["cap_unit"]))
    side_t = cap_side(cap, max(ctdi_min / m_t, p["cap_unit"] * 0.8))
    ctdi = m_t * cap_value(cap, side_t, side_t)
    while ctdi < ctdi_min:
        side_t = snap(side_t + cap["grid"] * 10, cap["grid"])
        ctdi = m_t * cap_value(cap, side_t, side_t)
    step = imax * tint / ctdi

    # ---- loop
    cp = p["cp_frac"] * cint
    cin_est = 0.1e-12                 # input pair gate, refined below
    beta = ctdi / (ctdi + cint + cp + cin_est)
    cl = p["cload"] + ctdi * (1 - beta)
    f_cl = math.log(1 / p["settle"]) / (TWO_PI * p["settle_frac"] * p["window"])
    gbw = f_cl / beta
    # ---- lengths: the shortest whose gain clears the row with margin
    best = None
    for l in sorted(gmid.lengths(kit, n))[1:]:
        if l not in gmid.lengths(kit, pd):
            continue
        a1 = 14.0 / (gds_per_id(tp, l, 14.0) + gds_per_id(tn, l, p["gmid_mirror"]))
        a2 = 10.0 / (gds_per_id(tn, l, 10.0) + gds_per_id(tp, l, p["gmid_mirror"]))
        a0 = 20 * math.log10(a1 * a2)
        best = (l, a0)
        if a0 >= p["gain_min"] + p["gain_margin_db"]:
            break
    l_sig, _ = best

    avt_p = pelgrom_avt(kit, pd)
    avt_n = pelgrom_avt(kit, n)
    sr = step / (p["slew_frac"] * p["window"])
    share = p["offset_sigma"] / math.sqrt(2)

    def first_stage(cc):
        """The input pair and the mirror for a Miller cap cc: gm1 = 2 pi GBW cc.

        The pair's area is set by its share of the offset; of the lengths that give it gm1 without
        more current (within 25 %: near weak inversion), the longest, whose narrower drains load the
        mirror node y and the first stage's output x least. The mirror (at gmid_mirror) takes the
        length that holds its share of the offset, (gm3/gm1) sigma(VT3), among those whose gates
        alone keep its pole gm3 / (2 cgg3) at twice `mirror_pole` x the unity-gain frequency."""
        gm1 = TWO_PI * gbw * cc
        wl_pair = (avt_p / share) ** 2
        opts = []
        for lp in sorted(gmid.lengths(kit, pd)):
            if lp < l_sig:
                continue
            wp = max(dp["wmin"], wl_pair / lp)
            wu1, m1 = units_of(wp, p["unit_w_max"], dp["wmin"])
            m1 = max(2, m1 + m1 % 2)          # an even count: ABBA rows, no empty centre slot
            wu1 = max(dp["wmin"], snap(wp / m1))
            i1_l = max(current_for_gm(tp, lp, wu1 * m1, gm1), sr * cc / 2)
            opts.append((lp, wu1, m1, i1_l))
        imin = min(o[3] for o in opts)
        l_pair, wu1, m1, i1 = max((o for o in opts if o[3] <= 1.25 * imin), key=lambda o: o[0])
        op1 = gmid.at_current(tp, l_pair, wu1 * m1, i1)
        ugb = op1["gm"] / (TWO_PI * cc)
        cands = []
        for l3 in sorted(gmid.lengths(kit, n)):
            if l3 < l_sig:
                continue
            r3 = gmid.at_gmid(tn, l3, p["gmid_mirror"])
            wu3, m3 = units_of(max(dn["wmin"], i1 / r3["jd"]), p["unit_w_max"], dn["wmin"])
            op3 = gmid.at_current(tn, l3, wu3 * m3, i1)
            sig3 = op3["gm"] / op1["gm"] * avt_n / math.sqrt(wu3 * m3 * l3)
            cands.append((l3, wu3, m3, op3, sig3, op3["gm"] / (2 * op3["cgg"]) / TWO_PI))
        ok = [c for c in cands if c[5] >= 2 * p["mirror_pole"] * ugb]
        good = [c for c in ok if c[4] <= share]
        l3, wu3, m3, op3, sig3, _ = good[0] if good else min(ok or cands, key=lambda c: c[4] if ok else -c[5])
        return dict(l_pair=l_pair, wu1=wu1, m1=m1, i1=i1, op1=op1, ugb=ugb,
                    l3=l3, wu3=wu3, m3=m3, op3=op3, sig3=sig3)

    # Miller cap in MIM units of about cap_unit: cc_ratio of the load, and no less than what keeps
    # the mirror pole, with the node's wiring (cwire, measured on the extracted layout), at
    # `mirror_pole` x the unity-gain frequency. In weak inversion the pole over UGB is
    # (gm/ID)3 / (gm/ID)1 x C_c / C_y whatever the current, so C_c is the lever (and I1 follows it).
    cc_want = p["cc_ratio"] * cl
    for _ in range(8):
        m_c = max(1, round(cc_want / p["cap_unit"]))
        side_c = cap_side(cap, cc_want / m_c)
        cc = m_c * cap_value(cap, side_c, side_c)
        fs = first_stage(cc)
        cy = 2 * fs["op3"]["cgg"] + p["cwire"]
        pole_y = fs["op3"]["gm"] / (TWO_PI * cy)
        if pole_y >= p["mirror_pole"] * fs["ugb"] * 0.98:
            break
        cc_want = cc * p["mirror_pole"] * fs["ugb"] / pole_y
    l_pair, wu1, m1, i1, op1 = fs["l_pair"], fs["wu1"], fs["m1"], fs["i1"], fs["op1"]
    l3, wu3, m3, op3, sig3 = fs["l3"], fs["wu3"], fs["m3"], fs["op3"], fs["sig3"]
    w_pair, w3 = wu1 * m1, wu3 * m3
    gm1 = op1["gm"]
    gbw = fs["ugb"]
    # ---- second stage: gm6 for the second pole at beta = 1; MN6 at the signal length and gm/ID
    c1_est = 0.01e-12 + p["cwire"]
    cl = cl + p["cwire"]
    gm6 = TWO_PI * p["p2_ratio"] * gbw * (cl + c1_est)
    r6 = gmid.at_gmid(tn, l_sig, p["gmid_mirror"])
    i6 = gm6 / p["gmid_mirror"]
    # ---- PMOS sources: one unit carries i1 (the tail takes two, the reference one)
    rp = gmid.at_gmid(tp, l_sig, p["gmid_mirror"])
    wp_unit = snap(max(dp["wmin"], i1 / rp["jd"]))
    if wp_unit > p["unit_w_max"]:
        raise VamatchError(f"PMOS source unit {wp_unit:g} um wider than {p['unit_w_max']:g} um")
    m7 = max(1, round(i6 / i1))
    i6 = m7 * i1
    wu6, m6 = units_of(i6 / r6["jd"], p["unit_w_max"], dn["wmin"])
    op6 = gmid.at_current(tn, l_sig, wu6 * m6, i6)
    gm6 = op6["gm"]
    iref = i1
    supply = iref + 2 * i1 + i6
    if supply > p["supply_max"]:
        raise VamatchError(f"the amplifier needs {supply * 1e6:.1f} uA for its settling and gain, more than "
                           f"{p['supply_max'] * 1e6:.0f} uA (spec row tdi_amp_supply)")
    # ---- nulling element: NMOS in triode, gate at vdd, source at x (= VGS6)
    rz_want = (1 + cl / cc) / gm6
    vgs_z = vdd - op6["vgs"]
    best_z = None
    for lz in sorted(gmid.lengths(kit, n)):
        gw = gm_per_um_at_vgs(tn, lz, vgs_z)
        wz = 1 / (rz_want * gw)
        if wz >= dn["wmin"]:
            best_z = (lz, snap(wz))
            break
    if best_z is None:
        lz = max(gmid.lengths(kit, n))
        best_z = (lz, dn["wmin"])
    lz, wz = best_z

    sigma_vos = math.hypot(avt_p / math.sqrt(w_pair * l_pair), sig3)
    devs = {
        "MPB": dict(dev=pd, w=wp_unit, l=l_sig, m=1),
        "MP5": dict(dev=pd, w=wp_unit, l=l_sig, m=2),
        "MP7": dict(dev=pd, w=wp_unit, l=l_sig, m=m7),
        "MP1": dict(dev=pd, w=wu1, l=l_pair, m=m1),
        "MP2": dict(dev=pd, w=wu1, l=l_pair, m=m1),
        "MN3": dict(dev=n, w=wu3, l=l3, m=m3),
        "MN4": dict(dev=n, w=wu3, l=l3, m=m3),
        "MN6": dict(dev=n, w=wu6, l=l_sig, m=m6),
        "MNZ": dict(dev=n, w=wz, l=lz, m=1),
        # matching dummies: one input-pair unit at each end of its row, one mirror unit beside MN3/MN4
        "MDP": dict(dev=pd, w=wu1, l=l_pair, m=2),
        "MDN": dict(dev=n, w=wu3, l=l3, m=2),
    }
    lp = loop_figures(kit, devs, dict(i1=i1, i6=i6, cc=cc, ctdi=ctdi, cint=cint, cp=cp, cload=p["cload"],
                                      cwire=p["cwire"]), tables)
    beta, cl, ugb = lp["beta_transfer"], lp["cload_total_f"], lp["ugb_hz"]
    # summing-stage switches: minimum length, twice the minimum width; dummies half of it
    wsw = snap(2 * dn["wmin"], up=True)
    switches = {"w": wsw, "l": dn["lmin"], "dummy_w": snap(wsw / 2)}
    # the band the transfer sees: from the frame (1 / tint) to the closed loop's noise bandwidth,
    # pi/2 beta UGB; its edges on the 40-a-decade grid the .noise sweep steps on, so that ngspice's
    # integral and the prediction's cover one band
    f1 = grid_down(1 / tint)
    f2 = grid_down(math.pi / 2 * beta * ugb)
    pred = dict(lp)
    pred.update({
        "gbw_target_hz": gbw, "rz_target_ohm": rz_want,
        "slew_v_per_s": 2 * i1 / cc, "slew_needed_v_per_s": sr,
        "step_v": step,
        "i1_a": i1, "i6_a": i6, "iref_a": iref, "supply_a": supply,
        "ctdi_f": ctdi, "ctdi_min_f": ctdi_min, "cc_f": cc, "cp_est_f": cp,
        "vout_max_v": p["vref"] + q * (1 + p["gain_margin"]) / ctdi,
        "sigma_vos_v": sigma_vos,
        "tau_cl_s": 1 / (TWO_PI * beta * ugb),
        "settle_time_s": math.log(1 / p["settle"]) / (TWO_PI * beta * ugb),
        "noise_band_hz": [f1, f2],
    })
    # the same loop figures from each bench corner's tables (the sizes fixed, the devices' gm, gds
    # and the triode resistance moving)
    from vamatch import spec
    pred["corners"] = {}
    for c in spec.bench()["corners"].get(kit["name"], []):
        lc = loop_figures(kit, devs, dict(i1=i1, i6=i6, cc=cc, ctdi=ctdi, cint=cint, cp=cp, cload=p["cload"],
                                          cwire=p["cwire"]), lambda dev, c=c: gmid.table(kit, dev, c))
        pred["corners"][c] = {k: float(f"{lc[k]:.5g}") for k in ("gain_db", "ugb_hz", "pm_transfer_deg", "pm_reset_deg", "rz_ohm")}
    return {
        "kit": kit["name"],
        "inputs": {"cint": cint, "tint": tint, "imax": imax, "iin": [min(iin), imax], "n_tdi": p["n_tdi"], "vref": p["vref"],
                   "window": p["window"], "settle": p["settle"], "cload": p["cload"], "vdd": vdd},
        "devices": devs,
        "cap": {"w": side_c, "l": side_c, "m": m_c},
        "ctdi": {"w": side_t, "l": side_t, "m": m_t},
        "switches": switches,
        "predicted": {k: (float(f"{v:.5g}") if isinstance(v, float) else v) for k, v in pred.items()},
    }


def loop_figures(kit, devs, c, tables):
    """Gain, unity-gain frequency and the phase margins of both loops (transfer, C_TDI reset) from the
    sized devices and one corner's tables. c: i1, i6 (A), cc, ctdi, cint, cp, cload, cwire (F).

    A0 = gm1 / (gds1 + gds3) x gm6 / (gds6 + gds7), gds at each device's gm/ID (tables at VDS =
    vdd/2). UGB = gm1 / (2 pi C_c). Poles: p2 = gm6 / (C_L + C_1), p3 = 1 / (R_z C_1), the mirror's
    gm3 / C_y with its zero at twice it; the nulling zero 1 / (C_c (R_z - 1/gm6)); R_z the triode
    device's 1 / (uCox W/L Vov) at VGS = vdd - VGS6, read as the saturated gm a micron at that VGS."""
    d = devs

    def op(name, i):
        x = d[name]
        return gmid.at_current(tables(x["dev"]), x["l"], x["w"] * x["m"], i)

    def gds(name, o):
        x = d[name]
        return gds_at(tables(x["dev"]), x["l"], o)

    op1, op3, op6, op7 = op("MP1", c["i1"]), op("MN3", c["i1"]), op("MN6", c["i6"]), op("MP7", c["i6"])
    a1 = op1["gmid"] / (gds("MP1", op1) + gds("MN3", op3))
    a2 = op6["gmid"] / (gds("MN6", op6) + gds("MP7", op7))
    z = d["MNZ"]
    rz = 1 / (gm_per_um_at_vgs(tables(z["dev"]), z["l"], kit["vdd"] - op6["vgs"]) * z["w"] * z["m"])
    beta = c["ctdi"] / (c["ctdi"] + c["cint"] + c["cp"] + op1["cgg"])
    cl = c["cload"] + c["ctdi"] * (1 - beta) + c["cwire"]
    gm1, gm6, cc = op1["gm"], op6["gm"], c["cc"]
    ugb = gm1 / (TWO_PI * cc)
    c1 = op6["cgg"] + c["cwire"]
    p2 = gm6 / (cl + c1)                       # rad/s
    zero = 1 / (cc * (rz - 1 / gm6)) if rz > 1 / gm6 else float("inf")
    p3 = 1 / (rz * c1)
    pm_y = op3["gm"] / (2 * op3["cgg"] + c["cwire"])

    def pm(beta_):
        wc = TWO_PI * ugb * beta_
        return 90 - math.degrees(math.atan(wc / p2) + math.atan(wc / p3) - math.atan(wc / zero)
                                 + math.atan(wc / pm_y) - math.atan(wc / (2 * pm_y)))

    return {"gain_db": 20 * math.log10(a1 * a2), "gain1": a1, "gain2": a2, "ugb_hz": ugb,
            "pm_transfer_deg": pm(beta), "pm_reset_deg": pm(1.0),
            "p2_hz": p2 / TWO_PI, "p3_hz": p3 / TWO_PI, "mirror_pole_hz": pm_y / TWO_PI,
            "zero_hz": zero / TWO_PI if math.isfinite(zero) else None, "rz_ohm": rz,
            "beta_transfer": beta, "cload_total_f": cl, "gm1_s": gm1, "cin_f": op1["cgg"], "gm6_s": gm6,
            "gm3_s": op3["gm"], "gmid1": op1["gmid"], "gmid3": op3["gmid"], "gmid6": op6["gmid"]}


NOISE_PPD = 40


def grid_down(f, ppd=NOISE_PPD):
    """The point of a ppd-a-decade log grid (anchored on decades) at or below f."""
    return float(f"{10 ** (math.floor(ppd * math.log10(f) + 1e-9) / ppd):.6g}")


def gds_at(tab, l, op):
    """gds of an operating point (at_current's), by gm/ID on the table."""
    r = gmid.at_gmid(tab, l, min(op["gmid"], tab[tab.l == l].gmid.max() * 0.999))
    return r["gds"] / r["id"]


def pelgrom_avt(kit, dev):
    from vamatch.models import pelgrom
    return pelgrom.load(kit, dev)["avt"]


def noise_points(kit, params):
    """The amplifier's noisy devices at their operating points in the transfer loop's DC state
    (out and both inputs at V+), from the sizing: |VDS| from the tables' VGS at each current."""
    d, pr, vdd, vref = params["devices"], params["predicted"], params["inputs"]["vdd"], params["inputs"]["vref"]
    i1, i6 = pr["i1_a"], pr["i6_a"]

    def vgs(name, i):
        t = gmid.table(kit, d[name]["dev"], "tt")
        return gmid.at_current(t, d[name]["l"], d[name]["w"] * d[name]["m"], i)["vgs"]

    v1, v3, v6 = vgs("MP1", i1), vgs("MN3", i1), vgs("MN6", i6)

    def pt(name, i, vds):
        return dict(dev=d[name]["dev"], w=d[name]["w"], l=d[name]["l"], m=d[name]["m"], id=i, vds=vds)

    return {"MP1": pt("MP1", i1, max(0.1, vref + v1 - v3)), "MN3": pt("MN3", i1, v3),
            "MN6": pt("MN6", i6, vref), "MP7": pt("MP7", i6, vdd - vref)}


def predict_noise(kit, params, run_dir=None, corner="tt"):
    """Input-referred noise of the amplifier over the band the transfer sees, from the devices'
    measured noise (models/noise.py) composed by hand:

      S_in(f) = 2 S_vg,1 + 2 S_id,3 / gm1^2                       (pair, mirror load)
              + (S_id,6 + S_id,7) / gm6^2 x (2 pi f C_c / gm1)^2  (second stage: above the first
                pole the first stage's gain to x is gm1 / (2 pi f C_c))
              + 4kT R_z x (2 pi f C_c / gm1)^2                    (the nulling element, in triode at
                                                                   VDS = 0: a conductance's 4kT g)

    The tail's noise is common mode (it cancels to first order) and the reference current is
    the chip's shared generator's (a noiseless bench source). Returns the density on the noise
    module's frequencies and its integral over predicted.noise_band_hz."""
    import numpy as np
    from vamatch.models import noise

    pts = noise_points(kit, params)
    names = list(pts)
    res = noise.device_noise(kit, [pts[n] for n in names], corner=corner, run_dir=run_dir,
                             fmin=1e3, fmax=1e9, ppd=40)
    r = dict(zip(names, res))
    f = r["MP1"]["f"]
    gm1, gm6 = r["MP1"]["gm"], r["MN6"]["gm"]
    cc = params["predicted"]["cc_f"]
    k2 = (TWO_PI * f * cc / gm1) ** 2
    svz = 4 * KT * params["predicted"]["rz_ohm"]
    parts = {
        "pair": 2 * r["MP1"]["svg"],
        "mirror": 2 * r["MN3"]["sid"] / gm1 ** 2,
        "second": (r["MN6"]["sid"] + r["MP7"]["sid"]) / gm6 ** 2 * k2,
        "nulling": svz * k2,
    }
    s = sum(parts.values())
    f1, f2 = params["predicted"]["noise_band_hz"]
    band = (f >= f1 * 0.999) & (f <= f2 * 1.001)
    fb = np.concatenate([[f1], f[band], [f2]])
    sb = np.exp(np.interp(np.log(fb), np.log(f), np.log(s)))
    total = float(np.trapezoid(sb, fb))
    share = {k: float(np.trapezoid(np.exp(np.interp(np.log(fb), np.log(f), np.log(v))), fb)) / total
             for k, v in parts.items()}
    return {"vrms": math.sqrt(total), "band_hz": [f1, f2], "share": share,
            "gm_measured": {n: float(r[n]["gm"]) for n in names},
            "density_at_1mhz": float(np.exp(np.interp(np.log(1e6), np.log(f), np.log(s)))) ** 0.5}
